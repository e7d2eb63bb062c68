#!/bin/sh
# Stand-in for Yosys in failure tests: it ends well and writes nothing.
exit 0
