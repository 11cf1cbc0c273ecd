#!/bin/sh
# A stand-in for ngspice that answers `-v` like ngspice-45 and otherwise hangs for 30 s.
# test_run.py points Runner(ngspice=...) at it, with the hang guard at 1 s.
if [ "$1" = "-v" ]; then
    echo "******"
    echo "** ngspice-45 : Circuit level simulation program"
    echo "** (stand-in that hangs: tests/cases/fake_ngspice_hang.sh)"
    echo "******"
    exit 0
fi
exec sleep 30
