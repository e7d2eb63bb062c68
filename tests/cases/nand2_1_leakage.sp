* nand2_1 leakage with A and B high, second deck for the leakage check
* The output is left open, with no pull, load or meter. The default gmin of 1e-12 S
* would put about 1.8 pA across each reverse-biased junction, so it is lowered.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option scale=1e-6
.temp 25

Vdd   vdd  0 1.8
Vwell well 0 1.8
Vss   vss  0 0
Vsub  sub  0 0
Va    a    0 1.8
Vb    b    0 1.8
X1    a b vss sub well vdd out sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
option gmin=1e-18
op
print i(Vdd) i(Vwell)
quit
.endc
.end
