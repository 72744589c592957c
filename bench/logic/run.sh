#!/usr/bin/env bash
# Sequencer logic bench and reset test
set -euo pipefail

out=${1:?usage: bench/logic/run.sh FOLDER}
rtl=rtl/whelkmux_seq.sv
mkdir -p "$out"

# give up with the tail of a log, less any figure in it
fail() {
    [ -f "$2" ] && tail -n 20 "$2" | sed -e '/^failures = /d' -e '/^reset_unknowns = /d' -e 's/^/> /'
    echo "logic: $1, see $2"
    exit 1
}

# build the Verilator bench
echo "logic: building the Verilator bench in $out/verilator"
rm -rf "$out/verilator"
verilator --binary --timing --timescale 1ns/1ps -j 2 -Mdir "$out/verilator" -o whelkmux_seq_tb \
    --top-module whelkmux_seq_tb "$rtl" bench/logic/channel_model.sv bench/logic/whelkmux_seq_tb.sv \
    > "$out/verilator.log" 2>&1 || fail "the Verilator build failed" "$out/verilator.log"

# run it, and hold back its figure until it has ended cleanly
# Verilator's own lines, which begin with '- ', may follow the figure.
echo "logic: running the bench"
status=0
"$out/verilator/whelkmux_seq_tb" +verilator+quiet 2>&1 | tee "$out/bench.log" | sed '/^failures = /d' || status=$?
[ "$status" -eq 0 ] || fail "the bench exited with status $status" "$out/bench.log"
failures=$(grep -v '^- ' "$out/bench.log" | tail -n 1 | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
[ -n "$failures" ] && [ "$(grep -c '^failures = ' "$out/bench.log")" -eq 1 ] \
    || fail "the bench did not end on one line 'failures = N'" "$out/bench.log"

# build and run the reset test, which exits 1 on an unknown output
echo "logic: building the Icarus reset test"
iverilog -g2012 -o "$out/reset_test.vvp" bench/logic/reset_test.sv "$rtl" \
    > "$out/iverilog.log" 2>&1 || fail "the Icarus build failed" "$out/iverilog.log"
echo "logic: running the reset test"
status=0
vvp -n "$out/reset_test.vvp" 2>&1 | tee "$out/reset.log" | sed '/^reset_unknowns = /d' || status=$?
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$unknowns" ] && [ "$(grep -c '^reset_unknowns = ' "$out/reset.log")" -eq 1 ] \
    || fail "the reset test printed no one line 'reset_unknowns = N'" "$out/reset.log"
if ! { [ "$status" -eq 0 ] && [ "$unknowns" -eq 0 ]; } && ! { [ "$status" -eq 1 ] && [ "$unknowns" -gt 0 ]; }; then
    fail "the reset test exited with status $status after $unknowns unknown bits" "$out/reset.log"
fi

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
