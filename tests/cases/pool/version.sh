#!/bin/sh
# Stand-in for ngspice that answers -v with OVERT_VERSION_TEXT and OVERT_VERSION_STATUS, and runs decks through the counting stub
if [ "$1" = "-v" ]; then
    printf '%b' "$OVERT_VERSION_TEXT"
    exit "$OVERT_VERSION_STATUS"
fi
exec "$(dirname "$0")/counting.sh" "$@"
