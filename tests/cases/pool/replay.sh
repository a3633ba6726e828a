#!/bin/sh
# Stand-in for ngspice that gives the version of ngspice and prints a recorded log in place of a run
if [ "$1" = "-v" ]; then
    exec ngspice -v
fi
cat "$OVERT_REPLAY_LOG"
