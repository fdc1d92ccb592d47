#!/usr/bin/env bash
# channel_logic through the stock OpenROAD flow, printing its route, timing and clock skew figures

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
work=$root/build/flow
log=$work/flow.log
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -f "$FLOW_HOME/Makefile" ] || fail "no flow at $FLOW_HOME"

# Fresh work folder
# The flow does not track its configuration, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"

# Routing grid
cat > "$work/tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# Flow
# make runs from the work folder, because the final report leaves a file in its
# current folder. Yosys and KLayout keep state under HOME, which is empty in CI,
# so the flow gets a home of its own. A calling make's flags must not reach the
# flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
mkdir -p "$work/home"
cd "$work" || fail "cannot enter $work"
start=$SECONDS
HOME=$work/home make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish > "$log" 2>&1
status=$?
echo "flow took $((SECONDS - start)) s, exit $status" >> "$log"
if [ $status -ne 0 ]; then
  tail -n 15 "$log" >&2
  fail "the flow stopped with exit $status, see $log"
fi

# Figures
python3 "$root/flow/figures.py" "$work"
