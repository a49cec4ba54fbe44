#!/bin/sh
# ----------------------------------------------------------------------
# slow_ngspice.sh    ngspice stand-in that runs until it is killed
# ----------------------------------------------------------------------
# Appends its process id to $FAKE_PIDS and ignores SIGINT, as ngspice in
# batch mode does. It ends by itself after 60 s, so a failed test leaves
# no process for long.
[ -n "$FAKE_PIDS" ] && echo $$ >> "$FAKE_PIDS"
trap '' INT
exec sleep 60
