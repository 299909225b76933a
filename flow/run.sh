#!/usr/bin/env bash
# Hardens adc_ctrl through the stock OpenROAD flow and prints its figures from the final reports.
set -euo pipefail

: "${FLOW_HOME:?give FLOW_HOME, the stock OpenROAD flow}"
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n ${SIGNOFF_DIR:-} ]]; then default=$SIGNOFF_DIR/flow; else default=$root/build/flow; fi
out=$(mkdir -p "${1:-$default}" && cd "${1:-$default}" && pwd)
scripts=$out/scripts
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
mkdir -p "$scripts"

# TRACKS AND LAYER ADJUSTMENT
cat > "$scripts/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$scripts/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# FINAL TIMING
# Each corner is reported on its own from the routed layout and the flow's extraction.
cat > "$scripts/final_timing.tcl" <<'TCL'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
set report $::env(REPORTS_DIR)/7_final_timing.rpt
proc note { report text } {
  set channel [open $report a]
  puts $channel $text
  close $channel
}
close [open $report w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  note $report "corner $corner"
  foreach min_max {max min} {
    note $report "worst slack $min_max [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]"
  }
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $report
}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
note $report "max slew violation count [sta::max_slew_violation_count]"
note $report "max capacitance violation count [sta::max_capacitance_violation_count]"
note $report "max fanout violation count [sta::max_fanout_violation_count]"
note $report "antenna violation count [check_antennas]"
TCL

# FLOW
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out"
      FLOW_VARIANT=base FLOW_SCRIPTS="$scripts" NUM_CORES=2)
log=$out/flow.log
if ! "${flow[@]}" finish > "$log" 2>&1 ||
   ! "${flow[@]}" run RUN_SCRIPT="$scripts/final_timing.tcl" RUN_LOG_NAME_STEM=7_final_timing >> "$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "flow: the stock flow failed, see $log" >&2
  exit 1
fi
echo "flow: user and system CPU time of this shell, then of the tools" >&2
times >&2

cd "$root"
PYTHONDONTWRITEBYTECODE=1 python3 -m addicyc.flow "$out/reports/ihp-sg13g2/adc_ctrl/base"
