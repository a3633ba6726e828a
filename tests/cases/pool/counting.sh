#!/bin/sh
# Stand-in for ngspice that notes each start of a deck, then runs ngspice
if [ "$1" != "-v" ]; then
    echo run >> "$OVERT_RUN_COUNT"
fi
exec ngspice "$@"
