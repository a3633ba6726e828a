#!/bin/sh
# Stand-in for ngspice that prints a recorded log and exits cleanly
cat "$OVERT_REPLAY_LOG"
