#!/bin/sh
# Link logic through the ORFS flow
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}
mkdir -p "$work"
rm -f "$work/sources.sha256"

# Run the stock flow with the results outside the repository
echo "flow: ORFS in $FLOW_HOME, results in $work, $cores cores"
start=$(date +%s)
PROJECT_ROOT=$root /usr/bin/time -f "flow: %e s wall, %U s user, %S s system" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" "$@"
echo "flow: done in $(( $(date +%s) - start )) s"

# Record the sources that the routed result was made from
cd "$root"
sha256sum $(cat logic/files.f) flow/config.mk flow/bond_logic.sdc flow/tracks.tcl flow/fastroute.tcl \
  flow/post_cts.tcl > "$work/sources.sha256"
