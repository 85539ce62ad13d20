#!/bin/sh
set -eu

params=${1:-model/params/tt.params}

work=${SIGNOFF_DIR:-build/model}
mkdir -p "$work"

# BUILD
iverilog -g2012 -o "$work/tb_logic.vvp" rtl/offset_search.sv model/duccalmix_model.sv model/tb_logic.sv
iverilog -g2012 -o "$work/tb_reset.vvp" rtl/offset_search.sv model/tb_reset.sv

# RUN
status=0
vvp -n "$work/tb_logic.vvp" +model_params="$params" > "$work/tb_logic.log" 2>&1 || status=$?
cat "$work/tb_logic.log"
[ "$status" -eq 0 ] || exit "$status"

vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log" 2>&1 || status=$?
cat "$work/tb_reset.log"
[ "$status" -eq 0 ] || exit "$status"

# FIGURES
# vvp can exit cleanly from a run cut short, so every figure line must be there.
for figure in failures cases reset_unknown_outputs; do
  if ! grep -Eq "^$figure = [0-9]+\$" "$work/tb_logic.log" "$work/tb_reset.log"; then
    echo "logic_bench: no $figure line" >&2
    exit 1
  fi
done
