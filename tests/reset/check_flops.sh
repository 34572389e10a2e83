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
# so does a design in which no flop is found. The one exception is the $aldff that drives lol,
# which rst_n loads with 0 and the reference watchdog loads with 1.
echo "check_flops: reading $rtl with read_slang"
if ! yosys -q -l "$work/yosys.log" -p "
  read_slang $sources --top weft_ctrl
  hierarchy -check -top weft_ctrl
  proc
  flatten
  opt_dff
  opt_clean
  check -assert
  tee -q -o $work/flops.txt select -count t:\$adff t:\$adffe t:\$aldff %u %u
  select -assert-max 1 t:\$aldff
  select -assert-none t:\$*ff* t:\$*latch* t:\$mem* t:\$sr %u %u %u t:\$adff t:\$adffe %u %d w:lol %ci1:+\$aldff[Q] w:lol %d %d
  select -assert-min 1 t:\$adff t:\$adffe %u
  write_json $work/netlist.json
" >/dev/null 2>&1; then
  grep -A 12 -E 'ERROR|Error' "$work/yosys.log" >&2 || tail -n 20 "$work/yosys.log" >&2
  echo "check_flops: FAILED, a flop without reset, a latch or a memory was found, or Yosys could not read the RTL" >&2
  exit 1
fi
cells=$(sed -n 's/^\([0-9][0-9]*\) objects.*/\1/p' "$work/flops.txt")
echo "check_flops: $cells register cells, all with an asynchronous reset, and no latch or memory"

# Check that a flop drives every output port
echo "check_flops: checking the drivers of the output ports"
if ! python3 "$root/tests/reset/check_outputs.py" "$work/netlist.json"; then
  echo "check_flops: FAILED, an output port is driven by combinational logic" >&2
  exit 1
fi
