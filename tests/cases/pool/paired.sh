#!/bin/sh
# Stand-in for ngspice that holds each deck until a second one has started, up to 400 polls, then runs ngspice
if [ "$1" = "-v" ]; then
    exec ngspice -v
fi
touch "$OVERT_PAIR_FOLDER/$$"
polls=0
while [ "$(ls "$OVERT_PAIR_FOLDER" | wc -l)" -lt 2 ] && [ "$polls" -lt 400 ]; do
    sleep 0.05
    polls=$((polls + 1))
done
if [ "$polls" -ge 400 ]; then
    echo "paired stub waited alone"
fi
exec ngspice "$@"
