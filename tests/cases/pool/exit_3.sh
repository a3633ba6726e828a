#!/bin/sh
# Stand-in for ngspice that gives the version of ngspice and fails every deck without an error line
if [ "$1" = "-v" ]; then
    exec ngspice -v
fi
echo "stub simulator started"
exit 3
