#!/bin/sh
# ----------------------------------------------------------------------
# writing_ngspice.sh    ngspice stand-in that writes where it starts
# ----------------------------------------------------------------------
# Writes an empty op.sp and a data.txt without a path, as an ngspice
# .control block does with a bare file name, and succeeds.
: > op.sp
echo "time v(z)" > data.txt
echo 'ngspice-45 done'
