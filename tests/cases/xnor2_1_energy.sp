* xnor2_1 energy at one point, second deck for the cross-check
* Event A when B. Input ramp 0.0531329 ns (20% to 80%), load 0.0134283 pF:
* slew index 2 and load index 4, a grid point that no fit uses
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option scale=1e-6
.temp 25

.param ramp={0.0531329n/0.6}
Vdd  vdd  0 1.8
Vwell well 0 1.8
Vss  vss  0 0
Vb   b    0 1.8
Vin  in   0 PWL(0 0 1n 0 {1n+ramp} 1.8 6n 1.8 {6n+ramp} 0)
X1   in b vss vss well vdd out sky130_fd_sc_hd__xnor2_1
Cout out 0 0.0134283p

.control
set num_threads=1
option reltol=1e-4
tran 1p 11n 0 5p
meas tran qdd_up   integ i(Vdd)   from=1n to=6n
meas tran qwell_up integ i(Vwell) from=1n to=6n
meas tran qdd_dn   integ i(Vdd)   from=6n to=11n
meas tran qwell_dn integ i(Vwell) from=6n to=11n
quit
.endc
.end
