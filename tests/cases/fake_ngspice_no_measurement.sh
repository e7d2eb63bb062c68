#!/bin/sh
# Stand-in for ngspice in failure tests: the recorded batch log of the timed
# chain's twin without the falling launch's delay of u3.
grep -v '^fall_u3_delay' "$(dirname "$0")/path_chain_ngspice.txt"
