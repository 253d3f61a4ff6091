#!/usr/bin/env bash
# Vouta output logic through ORFS

set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
run_dir=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
cd "$run_dir"

orfs=(make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$flow_dir/config.mk"
      "WORK_HOME=$run_dir" FLOW_VARIANT=base NUM_CORES=1)
results=$run_dir/results/sky130hd/vouta_logic/base
logs=$run_dir/logs/sky130hd/vouta_logic/base
start=$SECONDS

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Run the stock stages
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! "${orfs[@]}" "$stage" > "$run_dir/make_$stage.log" 2>&1; then
        tail -n 30 "$run_dir/make_$stage.log" >&2
        fail "$stage failed, see $run_dir/make_$stage.log"
    fi
done
echo "flow: stages took $((SECONDS - start)) s"

# Check that synthesis kept every register
# The RTL holds 99 flip-flops: 10 for the comparators, 60 in the counters, 29 of state.
registers=$(grep -cE '^\s*sky130_fd_sc_hd__df[a-z]+_[0-9]+ ' "$results/1_2_yosys.v" || true)
echo "flow: $registers registers after synthesis"
[ "$registers" -eq 99 ] || fail "synthesis kept $registers of 99 registers"

# Time the routed block at both corners
cat > "$run_dir/final_sta.tcl" <<'TCL'
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(SDC)

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
    report_clock_latency -scenes $corner -digits 3
    puts "corner $corner setup [format %.3f [sta::worst_slack -corner $corner -max]]"
    puts "corner $corner hold [format %.3f [sta::worst_slack -corner $corner -min]]"
}
puts "antenna_nets [check_antennas]"
puts "setup [format %.3f [sta::worst_slack -max]]"
puts "hold [format %.3f [sta::worst_slack -min]]"
TCL
echo "flow: timing the routed block"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
RESULTS=$results SDC=$flow_dir/vouta_logic.sdc \
    openroad -no_init -threads 1 -exit "$run_dir/final_sta.tcl" > "$run_dir/final_sta.log" 2>&1 \
    || fail "final timing failed, see $run_dir/final_sta.log"
grep -E '^corner |^ +[0-9.]+ +[0-9.]+ latency$' "$run_dir/final_sta.log" \
    | sed -e 's/^ *\([0-9.]*\) *\([0-9.]*\) latency$/clock latency \1 to \2 ns/' -e 's/^/flow: /'

# Read the figures
number='^-?[0-9]+(\.[0-9]+)?$'
figure() {
    awk -v key="$1" '$1 == key { print $2 }' "$run_dir/final_sta.log" | tail -n 1
}
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
      "$logs/5_2_route.json") || fail "no routing DRC count in $logs/5_2_route.json"
antennas=$(figure antenna_nets)
setup=$(figure setup)
hold=$(figure hold)
for value in "$drc" "$antennas" "$setup" "$hold"; do
    [[ $value =~ $number ]] || fail "a figure could not be read (got '$value'), see $run_dir/final_sta.log"
done
echo "flow: $drc routing DRC violations, $antennas antenna nets, $((SECONDS - start)) s in all"

echo "route_violations = $((drc + antennas))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
