#!/bin/sh
# ----------------------------------------------------------------------
# fake_ngspice.sh    stand-in ngspice for the runner tests
# ----------------------------------------------------------------------
# Stands in for ngspice in the runner tests: a deck that asks for Gear
# steps ends with a collapsed time step, any other deck succeeds.
if grep -q 'method=gear' "$2"; then
    echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 2.5e-21: trouble with node "xdut.p1"'
    echo 'tran simulation(s) aborted'
else
    echo 'ngspice-45 done'
fi
