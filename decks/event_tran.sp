* ebbwatt event testbench {{cell}} {{corner}}
.lib "{{models}}" {{section}}
.option scale=1e-6
.temp {{temp}}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
{{subcircuit}}
XDUT {{ports}} {{cell}}

* ----------------------------------------------------------------------------
* Bench parameters
* ----------------------------------------------------------------------------
* The pull resistors stay at 1e15 ohm in transients and drop to 1 Mohm for
* the three-state test of the logic step.
.param vdd={{vdd}} rpull=1e15
.param t1=0.2n t2=0.3n t3=2n t4=2.1n
{{params}}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VPWR vpwr 0 {vdd}
VPB  vpb  0 {vdd}
VGND vgnd 0 0
VNB  vnb  0 0

* ----------------------------------------------------------------------------
* Input ramps
* ----------------------------------------------------------------------------
{{inputs}}

* ----------------------------------------------------------------------------
* Output loads and weak pulls
* ----------------------------------------------------------------------------
{{outputs}}
.end
