#!/bin/sh
# Sequencer through the stock OpenROAD flow, then its figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
base=$work/logs/sky130hd/zapcap_sequencer/base
lib_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
powerdown_corners="tt_025C_1v80 tt_100C_1v80 ss_100C_1v60 ff_100C_1v95"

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
	echo "flow: the timing report failed" >&2
	exit 1
fi

# Power-down leakage, one Liberty for each OpenROAD session
# With several corners defined in one session, OpenSTA's leakage changed with the order in
# which they were defined.
powerdown_logs=
for corner in $powerdown_corners; do
	stem=powerdown_$corner
	if ! POWERDOWN_LIB_FILE="$lib_dir/sky130_fd_sc_hd__$corner.lib" \
		orfs run RUN_SCRIPT="$root/flow/powerdown.tcl" RUN_LOG_NAME_STEM=$stem > "$work/$stem.out" 2>&1; then
		tail -20 "$work/$stem.out" >&2
		echo "flow: the power-down report at $corner failed" >&2
		exit 1
	fi
	powerdown_logs="$powerdown_logs $base/$stem.log"
done

exec python3 "$root/scripts/flow_figures.py" "$base/figures.log" "$base/5_2_route.json" \
	"$root/netlist/zapcap_analog.spice" $powerdown_logs
