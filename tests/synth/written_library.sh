#!/usr/bin/env bash
set -euo pipefail

justa=$1
work=$2
root=tests/cases/large_tables
corner=age0_298K_1v80
cells=(sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1)

rm -rf "$work"
mkdir -p "$work/cells"

# LIBRARY
for cell in "${cells[@]}"; do
  "$justa" --root $root --no-cache liberty --cell "$cell" --tables "$root/tables/$cell.json" --out "$work/cells/$cell.lib"
done
"$justa" --root $root --no-cache header --corner $corner --cells "${cells[@]}" --out "$work/header.lib"

# Closed as justa merge closes it. Merge itself would want a verification report of every cell.
library=$work/justa_large_tables.lib
{
  cat "$work/header.lib"
  for cell in "${cells[@]}"; do cat "$work/cells/$cell.lib"; done
  echo "}"
} > "$library"

# TEMPLATES
echo "header templates: $(grep -o '_template ("[a-z_0-9]*")' "$work/header.lib" | cut -d'"' -f2 | sort | paste -sd ' ')"
for cell in "${cells[@]}"; do
  echo "$cell tables: $(grep -oE '(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \("[a-z_0-9]*"\)' \
    "$work/cells/$cell.lib" | cut -d'"' -f2 | sort -u | paste -sd ' ')"
done

# MAPPING
yosys -q -p "tcl synth/synth.tcl $library $work/synth"
