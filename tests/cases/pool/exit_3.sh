#!/bin/sh
# Stand-in for ngspice that fails without an error line
echo "stub simulator started"
exit 3
