* clkinv_8 and its split copy on one ramp, each with its own supply meters
* Input ramp 0.0531329 ns (20% to 80%), load 0.0984538 pF: slew index 2, load index 4
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option scale=1e-6
.temp 25

@ORIGINAL@
@SPLIT@

* sources and loads
.param ramp={0.0531329n/0.6}
Vdda  vdd_a 0     1.8
Vssa  vss_a 0     0
Vddb  vdd_b 0     1.8
Vwell well  0     1.8
Va    a     0     PWL(0 0 1n 0 {1n+ramp} 1.8 6n 1.8 {6n+ramp} 0)
X1    a vss_a 0 well vdd_a y_a sky130_fd_sc_hd__clkinv_8
X2    a 0 0 well vdd_b y_b @SPLIT_NODES@ sky130_fd_sc_hd__clkinv_8__split
Ca    y_a 0     0.0984538p
Cb    y_b 0     0.0984538p

* stage meters
@METERS@

.control
set num_threads=1
option reltol=1e-4
tran 1p 11n 0 5p

* delays
meas tran rise_a trig v(a) val=0.9 fall=1 targ v(y_a) val=0.9 rise=1
meas tran rise_b trig v(a) val=0.9 fall=1 targ v(y_b) val=0.9 rise=1
meas tran fall_a trig v(a) val=0.9 rise=1 targ v(y_a) val=0.9 fall=1
meas tran fall_b trig v(a) val=0.9 rise=1 targ v(y_b) val=0.9 fall=1

* original supply charge per toggle
meas tran qp_a_fall integ i(Vdda) from=1n to=6n
meas tran qp_a_rise integ i(Vdda) from=6n to=11n
meas tran qg_a_fall integ i(Vssa) from=1n to=6n
meas tran qg_a_rise integ i(Vssa) from=6n to=11n

* split supply charge per toggle
@MEASURES@
quit
.endc
.end
