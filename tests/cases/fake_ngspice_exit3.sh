#!/bin/sh
# A stand-in for ngspice that runs the ngspice on PATH and then exits 3, whatever ngspice did.
# The deck, its log and its raw file are good: only the exit status reports the failure.
if [ "$1" = "-v" ]; then
    exec ngspice -v
fi
ngspice "$@"
exit 3
