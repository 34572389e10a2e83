#!/usr/bin/env bash
# weft_ctrl reset test in Icarus

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

command -v iverilog >/dev/null || { echo "run_reset: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "run_reset: vvp not found" >&2; exit 1; }

# Compile the logic with the bench
echo "run_reset: compiling with Icarus"
iverilog -g2012 "$@" -o "$work/reset.vvp" \
  "$root/rtl/weft_pkg.sv" "$root/rtl/weft_accum.sv" "$root/rtl/weft_fbcount.sv" \
  "$root/rtl/weft_lock.sv" "$root/rtl/weft_regs.sv" "$root/rtl/weft_dac_decode.sv" \
  "$root/rtl/weft_ctrl.sv" \
  "$root/tests/reset/weft_reset_tb.sv" 2> >(grep -v -e 'sorry: Case unique' -e 'sorry: constant selects' >&2)

# Run and pass the figures on
echo "run_reset: running"
vvp -n "$work/reset.vvp" | tee "$work/reset.log" | grep -v '^cycle '
checked=$(sed -n 's/^checked_outputs = \([0-9]*\)$/\1/p' "$work/reset.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$work/reset.log")
if [ -z "$checked" ] || [ -z "$unknown" ]; then
  echo "run_reset: the bench printed no figures" >&2
  exit 1
fi
