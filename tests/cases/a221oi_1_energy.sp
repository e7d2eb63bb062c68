* a221oi_1 C1 delay and energy at one point, second deck for the cross-check
* Event C1 under each of its nine side states, one instance with its own supplies per
* state. Input ramp 0.122474 ns (20% to 80%), load 0.00239486 pF: slew index 4 and load
* index 2, a grid point that no fit uses.
* The energies follow the flow's order, C1 rising at 1 ns and falling at 6 ns. The output
* rise delay is taken from a second set of instances whose C1 starts high at DC and falls
* at 1 ns, because the written delay tables start every edge from the DC state.
* State 5 (A1&!A2&B1&!B2) is the slowest for both output edges. Its output rise takes
* 190.3 ps, 29.2 ps (18%) longer than states 6 and 8, the next slowest, and its output
* fall 47.4 ps, 0.5 ps (1.1%) longer than theirs. At this point the rise after the rising
* toggle is within 0.001 ps of the one from DC.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option scale=1e-6
.temp 25

.param ramp={0.122474n/0.6}
Vss   vss   0 0
Vhigh high  0 1.8
Vlow  low   0 0
Vin   c1    0 PWL(0 0 1n 0 {1n+ramp} 1.8 6n 1.8 {6n+ramp} 0)
Vfall c1dc  0 PWL(0 1.8 1n 1.8 {1n+ramp} 0)

* ----------------------------------------------------------------------------
* C1 rising, then falling
* ----------------------------------------------------------------------------

* state 1: !A1&!A2&!B1&!B2
Vdd1   vdd1  0 1.8
Vwell1 well1 0 1.8
X1     low  low  low  low  c1 vss vss well1 vdd1 y1 sky130_fd_sc_hd__a221oi_1
Cout1  y1    0 0.00239486p

* state 2: A1&!A2&!B1&!B2
Vdd2   vdd2  0 1.8
Vwell2 well2 0 1.8
X2     high low  low  low  c1 vss vss well2 vdd2 y2 sky130_fd_sc_hd__a221oi_1
Cout2  y2    0 0.00239486p

* state 3: !A1&A2&!B1&!B2
Vdd3   vdd3  0 1.8
Vwell3 well3 0 1.8
X3     low  high low  low  c1 vss vss well3 vdd3 y3 sky130_fd_sc_hd__a221oi_1
Cout3  y3    0 0.00239486p

* state 4: !A1&!A2&B1&!B2
Vdd4   vdd4  0 1.8
Vwell4 well4 0 1.8
X4     low  low  high low  c1 vss vss well4 vdd4 y4 sky130_fd_sc_hd__a221oi_1
Cout4  y4    0 0.00239486p

* state 5: A1&!A2&B1&!B2
Vdd5   vdd5  0 1.8
Vwell5 well5 0 1.8
X5     high low  high low  c1 vss vss well5 vdd5 y5 sky130_fd_sc_hd__a221oi_1
Cout5  y5    0 0.00239486p

* state 6: !A1&A2&B1&!B2
Vdd6   vdd6  0 1.8
Vwell6 well6 0 1.8
X6     low  high high low  c1 vss vss well6 vdd6 y6 sky130_fd_sc_hd__a221oi_1
Cout6  y6    0 0.00239486p

* state 7: !A1&!A2&!B1&B2
Vdd7   vdd7  0 1.8
Vwell7 well7 0 1.8
X7     low  low  low  high c1 vss vss well7 vdd7 y7 sky130_fd_sc_hd__a221oi_1
Cout7  y7    0 0.00239486p

* state 8: A1&!A2&!B1&B2
Vdd8   vdd8  0 1.8
Vwell8 well8 0 1.8
X8     high low  low  high c1 vss vss well8 vdd8 y8 sky130_fd_sc_hd__a221oi_1
Cout8  y8    0 0.00239486p

* state 9: !A1&A2&!B1&B2
Vdd9   vdd9  0 1.8
Vwell9 well9 0 1.8
X9     low  high low  high c1 vss vss well9 vdd9 y9 sky130_fd_sc_hd__a221oi_1
Cout9  y9    0 0.00239486p

* ----------------------------------------------------------------------------
* C1 falling from the DC state
* ----------------------------------------------------------------------------

* state 1: !A1&!A2&!B1&!B2
Vdd1dc   vdd1dc  0 1.8
Vwell1dc well1dc 0 1.8
X1dc     low  low  low  low  c1dc vss vss well1dc vdd1dc y1dc sky130_fd_sc_hd__a221oi_1
Cout1dc  y1dc    0 0.00239486p

* state 2: A1&!A2&!B1&!B2
Vdd2dc   vdd2dc  0 1.8
Vwell2dc well2dc 0 1.8
X2dc     high low  low  low  c1dc vss vss well2dc vdd2dc y2dc sky130_fd_sc_hd__a221oi_1
Cout2dc  y2dc    0 0.00239486p

* state 3: !A1&A2&!B1&!B2
Vdd3dc   vdd3dc  0 1.8
Vwell3dc well3dc 0 1.8
X3dc     low  high low  low  c1dc vss vss well3dc vdd3dc y3dc sky130_fd_sc_hd__a221oi_1
Cout3dc  y3dc    0 0.00239486p

* state 4: !A1&!A2&B1&!B2
Vdd4dc   vdd4dc  0 1.8
Vwell4dc well4dc 0 1.8
X4dc     low  low  high low  c1dc vss vss well4dc vdd4dc y4dc sky130_fd_sc_hd__a221oi_1
Cout4dc  y4dc    0 0.00239486p

* state 5: A1&!A2&B1&!B2
Vdd5dc   vdd5dc  0 1.8
Vwell5dc well5dc 0 1.8
X5dc     high low  high low  c1dc vss vss well5dc vdd5dc y5dc sky130_fd_sc_hd__a221oi_1
Cout5dc  y5dc    0 0.00239486p

* state 6: !A1&A2&B1&!B2
Vdd6dc   vdd6dc  0 1.8
Vwell6dc well6dc 0 1.8
X6dc     low  high high low  c1dc vss vss well6dc vdd6dc y6dc sky130_fd_sc_hd__a221oi_1
Cout6dc  y6dc    0 0.00239486p

* state 7: !A1&!A2&!B1&B2
Vdd7dc   vdd7dc  0 1.8
Vwell7dc well7dc 0 1.8
X7dc     low  low  low  high c1dc vss vss well7dc vdd7dc y7dc sky130_fd_sc_hd__a221oi_1
Cout7dc  y7dc    0 0.00239486p

* state 8: A1&!A2&!B1&B2
Vdd8dc   vdd8dc  0 1.8
Vwell8dc well8dc 0 1.8
X8dc     high low  low  high c1dc vss vss well8dc vdd8dc y8dc sky130_fd_sc_hd__a221oi_1
Cout8dc  y8dc    0 0.00239486p

* state 9: !A1&A2&!B1&B2
Vdd9dc   vdd9dc  0 1.8
Vwell9dc well9dc 0 1.8
X9dc     low  high low  high c1dc vss vss well9dc vdd9dc y9dc sky130_fd_sc_hd__a221oi_1
Cout9dc  y9dc    0 0.00239486p

.control
set num_threads=1
option reltol=1e-4
tran 1p 11n 0 5p
meas tran fall1     trig v(c1)   val=0.9 rise=1 targ v(y1)   val=0.9 fall=1
meas tran rise1     trig v(c1dc) val=0.9 fall=1 targ v(y1dc) val=0.9 rise=1
meas tran qdd_up1   integ i(Vdd1)   from=1n to=6n
meas tran qwell_up1 integ i(Vwell1) from=1n to=6n
meas tran qdd_dn1   integ i(Vdd1)   from=6n to=11n
meas tran qwell_dn1 integ i(Vwell1) from=6n to=11n
meas tran fall2     trig v(c1)   val=0.9 rise=1 targ v(y2)   val=0.9 fall=1
meas tran rise2     trig v(c1dc) val=0.9 fall=1 targ v(y2dc) val=0.9 rise=1
meas tran qdd_up2   integ i(Vdd2)   from=1n to=6n
meas tran qwell_up2 integ i(Vwell2) from=1n to=6n
meas tran qdd_dn2   integ i(Vdd2)   from=6n to=11n
meas tran qwell_dn2 integ i(Vwell2) from=6n to=11n
meas tran fall3     trig v(c1)   val=0.9 rise=1 targ v(y3)   val=0.9 fall=1
meas tran rise3     trig v(c1dc) val=0.9 fall=1 targ v(y3dc) val=0.9 rise=1
meas tran qdd_up3   integ i(Vdd3)   from=1n to=6n
meas tran qwell_up3 integ i(Vwell3) from=1n to=6n
meas tran qdd_dn3   integ i(Vdd3)   from=6n to=11n
meas tran qwell_dn3 integ i(Vwell3) from=6n to=11n
meas tran fall4     trig v(c1)   val=0.9 rise=1 targ v(y4)   val=0.9 fall=1
meas tran rise4     trig v(c1dc) val=0.9 fall=1 targ v(y4dc) val=0.9 rise=1
meas tran qdd_up4   integ i(Vdd4)   from=1n to=6n
meas tran qwell_up4 integ i(Vwell4) from=1n to=6n
meas tran qdd_dn4   integ i(Vdd4)   from=6n to=11n
meas tran qwell_dn4 integ i(Vwell4) from=6n to=11n
meas tran fall5     trig v(c1)   val=0.9 rise=1 targ v(y5)   val=0.9 fall=1
meas tran rise5     trig v(c1dc) val=0.9 fall=1 targ v(y5dc) val=0.9 rise=1
meas tran qdd_up5   integ i(Vdd5)   from=1n to=6n
meas tran qwell_up5 integ i(Vwell5) from=1n to=6n
meas tran qdd_dn5   integ i(Vdd5)   from=6n to=11n
meas tran qwell_dn5 integ i(Vwell5) from=6n to=11n
meas tran fall6     trig v(c1)   val=0.9 rise=1 targ v(y6)   val=0.9 fall=1
meas tran rise6     trig v(c1dc) val=0.9 fall=1 targ v(y6dc) val=0.9 rise=1
meas tran qdd_up6   integ i(Vdd6)   from=1n to=6n
meas tran qwell_up6 integ i(Vwell6) from=1n to=6n
meas tran qdd_dn6   integ i(Vdd6)   from=6n to=11n
meas tran qwell_dn6 integ i(Vwell6) from=6n to=11n
meas tran fall7     trig v(c1)   val=0.9 rise=1 targ v(y7)   val=0.9 fall=1
meas tran rise7     trig v(c1dc) val=0.9 fall=1 targ v(y7dc) val=0.9 rise=1
meas tran qdd_up7   integ i(Vdd7)   from=1n to=6n
meas tran qwell_up7 integ i(Vwell7) from=1n to=6n
meas tran qdd_dn7   integ i(Vdd7)   from=6n to=11n
meas tran qwell_dn7 integ i(Vwell7) from=6n to=11n
meas tran fall8     trig v(c1)   val=0.9 rise=1 targ v(y8)   val=0.9 fall=1
meas tran rise8     trig v(c1dc) val=0.9 fall=1 targ v(y8dc) val=0.9 rise=1
meas tran qdd_up8   integ i(Vdd8)   from=1n to=6n
meas tran qwell_up8 integ i(Vwell8) from=1n to=6n
meas tran qdd_dn8   integ i(Vdd8)   from=6n to=11n
meas tran qwell_dn8 integ i(Vwell8) from=6n to=11n
meas tran fall9     trig v(c1)   val=0.9 rise=1 targ v(y9)   val=0.9 fall=1
meas tran rise9     trig v(c1dc) val=0.9 fall=1 targ v(y9dc) val=0.9 rise=1
meas tran qdd_up9   integ i(Vdd9)   from=1n to=6n
meas tran qwell_up9 integ i(Vwell9) from=1n to=6n
meas tran qdd_dn9   integ i(Vdd9)   from=6n to=11n
meas tran qwell_dn9 integ i(Vwell9) from=6n to=11n
quit
.endc
.end
