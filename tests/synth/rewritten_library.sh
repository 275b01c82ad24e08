#!/usr/bin/env bash
set -euo pipefail

work=$1
rm -rf "$work"
mkdir -p "$work"
cp tests/cases/synth_small.lib "$work/library.lib"
yosys -q -p "tcl synth/synth.tcl $work/library.lib $work/first"

# Same size and an older time stamp, so a cache keyed by path and time would serve the old cells
sed 's/"!(A&B)"/"!(A|B)"/' tests/cases/synth_small.lib > "$work/library.lib"
cmp -s tests/cases/synth_small.lib "$work/library.lib" && { echo "error: the rewrite changed nothing" >&2; exit 1; }
touch -d "1 hour ago" "$work/library.lib"
yosys -q -p "tcl synth/synth.tcl $work/library.lib $work/second"
