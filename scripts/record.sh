#!/usr/bin/env bash
# Run a command and keep its command line, output, exit status and wall time in a file.
log=$1
shift
mkdir -p "$(dirname "$log")"
echo "# written by scripts/record.sh" > "$log"
echo "\$ $*" >> "$log"
SECONDS=0
"$@" 2>&1 | tee -a "$log"
status=${PIPESTATUS[0]}
echo "exit status $status after $SECONDS s" | tee -a "$log"
exit "$status"
