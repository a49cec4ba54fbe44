#!/bin/sh
# ----------------------------------------------------------------------
# exit_ngspice.sh    ngspice stand-in: clean log, exit status 1
# ----------------------------------------------------------------------
echo 'ngspice-45 done'
exit 1
