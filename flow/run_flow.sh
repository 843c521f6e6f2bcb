#!/usr/bin/env bash
# run_flow.sh: ars_cal through the stock ORFS flow on ihp-sg13g2, then its violation and slack figures
# usage: bash flow/run_flow.sh [OUT]     (OUT default build/flow; ORFS writes only under it)
# prints violations, setup_slack_ns, hold_slack_ns, cells, area_um2 as "name = number" lines
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow}
mkdir -p "$out" && out=$(cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
py=${PYTHON_EXE:-python3}
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
res=$out/results/ihp-sg13g2/ars_cal/base

# a whole run every time: no stage is taken from an earlier one
for d in results logs reports objects; do rm -rf "$out/$d/ihp-sg13g2/ars_cal"; done
rm -f "$out"/sta_*.rpt

# the platform's Metal1-5 tracks miss the cells' grid (0.48 um sites, 0.42 um rows), which slows
# pin access and routing: tracks on that grid and a layer adjustment of 0.3, named in config.mk
{
    for m in Metal1 Metal2 Metal3 Metal4 Metal5; do
        echo "make_tracks $m -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    done
    echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
    echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} >"$out/ars_tracks.tcl"
{
    echo 'set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3'
    echo 'set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)'
} >"$out/ars_fastroute.tcl"

# one thread; make starts in OUT so that nothing is written beside the flow
if ! make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" NUM_CORES=1 finish >"$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log"
    echo "flow of ars_cal failed: $out/flow.log" >&2
    exit 1
fi

# each library loaded alone on the routed netlist and its extracted parasitics, the SDC as committed
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    cat >"$out/sta_$corner.tcl" <<EOF
set sta_recovery_removal_checks_enabled 1
read_liberty $liberty
read_verilog $res/6_final.v
link_design ars_cal
read_spef $res/6_final.spef
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated
# output pins on no net (the clock tree's dummy loads) have nothing to annotate
foreach pin [get_pins -hierarchical *] {
    if {[get_property \$pin direction] == "output"
        && [get_nets -quiet -of_objects \$pin] in {"" NULL}} {
        puts "unconnected_output [get_full_name \$pin]"
    }
}
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
EOF
    sta -no_init -no_splash -exit "$out/sta_$corner.tcl" >"$out/sta_$corner.rpt" 2>&1 \
        || { tail -n 20 "$out/sta_$corner.rpt"; echo "sta at $corner failed" >&2; exit 1; }
done

rep=$out/reports/ihp-sg13g2/ars_cal/base
log=$out/logs/ihp-sg13g2/ars_cal/base
exec "$py" "$root/flow/flow_figures.py" "$rep/5_route_drc.rpt" "$log/5_2_route.log" \
    "$rep/drt_antennas.log" "$log/6_report.log" slow="$out/sta_slow.rpt" fast="$out/sta_fast.rpt"
