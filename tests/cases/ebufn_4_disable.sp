* ebufn_4 disable energy at one point, second deck with the pull metered on its own
* Event TE_B when !A: Z is driven low and TE_B rises over 0.1224745 ns (20% to 80%, slew
* index 3). The net holds 84.8957 fF (load index 5 of the TE_B arc's total-net index), so
* the capacitor is that less Z's own 5.0985 fF. The first run leaves Z on its own. In the
* second, a 10 kohm pull from a source of its own, switched in at TE_B's 50% crossing,
* charges Z toward VDD, and VDD does not.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option scale=1e-6
.temp 25

.param ramp={0.1224745n/0.6} rpull=1e15
Vdd   vdd   0 1.8
Vwell well  0 1.8
Vss   vss   0 0
Va    a     0 0
Vte   te    0 PWL(0 0 1n 0 {1n+ramp} 1.8)
X1    a te vss vss well vdd z sky130_fd_sc_hd__ebufn_4
Cz    z     0 79.7972f
Spull z     mid te 0 pull_switch
Rpull mid   top {rpull}
Vpull top   0 1.8
.model pull_switch sw vt=0.9 vh=0 ron=1 roff=1e15

.control
set num_threads=1
option reltol=1e-4
tran 1p 21n 0 5p
meas tran qdd_released   integ i(Vdd)   from=1n to=21n
meas tran qwell_released integ i(Vwell) from=1n to=21n
meas tran zend_released  find v(z) at=21n
alterparam rpull=10k
reset
tran 1p 21n 0 5p
meas tran qdd_pulled     integ i(Vdd)   from=1n to=21n
meas tran qwell_pulled   integ i(Vwell) from=1n to=21n
meas tran qpull          integ i(Vpull) from=1n to=21n
meas tran zend_pulled    find v(z) at=21n
quit
.endc
.end
