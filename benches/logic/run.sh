#!/usr/bin/env bash
# Calibration logic bench and reset test
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
out=build/logic
rm -rf "$out"
mkdir -p "$out"

# Read one count from a summary line, or stop when the line is missing
count() {
  local pattern=$1 log=$2 value
  value=$(sed -n "s/$pattern/\\1/p" "$log" | tail -n 1)
  if [[ ! $value =~ ^[0-9]+$ ]]; then
    echo "run.sh: no summary in $log" >&2
    exit 1
  fi
  echo "$value"
}

# Build and run the Verilator bench
echo "logic: building the Verilator bench with $(verilator --version)" >&2
verilator --cc --exe --build -j 2 -Wall --top-module cal_sar -Mdir "$out/verilator" \
  rtl/cal_sar.sv benches/logic/bench.cpp -o cal_sar_bench > "$out/verilator_build.log" 2>&1 \
  || { cat "$out/verilator_build.log" >&2; exit 1; }
"$out/verilator/cal_sar_bench" > "$out/bench.log" 2>&1 || { cat "$out/bench.log" >&2; exit 1; }
cat "$out/bench.log" >&2
failures=$(count '^logic bench finished: [0-9]* runs, [0-9]* checks, \([0-9]*\) failed$' "$out/bench.log")
checks=$(count '^logic bench finished: [0-9]* runs, \([0-9]*\) checks.*$' "$out/bench.log")
if (( checks == 0 )); then
  echo "run.sh: the bench made no checks" >&2
  exit 1
fi

# Build and run the Icarus reset test
echo "logic: building the reset test with $(iverilog -V 2>&1 | head -n 1)" >&2
iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_tb.vvp" rtl/cal_sar.sv benches/logic/reset_tb.sv \
  > "$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log" >&2; exit 1; }
vvp -n "$out/reset_tb.vvp" > "$out/reset.log" 2>&1 || { cat "$out/reset.log" >&2; exit 1; }
cat "$out/reset.log" >&2
unknown=$(count '^reset test finished: [0-9]* cases, [0-9]* samples, \([0-9]*\) unknown outputs$' "$out/reset.log")

echo "failures = $failures"
echo "unknown_outputs = $unknown"
