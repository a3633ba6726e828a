#!/bin/sh
# Stand-in for ngspice that notes each start, then runs ngspice
echo run >> "$OVERT_RUN_COUNT"
exec ngspice "$@"
