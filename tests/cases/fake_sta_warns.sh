#!/bin/sh
# Stand-in for OpenSTA in failure tests: it warns of a pin that is not found.
echo "Warning 363: run_report_power.tcl line 1, pin '_99_/Y' not found."
