#!/bin/sh
# weft_ctrl co-simulation build

set -eu

if [ $# -ne 1 ]; then
  echo "usage: sim/cosim_build.sh OUTDIR" >&2
  exit 2
fi

root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$1"
outdir="$(cd "$1" && pwd)"
case "$outdir/" in
  "$root"/rtl/*|"$root"/sim/*|"$root"/tests/*)
    echo "cosim_build: keep OUTDIR out of the source tree ($outdir)" >&2
    exit 2 ;;
esac

for tool in ngspice verilator g++; do
  command -v "$tool" >/dev/null || { echo "cosim_build: $tool not found" >&2; exit 1; }
done
scripts="$(cd "$(dirname "$(command -v ngspice)")/../share/ngspice/scripts" && pwd)"
[ -f "$scripts/vlnggen" ] || { echo "cosim_build: vlnggen not found under $scripts" >&2; exit 1; }

# Start from a clean build folder
echo "cosim_build: building in $outdir"
rm -rf "$outdir/shim" "$outdir/weft_cosim_obj_dir" "$outdir/weft_cosim.so" "$outdir/weft_cosim.v"
mkdir -p "$outdir/shim"

# vlnggen names its library after the last source ending in .v, so the
# wrapper goes in through a link with that ending.
ln -s "$root/rtl/sim/weft_cosim.sv" "$outdir/weft_cosim.v"

# Build from a mended copy of the installed Verilator shim. It tests output
# bits with an int shift (1 << i), which wraps above bit 31 and garbles the
# top byte of the 41-bit output vector, so shift a 64-bit one instead. It also
# frees its VerilatedContext on leaving Cosim_setup, and the first $fopen then
# corrupts the heap, so keep the context for the life of the model.
sed -e 's/(1 << /(1ULL << /g' \
    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp{new VerilatedContext};/' \
    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
    "$scripts/src/verilator_shim.cpp" > "$outdir/shim/verilator_shim.cpp"
cp "$scripts/src/verilator_main.cpp" "$outdir/shim/"
ln -s "$scripts/src/ngspice" "$outdir/shim/ngspice"
if grep -q -e '(1 << ' -e 'unique_ptr<VerilatedContext>' "$outdir/shim/verilator_shim.cpp"; then
  echo "cosim_build: the shim copy was not mended, check $scripts/src/verilator_shim.cpp" >&2
  exit 1
fi

# Point vlnggen at the shim copy ahead of the installed one
printf 'set num_threads=1\nset sourcepath = ( %s %s )\n' "$outdir/shim" "$scripts" > "$outdir/.spiceinit"

# Verilate and link, with no old library left to pass for a new one
rm -f "$outdir/weft_cosim.so"
echo "cosim_build: running vlnggen, log in $outdir/build.log"
start=$(date +%s)
(
  cd "$outdir"
  ngspice vlnggen -- --timing --timescale 1ns/1ps --top-module weft_cosim \
    "$root/rtl/weft_pkg.sv" "$root/rtl/weft_accum.sv" "$root/rtl/weft_fbcount.sv" \
    "$root/rtl/weft_lock.sv" "$root/rtl/weft_regs.sv" "$root/rtl/weft_ratio.sv" "$root/rtl/weft_dac_decode.sv" \
    "$root/rtl/weft_ctrl.sv" \
    "$outdir/weft_cosim.v"
) > "$outdir/build.log" 2>&1 || true
end=$(date +%s)

if [ ! -f "$outdir/weft_cosim.so" ]; then
  tail -n 30 "$outdir/build.log" >&2
  echo "cosim_build: vlnggen made no library, see $outdir/build.log" >&2
  exit 1
fi
echo "cosim_build: wrote $outdir/weft_cosim.so in $((end - start)) s"
