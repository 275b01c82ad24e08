#!/usr/bin/env bash
set -u

expected=${1:-}
shift
patterns=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
  patterns+=("$1")
  shift
done
if ! [[ $expected =~ ^[0-9]+$ ]] || [ ${#patterns[@]} -eq 0 ] || [ $# -lt 2 ]; then
  echo "usage: expect.sh STATUS PATTERN... -- COMMAND..." >&2
  exit 2
fi
shift

output=$("$@" 2>&1)
status=$?
printf '%s\n' "$output"

if [ "$status" -ne "$expected" ]; then
  echo "error: exit status $status, expected $expected" >&2
  exit 1
fi
for pattern in "${patterns[@]}"; do
  if ! grep -Eq -- "$pattern" <<< "$output"; then
    echo "error: no line matches: $pattern" >&2
    exit 1
  fi
done
