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

# One figure per bench from its last "bench NAME VALUE" line; anything else is an error.
figure() {
  local bench=$1 name=$2 log="$build/$1.log"
  iverilog -g2012 -o "$build/$bench.vvp" "${design[@]}" "$root/tb/$bench.sv" 2> "$build/$bench.compile.log" || {
    cat "$build/$bench.compile.log" >&2
    echo "$bench: compilation failed" >&2
    return 1
  }
  vvp -n "$build/$bench.vvp" > "$log" || {
    tail -20 "$log" >&2
    echo "$bench: simulation failed" >&2
    return 1
  }
  local value
  value=$(awk -v name="$name" '$1 == "bench" && $2 == name {value = $3} END {print value}' "$log")
  [[ $value =~ ^[0-9]+$ ]] || {
    echo "$bench: no $name count in $log" >&2
    return 1
  }
  echo "$value"
}

failures=$(figure rigmac_sar_tb failures)
unknowns=$(figure rigmac_sar_reset_tb unknowns)
for bench in rigmac_sar_tb rigmac_sar_reset_tb; do
  grep -E '^(FAIL|UNKNOWN)' "$build/$bench.log" | head -20 || true
  grep -E "^$bench:" "$build/$bench.log" || true
done
echo "failures = $failures"
echo "unknowns = $unknowns"
