#!/bin/sh
# Sequencer through the stock OpenROAD flow, then its figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
base=$work/logs/sky130hd/zapcap_sequencer/base

# The flow's make must see none of the project's make flags or variables. Yosys keeps its
# history and OpenROAD's image writer its runtime folder under the XDG folders, which are
# moved into the work folder so that nothing is written outside build/.
unset MAKEFLAGS MFLAGS MAKELEVEL
export XDG_STATE_HOME="$work/state" XDG_RUNTIME_DIR="$work/runtime"
orfs() {
	make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

rm -rf "$work"
mkdir -p "$work"
mkdir -m 700 "$XDG_RUNTIME_DIR"

if ! orfs > "$work/flow.log" 2>&1; then
	tail -20 "$work/flow.log" >&2
	echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
	exit 1
fi

if ! orfs run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures > "$work/figures.out" 2>&1; then
	tail -20 "$work/figures.out" >&2
	echo "flow: the timing and power report failed" >&2
	exit 1
fi

exec python3 "$root/scripts/flow_figures.py" "$base/figures.log" "$base/5_2_route.json"
