#!/bin/sh
# Stand-in for OpenSTA in failure tests: its report_power Total row lacks a column.
cat <<'REPORT'
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Combinational        4.014246e-06 4.091737e-06 0.000000e+00 8.105982e-06 100.0%
------------------------------------------------------------------------
Total                4.014246e-06 4.091737e-06 8.105982e-06 100.0%
REPORT
