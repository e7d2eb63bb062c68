* xnor2_1 and its split copy on one ramp, each stage meter tied to its rail
* B stays high so that A toggles both stages; 10 fF on each output
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option scale=1e-6
.temp 25

@ORIGINAL@
@SPLIT@

.param ramp={0.1n/0.6}
Vdda  vdd_a 0 1.8
Vddb  vdd_b 0 1.8
Vwell well  0 1.8
Vb    b     0 1.8
Va    a     0 PWL(0 0 1n 0 {1n+ramp} 1.8 6n 1.8 {6n+ramp} 0)
X1    a b 0 0 well vdd_a y_a sky130_fd_sc_hd__xnor2_1
X2    a b 0 0 well vdd_b y_b @SPLIT_NODES@ sky130_fd_sc_hd__xnor2_1__split
Ca    y_a 0 10f
Cb    y_b 0 10f
@METERS@

.control
set num_threads=1
option reltol=1e-4
tran 1p 11n 0 5p
meas tran rise_a trig v(a) val=0.9 rise=1 targ v(y_a) val=0.9 rise=1
meas tran rise_b trig v(a) val=0.9 rise=1 targ v(y_b) val=0.9 rise=1
meas tran fall_a trig v(a) val=0.9 fall=1 targ v(y_a) val=0.9 fall=1
meas tran fall_b trig v(a) val=0.9 fall=1 targ v(y_b) val=0.9 fall=1
meas tran q_a    integ i(Vdda) from=0 to=11n
@MEASURES@
quit
.endc
.end
