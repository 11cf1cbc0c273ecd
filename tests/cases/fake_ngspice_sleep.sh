#!/bin/sh
# A stand-in for ngspice that waits 1 s without using CPU, then runs the real ngspice with the same
# arguments. test_run.py reads the runner's CPU tally of one such run: CPU, not wall time.
sleep 1
exec ngspice "$@"
