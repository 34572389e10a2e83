#!/usr/bin/env bash
# weft_ctrl flop, latch and memory check in Yosys

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
rtl="${1:-$root/rtl}"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

command -v yosys >/dev/null || { echo "check_flops: yosys not found" >&2; exit 1; }

sources=""
for name in weft_pkg weft_accum weft_fbcount weft_lock weft_regs weft_ratio weft_dac_decode weft_ctrl; do
  [ -f "$rtl/$name.sv" ] || { echo "check_flops: $rtl/$name.sv is missing" >&2; exit 1; }
  sources="$sources $rtl/$name.sv"
done

# Elaborate without mapping, so that every register is still a coarse cell
# read_slang gives every register as an async-load flop, and opt_dff turns those that load a
# constant into $adff. Any other flop, any latch and any memory cell then fails the check, and
# so does a design in which no flop is found.
echo "check_flops: reading $rtl with read_slang"
if ! yosys -q -l "$work/yosys.log" -p "
  read_slang $sources --top weft_ctrl
  hierarchy -check -top weft_ctrl
  proc
  flatten
  opt_dff
  opt_clean
  check -assert
  tee -q -o $work/flops.txt select -count t:\$adff t:\$adffe %u
  select -assert-none t:\$*ff* t:\$*latch* t:\$mem* t:\$sr %u %u %u t:\$adff t:\$adffe %u %d
  select -assert-min 1 t:\$adff t:\$adffe %u
" >/dev/null 2>&1; then
  grep -A 12 -E 'ERROR|Error' "$work/yosys.log" >&2 || tail -n 20 "$work/yosys.log" >&2
  echo "check_flops: FAILED, a flop without reset, a latch or a memory was found, or Yosys could not read the RTL" >&2
  exit 1
fi
cells=$(sed -n 's/^\([0-9][0-9]*\) objects.*/\1/p' "$work/flops.txt")
echo "check_flops: $cells register cells, all with an asynchronous reset, and no latch or memory"
