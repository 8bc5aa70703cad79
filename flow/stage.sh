#!/usr/bin/env bash
# Runs one stage of the flow and records its wall time in build/stages.txt
name=$1
shift
start=$(date +%s)
"$@"
status=$?
seconds=$(( $(date +%s) - start ))
mkdir -p build
if [ "$status" -eq 0 ]; then result=ok; else result="failed ($status)"; fi
printf 'stage %-22s %5d s  %s\n' "$name" "$seconds" "$result" | tee -a build/stages.txt
exit "$status"
