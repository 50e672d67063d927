#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# compile
iverilog -g2012 -Wall -s pa_ctrl_tb -o "$out/pa_ctrl_tb.vvp" \
  rtl/tb/pa_ctrl_model.sv rtl/tb/pa_ctrl_tb.sv rtl/pa_ctrl.sv
iverilog -g2012 -Wall -s pa_ctrl_reset_tb -o "$out/pa_ctrl_reset_tb.vvp" \
  rtl/tb/pa_ctrl_reset_tb.sv rtl/pa_ctrl.sv

# run
vvp -n "$out/pa_ctrl_tb.vvp" >"$out/pa_ctrl_tb.log"
vvp -n "$out/pa_ctrl_reset_tb.vvp" >"$out/pa_ctrl_reset_tb.log"

# The coverage table and any unknown outputs go to stderr, because signoff
# reads every "name = number" line on stdout as a figure.
grep -v -e '^failures' -e '\$finish called' "$out/pa_ctrl_tb.log" >&2 || true
grep -v -e '^reset_unknowns' -e '\$finish called' "$out/pa_ctrl_reset_tb.log" >&2 || true

# figures
figure() {
  local name=$1 log=$2
  local lines
  lines=$(grep -c "^$name" "$log" || true)
  if [ "$lines" -ne 1 ] || ! grep -Eq "^$name = [0-9]+$" "$log"; then
    echo "error: $log holds $lines lines for $name, and needs exactly one '$name = N'" >&2
    exit 1
  fi
  grep "^$name = " "$log"
}

figure failures "$out/pa_ctrl_tb.log"
figure reset_unknowns "$out/pa_ctrl_reset_tb.log"
