#!/usr/bin/env bash
# Sequencer flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
figures=(route_violations antenna_violations setup_slack_ns hold_slack_ns)
start=$(date +%s)

say() { echo "flow: $*" >&2; }
fail() { echo "flow: error: $*" >&2; exit 1; }

# check the tools
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
test -f "$flow_home/Makefile" || fail "no OpenROAD-flow-scripts Makefile in $flow_home (set FLOW_HOME)"
test -d "$pdk_root/sky130A" || fail "no sky130A in $pdk_root (set PDK_ROOT)"

# start from an empty work folder, so that no stale result is read
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc can hang under a long TMPDIR when TERM is unset, as it is under CI and signoff.
export TMPDIR=/tmp
export PDK_ROOT=$pdk_root

# Keep an outer make's flags and jobserver away from the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL

# read the corners' Liberty from the configuration, so that the report times what the flow repaired
config_value() {
    make --no-print-directory -f "$root/flow/config.mk" -f - value <<< "value: ; @echo \$($1)"
}
slow_lib=$(config_value SLOW_LIB_FILES)
fast_lib=$(config_value FAST_LIB_FILES)
[[ -n $slow_lib && -n $fast_lib ]] || fail "flow/config.mk names no slow or fast Liberty"
for lib in $slow_lib $fast_lib; do
    test -f "$lib" || fail "no Liberty file $lib"
done

# run the stock flow from RTL to GDS
say "RTL to GDS with OpenROAD-flow-scripts, log in build/flow/flow.log"
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed"
fi
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
    test -s "$file" || fail "the flow wrote no $file"
done
say "flow done after $(( $(date +%s) - start )) s"

# measure the routed block
say "routing, antenna and timing checks, log in build/flow/report.log"
if ! RESULTS=$results REPORTS=$reports SDC="$root/flow/sequencer.sdc" \
        SLOW_LIB=$slow_lib FAST_LIB=$fast_lib \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    fail "the report failed"
fi
grep '^corner ' "$work/report.log" | sed 's/^/flow: /' >&2 || true

# print the figures only once every one of them has been read
values=()
for name in "${figures[@]}"; do
    lines=$(grep -E "^$name = " "$work/report.log" || true)
    [[ $(grep -c . <<< "$lines") == 1 ]] || fail "expected one line for $name in build/flow/report.log"
    value=${lines#"$name = "}
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "unreadable $name: '$value'"
    values+=("$value")
done
for index in "${!figures[@]}"; do
    echo "${figures[$index]} = ${values[$index]}"
done
say "done after $(( $(date +%s) - start )) s"
