#!/bin/sh
# Stand-in for Yosys in failure tests: it dies of a segmentation fault.
echo "stand-in yosys crashes" >&2
kill -SEGV $$
