#!/usr/bin/env bash
# weft_ctrl reset test in Icarus

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
rtl="${1:-$root/rtl}"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

command -v iverilog >/dev/null || { echo "run_reset: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "run_reset: vvp not found" >&2; exit 1; }

# Compile the logic with the bench
echo "run_reset: compiling $rtl with Icarus"
iverilog -g2012 -o "$work/reset.vvp" \
  "$rtl/weft_pkg.sv" "$rtl/weft_accum.sv" "$rtl/weft_fbcount.sv" \
  "$rtl/weft_lock.sv" "$rtl/weft_regs.sv" "$rtl/weft_ratio.sv" "$rtl/weft_dac_decode.sv" \
  "$rtl/weft_ctrl.sv" \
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

# Check every flop for a reset, and for latches and memories
status=0
bash "$root/tests/reset/check_flops.sh" "$rtl" || status=1

# Fail on any unknown output bit
if [ "$checked" -eq 0 ]; then
  echo "run_reset: FAILED, no output bit was checked" >&2
  status=1
fi
if [ "$unknown" -ne 0 ]; then
  echo "run_reset: FAILED, $unknown output bits were unknown after reset" >&2
  grep -m 5 '^cycle ' "$work/reset.log" >&2 || true
  status=1
fi
exit "$status"
