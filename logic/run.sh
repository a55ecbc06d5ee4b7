#!/usr/bin/env bash
# Sequencer logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

fail() { echo "logic: error: $*" >&2; exit 1; }

command -v iverilog >/dev/null || fail "iverilog is not on PATH"
command -v vvp >/dev/null || fail "vvp is not on PATH"

# run one testbench and keep its log
run() {
    local top=$1
    shift
    echo "logic: compiling $top" >&2
    iverilog -g2012 -o "$work/$top.vvp" -s "$top" "$@" > "$work/$top.compile.log" 2>&1 \
        || { cat "$work/$top.compile.log" >&2; fail "$top does not compile"; }
    echo "logic: running $top" >&2
    vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || { tail -20 "$work/$top.log" >&2; fail "$top stopped"; }
    grep -E '^(FAIL|UNKNOWN)' "$work/$top.log" >&2 || true
}

# read one figure, which must be printed exactly once as a whole number
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log" || true)
    [[ $(grep -c . <<< "$lines") == 1 ]] || fail "expected one line '$name = N' in $log"
    [[ ${lines#"$name = "} =~ ^[0-9]+$ ]] || fail "unreadable line '$lines' in $log"
    echo "${lines#"$name = "}"
}

run sequencer_tb "$root/logic/sequencer_tb.sv" "$root/rtl/sequencer.sv" \
    "$root/model/cumbra_model.sv" "$root/model/integrator.sv" "$root/model/comparator.sv"
run sequencer_reset_tb "$root/logic/sequencer_reset_tb.sv" "$root/rtl/sequencer.sv"

failures=$(figure failures "$work/sequencer_tb.log")
unknown=$(figure unknown_outputs "$work/sequencer_reset_tb.log")
echo "failures = $failures"
echo "unknown_outputs = $unknown"
