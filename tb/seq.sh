#!/usr/bin/env bash
set -euo pipefail

BUILD=build/seq

fail() {
  echo "seq.sh: $*" >&2
  exit 1
}

# Prints a log's last lines on stderr, with any figure line renamed so that no figure survives a
# failed run.
show_tail() {
  tail -n 20 "$1" | sed -E 's/^([[:space:]]*[A-Za-z_][A-Za-z0-9_]*)[[:space:]]*=/\1:/' >&2
}

# Reads "NAME = N" from a log. The line must appear exactly once.
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^${name} = [0-9]+$" "$log" || true)
  [ -n "$lines" ] || { show_tail "$log"; fail "no line '${name} = N' in $log"; }
  [ "$(wc -l <<<"$lines")" -eq 1 ] || fail "more than one '${name}' line in $log"
  echo "${lines##* }"
}

# TOOLS
for tool in verilator iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done

rm -rf "$BUILD"
mkdir -p "$BUILD"

# MODEL BENCH
# The RTL has no timescale of its own, so --timescale gives it the model's.
verilator --binary --timing -j 2 --timescale 1ps/1ps -Wno-fatal \
  --top-module dcoc_seq_tb --Mdir "$BUILD/obj" -o dcoc_seq_tb \
  rtl/dcoc_seq.sv model/nelcellvga_model.sv tb/dcoc_seq_tb.sv \
  >"$BUILD/verilator.log" 2>&1 \
  || { show_tail "$BUILD/verilator.log"; fail "verilator build failed"; }

status=0
"$BUILD/obj/dcoc_seq_tb" +verilator+quiet >"$BUILD/seq_tb.log" 2>&1 || status=$?
[ "$status" -eq 0 ] || { show_tail "$BUILD/seq_tb.log"; fail "dcoc_seq_tb exited with $status"; }
failures=$(figure failures "$BUILD/seq_tb.log")

# RESET BENCH
iverilog -g2012 -o "$BUILD/reset_tb.vvp" rtl/dcoc_seq.sv tb/dcoc_seq_reset_tb.sv \
  >"$BUILD/iverilog.log" 2>&1 || { show_tail "$BUILD/iverilog.log"; fail "iverilog failed"; }

status=0
vvp -n "$BUILD/reset_tb.vvp" >"$BUILD/reset_tb.log" 2>&1 || status=$?
[ "$status" -eq 0 ] || { show_tail "$BUILD/reset_tb.log"; fail "reset bench exited with $status"; }
reset_unknown=$(figure reset_unknown "$BUILD/reset_tb.log")

# FIGURES
grep -E '^(MISS|decay|passed|missed|  )' "$BUILD/seq_tb.log" || true
grep -E '^case [0-9]+, ' "$BUILD/reset_tb.log" || true
echo "failures = $failures"
echo "reset_unknown = $reset_unknown"
