#!/usr/bin/env bash
# Sequencer bench: compiles tests/seq_tb.sv with rtl/tcam_seq.sv in Icarus, runs it, and prints the
# bench's failure count as "failures = N". Any compile error, crash, time-out or a missing count line
# exits non-zero (a check that can't run fails).
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
iverilog -g2012 -o "$work/seq_tb.vvp" "$root/tests/seq_tb.sv" "$root/rtl/tcam_seq.sv"
set +e
timeout 120 vvp -n "$work/seq_tb.vvp" > "$work/seq_tb.log" 2>&1
rc=$?
set -e
cat "$work/seq_tb.log"
n=$(sed -n 's/^failures: \([0-9][0-9]*\).*/\1/p' "$work/seq_tb.log" | tail -n 1)
[ -n "$n" ] || { echo "sequencer bench: no failure count in the log" >&2; exit 1; }
echo "failures = $n"
[ "$rc" -eq 0 ] || [ "$n" -gt 0 ] || { echo "sequencer bench: vvp exit $rc with no failure counted" >&2; exit 1; }
