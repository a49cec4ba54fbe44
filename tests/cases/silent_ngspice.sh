#!/bin/sh
# ----------------------------------------------------------------------
# silent_ngspice.sh    ngspice stand-in: clean log, no output files
# ----------------------------------------------------------------------
echo 'ngspice-45 done'
