* ebbwatt device sweeps {{cell}} {{corner}}
.lib "{{models}}" {{section}}
.option scale=1e-6
.temp {{temp}}

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------
* Every device has its own gate, drain and source supplies, so one dc sweep
* moves one gate. The drain sits at half the supply, where the output of a
* stage spends its crowbar current.
{{devices}}
.end
