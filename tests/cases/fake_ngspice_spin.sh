#!/bin/sh
# A stand-in for ngspice that spends CPU first: a shell loop of 300000 turns, then the real ngspice
# with the same arguments. test_run.py reads the runner's CPU tally of one such run.
i=0
while [ $i -lt 300000 ]; do i=$((i + 1)); done
exec ngspice "$@"
