#!/bin/sh
# Trim controller through the stock flow, then slack and violations of the routed block
set -eu
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?sar_flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?sar_flow: PDK_ROOT is not set}"

work=$root/build/sar_flow
results=$work/results/sky130hd/trim_sar/base
reports=$work/reports/sky130hd/trim_sar/base
logs=$work/logs/sky130hd/trim_sar/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "sar_flow: $*" >&2
    exit 1
}

# Make can't see a changed configuration, so every run starts clean.
rm -rf "$work"
mkdir -p "$work"

# flow
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" finish >"$work/flow.log" 2>&1 ||
    { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see build/sar_flow/flow.log"; }

# The stock DRC deck asks for four threads; its run-time copy uses one.
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" >"$work/drc.lydrc"
grep -q '^threads(1)$' "$work/drc.lydrc" || fail "the DRC deck sets no thread count that this script knows"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" KLAYOUT_DRC_FILE="$work/drc.lydrc" drc \
    >"$work/drc.log" 2>&1 ||
    { tail -n 30 "$work/drc.log" >&2; fail "the DRC run failed, see build/sar_flow/drc.log"; }

cat >"$work/report.tcl" <<'EOF'
set results $::env(RESULTS)
if { $::env(CORNER) ne "layout" } {
  read_liberty $::env(LIB)
}
read_db $results/6_final.odb

if { $::env(CORNER) eq "layout" } {
  # The block keeps the router's markers of earlier iterations; count only this check's.
  drt::check_drc -output_file $::env(WORK)/final_drc.rpt -marker_name final_check
  set category [[ord::get_db_block] findMarkerCategory final_check]
  if { $category eq "NULL" } {
    error "check_drc left no markers"
  }
  puts "drc_markers [$category getMarkerCount]"
  puts "antennas [check_antennas -report_file $::env(WORK)/final_antennas.rpt]"
  puts "placement [catch { check_placement -verbose }]"
  puts "routed [design_is_routed -verbose]"
} else {
  read_sdc $results/6_final.sdc
  read_spef $results/6_final.spef

  # An unclocked register or an unconstrained port would leave a slack that means nothing.
  if { ![check_setup -verbose] } {
    error "check_setup found gaps in the constraints"
  }
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "setup [worst_slack -max]"
  puts "hold [worst_slack -min]"
  puts "electrical [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count] }]"
}
EOF

# One corner loaded at a time, then the layout checks
for corner in slow fast layout; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v28.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
        layout) lib= ;;
    esac
    CORNER=$corner LIB=$lib RESULTS=$results WORK=$work \
        openroad -no_init -exit -threads 1 "$work/report.tcl" >"$work/report_$corner.log" 2>&1 ||
        { tail -n 20 "$work/report_$corner.log" >&2; fail "the $corner report failed"; }
done

# figure KEY FILE: the last value printed under KEY, which must be a number
figure() {
    value=$(awk -v key="$1" '$1 == key && NF == 2 { value = $2 } END { print value }' "$2")
    echo "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' ||
        fail "no number for $1 in $(basename "$2")"
    echo "$value"
}

setup_slow=$(figure setup "$work/report_slow.log")
setup_fast=$(figure setup "$work/report_fast.log")
hold_slow=$(figure hold "$work/report_slow.log")
hold_fast=$(figure hold "$work/report_fast.log")
electrical_slow=$(figure electrical "$work/report_slow.log")
electrical_fast=$(figure electrical "$work/report_fast.log")
drc_final=$(figure drc_markers "$work/report_layout.log")
antennas=$(figure antennas "$work/report_layout.log")
placement=$(figure placement "$work/report_layout.log")
routed=$(figure routed "$work/report_layout.log")

# The router's count is from before fill, so the checker runs again on the final block.
drc_router=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc_router" ] || fail "no violation count in the router's log"
grep -q '</report-database>' "$reports/6_drc.lyrdb" || fail "KLayout wrote no whole DRC report"
drc_klayout=$(grep -o '<item>' "$reports/6_drc.lyrdb" | wc -l)

for slack in "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast"; do
    awk -v slack="$slack" 'BEGIN { exit !(slack > -1e20 && slack < 1e20) }' ||
        fail "a slack of $slack means that no path was timed"
done

awk -v setup_slow="$setup_slow" -v setup_fast="$setup_fast" \
    -v hold_slow="$hold_slow" -v hold_fast="$hold_fast" \
    -v drc_router="$drc_router" -v drc_final="$drc_final" -v drc_klayout="$drc_klayout" \
    -v antennas="$antennas" -v placement="$placement" -v routed="$routed" \
    -v electrical="$((electrical_slow + electrical_fast))" 'BEGIN {
    drc = drc_router > drc_final ? drc_router : drc_final
    printf "setup_slack_ns = %.4f\n", setup_slow < setup_fast ? setup_slow : setup_fast
    printf "hold_slack_ns = %.4f\n", hold_slow < hold_fast ? hold_slow : hold_fast
    printf "violations = %d\n", drc + drc_klayout + antennas + placement + (1 - routed) + electrical
}'
