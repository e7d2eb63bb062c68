* ebbwatt event testbench {{cell}} {{corner}}
.lib "{{models}}" {{section}}
.option scale=1e-6 reltol=1e-4
.temp {{temp}}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
{{subcircuit}}
XDUT {{ports}} {{instance}}

* ----------------------------------------------------------------------------
* Bench parameters
* ----------------------------------------------------------------------------
* The pull resistors stay at 1e15 ohm in transients and drop to 1 Mohm for
* the three-state test of the logic step.
.param vdd={{vdd}} rpull=1e15
.param t1=0.2n t2=0.3n t3=2n t4=2.1n
{{params}}

* ----------------------------------------------------------------------------
* Supplies and power meters
* ----------------------------------------------------------------------------
{{meter}}
.param gm=1
VPWR vpwr_source 0 {vdd}
VPB  vpb_source  0 {vdd}
VGND vgnd_source 0 0
VNB  vnb_source  0 0
XMVPWR vpwr_source vpwr vy_vpwr power_meter gm={gm}
XMVPB  vpb_source  vpb  vy_vpb  power_meter gm={gm}
XMVGND vgnd_source vgnd vy_vgnd power_meter gm={gm}
XMVNB  vnb_source  vnb  vy_vnb  power_meter gm={gm}
* stage meter pairs of the split copy
{{stage_meters}}

* ----------------------------------------------------------------------------
* Input ramps
* ----------------------------------------------------------------------------
{{inputs}}

* ----------------------------------------------------------------------------
* Output loads and weak pulls
* ----------------------------------------------------------------------------
{{outputs}}
.end
