#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
out="$root/build/rtl"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/timing_gen_tb.vvp" \
  "$root/rtl/timing_gen.sv" "$root/benches/logic/phase_reference.sv" \
  "$root/benches/logic/tap_reference.sv" "$root/tests/rtl/timing_gen_tb.sv"

# a run that stops before its summary line fails too
log="$out/timing_gen_tb.log"
vvp -n "$out/timing_gen_tb.vvp" | tee "$log"
grep -Eq '^[0-9]+ passed, 0 failed$' "$log"
