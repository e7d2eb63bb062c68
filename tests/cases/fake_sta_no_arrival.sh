#!/bin/sh
# Stand-in for OpenSTA in failure tests: the recorded log of path.tcl without
# the falling launch's arrival line.
awk '/^@@path fall/ { fall = 1 } !(fall && /data arrival time/)' "$(dirname "$0")/path_chain_sta.txt"
