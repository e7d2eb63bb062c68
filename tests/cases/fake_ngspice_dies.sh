#!/bin/sh
# Stand-in for ngspice in failure tests: it ends at once with an error.
echo "stand-in ngspice stops" >&2
exit 3
