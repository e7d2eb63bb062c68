* path_chain.sp : transistor twin of the timed chain, tt_025C_1v80
* Stages u1 clkinv_8, u2 xnor2_1, u3 a221oi_1, u4 mux2i_2, u5 fa_1 from in to out, side inputs at the rails
* Input ramp 100.0 ps (20% to 80%), rising at 200.0 ps and falling at 5366.7 ps
* Wire 2.0 fF on every internal net, 5.0 fF on out
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option scale=1e-6 reltol=1e-4
.temp 25

* ----------------------------------------------------------------------------
* Supplies and launch
* ----------------------------------------------------------------------------
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Vin  in 0 PWL(0.000000000e0 0 2.000000000e-10 0 3.666666667e-10 1.8 5.366666667e-9 1.8 5.533333333e-9 0)

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
Xu1 in vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__clkinv_8
Xu2 n1 vgnd vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__xnor2_1
Xu3 n2 vpwr vpwr vgnd vgnd vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__a221oi_1
Xu4 n3 vpwr vgnd vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__mux2i_2
Xu5 n4 vgnd vpwr vgnd vgnd vpwr vpwr out u5_sum sky130_fd_sc_hd__fa_1

* ----------------------------------------------------------------------------
* Wires and load
* ----------------------------------------------------------------------------
Cn1 n1 0 2.000000000e-15
Cn2 n2 0 2.000000000e-15
Cn3 n3 0 2.000000000e-15
Cn4 n4 0 2.000000000e-15
Cout out 0 5.000000000e-15

.control
tran 5.000000000e-12 1.054333333e-8 0 5.000000000e-12
meas tran rise_u1_delay trig v(in) val=0.9 rise=1 td=0.000000000e0 targ v(n1) val=0.9 fall=1 td=0.000000000e0
meas tran rise_u1_slew trig v(n1) val=1.44 fall=1 td=0.000000000e0 targ v(n1) val=0.36 fall=1 td=0.000000000e0
meas tran rise_u1_end find v(n1) at=5.366666667e-9
meas tran rise_u2_delay trig v(n1) val=0.9 fall=1 td=0.000000000e0 targ v(n2) val=0.9 rise=1 td=0.000000000e0
meas tran rise_u2_slew trig v(n2) val=0.36 rise=1 td=0.000000000e0 targ v(n2) val=1.44 rise=1 td=0.000000000e0
meas tran rise_u2_end find v(n2) at=5.366666667e-9
meas tran rise_u3_delay trig v(n2) val=0.9 rise=1 td=0.000000000e0 targ v(n3) val=0.9 fall=1 td=0.000000000e0
meas tran rise_u3_slew trig v(n3) val=1.44 fall=1 td=0.000000000e0 targ v(n3) val=0.36 fall=1 td=0.000000000e0
meas tran rise_u3_end find v(n3) at=5.366666667e-9
meas tran rise_u4_delay trig v(n3) val=0.9 fall=1 td=0.000000000e0 targ v(n4) val=0.9 rise=1 td=0.000000000e0
meas tran rise_u4_slew trig v(n4) val=0.36 rise=1 td=0.000000000e0 targ v(n4) val=1.44 rise=1 td=0.000000000e0
meas tran rise_u4_end find v(n4) at=5.366666667e-9
meas tran rise_u5_delay trig v(n4) val=0.9 rise=1 td=0.000000000e0 targ v(out) val=0.9 rise=1 td=0.000000000e0
meas tran rise_u5_slew trig v(out) val=0.36 rise=1 td=0.000000000e0 targ v(out) val=1.44 rise=1 td=0.000000000e0
meas tran rise_u5_end find v(out) at=5.366666667e-9
meas tran rise_path trig v(in) val=0.9 rise=1 td=0.000000000e0 targ v(out) val=0.9 rise=1 td=0.000000000e0
meas tran fall_u1_delay trig v(in) val=0.9 fall=1 td=5.366666667e-9 targ v(n1) val=0.9 rise=1 td=5.366666667e-9
meas tran fall_u1_slew trig v(n1) val=0.36 rise=1 td=5.366666667e-9 targ v(n1) val=1.44 rise=1 td=5.366666667e-9
meas tran fall_u1_end find v(n1) at=1.053333333e-8
meas tran fall_u2_delay trig v(n1) val=0.9 rise=1 td=5.366666667e-9 targ v(n2) val=0.9 fall=1 td=5.366666667e-9
meas tran fall_u2_slew trig v(n2) val=1.44 fall=1 td=5.366666667e-9 targ v(n2) val=0.36 fall=1 td=5.366666667e-9
meas tran fall_u2_end find v(n2) at=1.053333333e-8
meas tran fall_u3_delay trig v(n2) val=0.9 fall=1 td=5.366666667e-9 targ v(n3) val=0.9 rise=1 td=5.366666667e-9
meas tran fall_u3_slew trig v(n3) val=0.36 rise=1 td=5.366666667e-9 targ v(n3) val=1.44 rise=1 td=5.366666667e-9
meas tran fall_u3_end find v(n3) at=1.053333333e-8
meas tran fall_u4_delay trig v(n3) val=0.9 rise=1 td=5.366666667e-9 targ v(n4) val=0.9 fall=1 td=5.366666667e-9
meas tran fall_u4_slew trig v(n4) val=1.44 fall=1 td=5.366666667e-9 targ v(n4) val=0.36 fall=1 td=5.366666667e-9
meas tran fall_u4_end find v(n4) at=1.053333333e-8
meas tran fall_u5_delay trig v(n4) val=0.9 fall=1 td=5.366666667e-9 targ v(out) val=0.9 fall=1 td=5.366666667e-9
meas tran fall_u5_slew trig v(out) val=1.44 fall=1 td=5.366666667e-9 targ v(out) val=0.36 fall=1 td=5.366666667e-9
meas tran fall_u5_end find v(out) at=1.053333333e-8
meas tran fall_path trig v(in) val=0.9 fall=1 td=5.366666667e-9 targ v(out) val=0.9 fall=1 td=5.366666667e-9
quit
.endc
.end
