#!/bin/sh
# Deliberate test bug: takes the tap cells near one Ibrel cell out of a copy
# of the finished block, so that the cell lies beyond the tap reach.
# Sign-off runs this in its copy of the project, from the copy's root.
set -e
final=build/block/results/sky130hd/ibrel_block/base
openroad -no_splash -exit tests/faults/tap_reach.tcl > build/block/tap_reach.log 2>&1 \
    || { tail -20 build/block/tap_reach.log; exit 1; }
grep '^replaced' build/block/tap_reach.log
"${PYTHON_EXE:-/opt/eda/bin/python3}" tests/faults/tap_reach_gds.py \
    $final/6_final.gds build/block/tap_reach.txt
