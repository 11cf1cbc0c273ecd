#!/bin/sh
# A stand-in for ngspice that answers `-v` like ngspice-45 and, run on a deck, copies the raw file that
# STAND_IN_RAW names into its run folder as out.raw, at almost no CPU. test_run.py runs many workers on it.
if [ "$1" = "-v" ]; then
    echo "******"
    echo "** ngspice-45 : Circuit level simulation program"
    echo "** (stand-in that copies a raw file: tests/cases/fake_ngspice_copy.sh)"
    echo "******"
    exit 0
fi
exec cp "$STAND_IN_RAW" out.raw
