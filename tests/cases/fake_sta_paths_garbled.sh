#!/bin/sh
# Stand-in for OpenSTA in failure tests: the recorded log of path.tcl with one
# delay of the rising launch garbled.
sed 's/0\.104026/0.10x026/' "$(dirname "$0")/path_chain_sta.txt"
