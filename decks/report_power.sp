* ebbwatt report_power cross-check {{top}} {{corner}}
.lib "{{models}}" {{section}}
.option scale=1e-6 reltol=1e-4
.temp {{temp}}

* ----------------------------------------------------------------------------
* Kit subcircuits
* ----------------------------------------------------------------------------
{{subcircuits}}

* ----------------------------------------------------------------------------
* Mapped netlist
* ----------------------------------------------------------------------------
* VPWR and VPB of each instance share one source of its own, so that the
* supply current of every instance can be read.
{{instances}}

{{supplies}}

* ----------------------------------------------------------------------------
* Input ramps and output loads
* ----------------------------------------------------------------------------
* Each ramp stands on a DC source at 0 V, which the operating points of the
* visited states alter to the state's input levels.
{{inputs}}

{{loads}}

* ----------------------------------------------------------------------------
* Run: the transient, then the DC supply currents of every visited state
* ----------------------------------------------------------------------------
.control
* ngspice runs two model threads unless told otherwise
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
set wr_singlescale
set wr_vecnames
wrdata {{waveforms}} {{vectors}}
{{states}}
.endc
.end
