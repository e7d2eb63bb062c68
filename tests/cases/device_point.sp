* clkinv_8's two device sizes at one operating point each
* |V_gs| is the extracted |V_t| plus 0.25 V and |V_ds| is 0.9 V, as in the sweeps
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option scale=1e-6
.temp 25

Vgn gn 0 @N_GATE@
Vdn dn 0 0.9
Xn  dn gn 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u

Vsp sp 0 1.8
Vgp gp 0 @P_GATE@
Vdp dp 0 0.9
Xp  dp gp sp sp sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

.control
set num_threads=1
op
print i(Vdn) i(Vdp)
quit
.endc
.end
