* ebufn_4 capacitance of Z with the driver off, second deck for the capacitance check
* TE_B high and A low. An ideal source ramps Z from 0 to 1.8 V over 0.1224745 ns (20% to
* 80%, slew index 3 of the TE_B arc) and back; the charge it delivers over each swing,
* divided by the swing, is the capacitance. DRIVE_TE_B sets TE_B: 1.8 V disables the driver.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option scale=1e-6
.temp 25

.param ramp={0.1224745n/0.6}
Vdd  vdd  0 1.8
Vwell well 0 1.8
Vss  vss  0 0
Va   a    0 0
Vte  te   0 @DRIVE_TE_B@
Vz   z    0 PWL(0 0 1n 0 {1n+ramp} 1.8 2.5n 1.8 {2.5n+ramp} 0)
X1   a te vss vss well vdd z sky130_fd_sc_hd__ebufn_4

.control
set num_threads=1
option reltol=1e-4
tran 1p 4n 0 5p
meas tran qz_up integ i(Vz) from=1n to=2.5n
meas tran qz_dn integ i(Vz) from=2.5n to=4n
quit
.endc
.end
