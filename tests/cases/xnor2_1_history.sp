* xnor2_1 falling toggle of B with A high, after the rising toggle and from DC
* Slew index 1 (0.0230506 ns) and load index 2 (0.00259117 pF), with the
* characterisation window of that point: B rises at t1, falls at t3.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option scale=1e-6 reltol=1e-4
.temp 25

.param ramp={0.0230506n/0.6}
.param t1=0.2n t3=1.0159843n

* X1 follows the characterisation sequence, X2 starts from the DC state with B high
Vdd1 vdd1 0 1.8
Vdd2 vdd2 0 1.8
Va   a    0 1.8
Vb1  b1   0 PWL(0 0 {t1} 0 {t1+ramp} 1.8 {t3} 1.8 {t3+ramp} 0)
Vb2  b2   0 PWL(0 1.8 {t3} 1.8 {t3+ramp} 0)
X1   a b1 0 0 vdd1 vdd1 y1 sky130_fd_sc_hd__xnor2_1
X2   a b2 0 0 vdd2 vdd2 y2 sky130_fd_sc_hd__xnor2_1
C1   y1 0 0.00259117p
C2   y2 0 0.00259117p

.control
set num_threads=1
tran 1p 2n 0 1p
meas tran delay_after trig v(b1) val=0.9 fall=1 targ v(y1) val=0.9 fall=1 td=1n
meas tran delay_dc    trig v(b2) val=0.9 fall=1 targ v(y2) val=0.9 fall=1 td=1n
meas tran node_after  find v(x1.a_377_297#) at=1.0159843n
meas tran node_dc     find v(x2.a_377_297#) at=1.0159843n
meas tran q_after     integ i(vdd1) from=1.0159843n to=2n
meas tran q_dc        integ i(vdd2) from=1.0159843n to=2n
quit
.endc
.end
