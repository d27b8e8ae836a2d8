#!/usr/bin/env bash
# Usage: scripts/sar_rtl.sh BUILD_DIR [GATE_LEVEL_FILES...], the RTL when no files are given
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$1
shift
design=("$@")
if [ ${#design[@]} -eq 0 ]; then
  design=("$root/rtl/rigmac_cg.sv" "$root/rtl/rigmac_sar.sv")
fi
mkdir -p "$build"

# Each bench runs once; its figures come from its last "bench NAME VALUE" lines, and anything else
# is an error.
simulate() {
  local bench=$1
  iverilog -g2012 -o "$build/$bench.vvp" "${design[@]}" "$root/tb/$bench.sv" 2> "$build/$bench.compile.log" || {
    cat "$build/$bench.compile.log" >&2
    echo "$bench: compilation failed" >&2
    return 1
  }
  vvp -n "$build/$bench.vvp" > "$build/$bench.log" || {
    tail -20 "$build/$bench.log" >&2
    echo "$bench: simulation failed" >&2
    return 1
  }
}

figure() {
  local bench=$1 name=$2 log="$build/$1.log" value
  value=$(awk -v name="$name" '$1 == "bench" && $2 == name {value = $3} END {print value}' "$log")
  [[ $value =~ ^[0-9]+$ ]] || {
    echo "$bench: no $name count in $log" >&2
    return 1
  }
  echo "$value"
}

simulate rigmac_sar_tb
simulate rigmac_sar_reset_tb
failures=$(figure rigmac_sar_tb failures)
reset_failures=$(figure rigmac_sar_reset_tb failures)
failures=$((failures + reset_failures))
unknowns=$(figure rigmac_sar_reset_tb unknowns)
for bench in rigmac_sar_tb rigmac_sar_reset_tb; do
  grep -E '^(FAIL|UNKNOWN)' "$build/$bench.log" | head -20 || true
  grep -E "^$bench:" "$build/$bench.log" || true
done
echo "failures = $failures"
echo "unknowns = $unknowns"
