#!/bin/sh
# ----------------------------------------------------------------------
# ngspice_run.sh    one ngspice run that ends with its caller
# ----------------------------------------------------------------------
# Usage: sh ngspice_run.sh NGSPICE ARGUMENT...
#
# ngspice in batch mode lives through SIGINT, and Tcl cannot trap a
# signal, so the pool starts every run through this shell. The run is
# killed on SIGINT, SIGTERM or SIGHUP, and when the pipe on standard
# input reaches its end, which happens when the caller exits for any
# reason. A killed run prints "ngspice_run: interrupted by SIGNAL" as
# its last line and exits with 128 plus the signal number.

run=""
watch=""

stop() {
    trap '' INT TERM HUP
    [ -n "$run" ] && kill -KILL "$run" 2>/dev/null && wait "$run"
    [ -n "$watch" ] && kill -KILL "$watch" 2>/dev/null
    echo "ngspice_run: interrupted by $1"
    exit "$2"
}
trap 'stop SIGHUP 129' HUP
trap 'stop SIGINT 130' INT
trap 'stop SIGTERM 143' TERM

# A background list reads /dev/null unless told otherwise, so the
# caller's pipe is kept on descriptor 3 for the watch.
exec 3<&0

"$@" </dev/null 3<&- &
run=$!

# caller watch
{
    while read -r line; do :; done
    kill -TERM $$
} <&3 >/dev/null 2>&1 &
watch=$!
exec 3<&-

wait "$run"
status=$?
kill -KILL "$watch" 2>/dev/null
exit $status
