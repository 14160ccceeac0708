#!/usr/bin/env bash
# Trim search through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
cores=${NUM_CORES:-2}

# Check the tools
for tool in make yosys openroad klayout python3; do
	if ! command -v "$tool" >/dev/null; then
		echo "error: $tool is not installed" >&2
		exit 1
	fi
done
if [ ! -f "${FLOW_HOME:-/nonexistent}/Makefile" ]; then
	echo "error: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
	exit 1
fi

# Start from an empty work folder, so that no old report is read
if [ -n "${SIGNOFF_DIR:-}" ]; then
	work=$SIGNOFF_DIR/orfs
else
	work=$root/build/trim_flow
fi
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
	NUM_CORES="$cores")

# Run synthesis to the final report. The flow's own lvs target fails on sky130hd
# as installed, so it is not called.
echo "running the stock flow in $work on $cores cores"
started=$(date +%s)
if ! (cd "$work" && "${orfs[@]}" finish) >"$work/flow.log" 2>&1; then
	tail -n 40 "$work/flow.log" >&2
	echo "error: the flow failed (log in $work/flow.log)" >&2
	exit 1
fi
echo "flow finished in $(($(date +%s) - started)) s"

# Time the routed database one corner at a time
results=$work/results/sky130hd/nuklo_trim_sar/base
for corner in slow fast; do
	variable=${corner^^}_LIB_FILES
	liberty=$(cd "$work" && "${orfs[@]}" --no-print-directory -s "print-$variable")
	liberty=${liberty#"$variable: "}
	if [ -z "$liberty" ]; then
		echo "error: the flow configuration gives no $variable" >&2
		exit 1
	fi

	echo "timing the $corner corner with $liberty"
	log=$work/timing_$corner.log
	if ! NUKLO_CORNER=$corner NUKLO_LIBERTY=$liberty NUKLO_RESULTS=$results \
		NUKLO_SDC=$root/flow/constraint.sdc \
		openroad -no_init -no_splash -exit -threads 1 "$root/flow/time_corner.tcl" >"$log" 2>&1; then
		cat "$log" >&2
		echo "error: timing failed at the $corner corner" >&2
		exit 1
	fi
done

# Read the figures from the reports
python3 -m nuklo.flow_reports "$work"
