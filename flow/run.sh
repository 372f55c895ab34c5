#!/usr/bin/env bash
# andeye logic through ORFS
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
stages=${FLOW_STAGES:-synth floorplan place cts route finish}

# stamp the run with its sources and tools, so that benches/flow.py knows a whole run of them
key=$(cd "$root" && { for file in $(LC_ALL=C ls logic/*.sv) flow/config.mk flow/constraint.sdc flow/run.sh; do
  echo "$file"; cat "$file"; done; openroad -version; yosys -V; } | sha256sum | cut -d' ' -f1)
rm -f "$work/flow.key"

# write the kit's track and routing notes
cat > "$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF
# Keep most of Metal2 for pin access, so the global route sends more wiring up to Metal3 and 4.
cat > "$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.3
set_global_routing_layer_adjustment Metal4 0.1
set_global_routing_layer_adjustment Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# Re-read the SDC once the tree is built, so that the port delays follow its mean arrival,
# then repair setup and hold at both corners.
cat > "$work/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(ANDEYE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# place fillers before detailed routing
cat > "$work/pre_route.tcl" <<'EOF'
filler_placement $::env(FILL_CELLS)
check_placement
EOF

# Repair the antennas that the detailed route leaves, with the fillers taken out so that the
# diodes find room, then put the fillers back and route again from the routes in place.
cat > "$work/post_route.tcl" <<'EOF'
set antenna_nets [check_antennas]
if {$antenna_nets > 0} {
  puts "andeye: $antenna_nets nets break the antenna rule after detailed routing, repairing"
  remove_fillers
  repair_antennas
  detailed_placement
  filler_placement $::env(FILL_CELLS)
  check_placement
  detailed_route {*}$::all_args
}
EOF

# start a whole run clean, because ORFS does not rebuild on a changed configuration
cd "$work"
if [[ $stages == synth* ]]; then
  rm -rf results reports logs objects times.txt
fi

# run each stage from the work folder, so that nothing is written under FLOW_HOME
flow_start=$(date +%s)
for stage in $stages; do
  start=$(date +%s)
  echo "flow: $stage"
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      FLOW_VARIANT=base NUM_CORES="${NUM_CORES:-2}" "$stage" > "$work/$stage.log" 2>&1; then
    tail -n 30 "$work/$stage.log"
    echo "flow: $stage failed after $(( $(date +%s) - start )) s, see $work/$stage.log"
    exit 1
  fi
  echo "flow: $stage done in $(( $(date +%s) - start )) s" | tee -a "$work/times.txt"
done
echo "flow: done in $(( $(date +%s) - flow_start )) s" | tee -a "$work/times.txt"
echo "$key" > "$work/flow.key"
