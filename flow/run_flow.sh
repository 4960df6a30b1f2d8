#!/usr/bin/env bash
# Stock ORFS flow of sram_sequencer on sky130hd, then the figures of the flow bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:-${SIGNOFF_DIR:-}}"
if [ -z "$work" ]; then
    echo "usage: flow/run_flow.sh WORK_DIR (or with SIGNOFF_DIR set)" >&2
    exit 2
fi
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# flow
# make runs in the work folder, so that every tool writes there and nothing lands in $FLOW_HOME.
# The log stays out of stdout, where a line of the form "name = number" would count as a figure.
if ! make -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    echo "the flow failed, see $work/flow.log" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
fi
results="$work/results/sky130hd/sram_sequencer/base"
status=0

# netlist with supplies, for the standby bench
RESULTS="$results" NETLIST="$work/sram_sequencer_pg.v" \
    openroad -no_init -exit "$root/flow/write_netlist.tcl" > "$work/netlist.log" 2>&1 \
    || { echo "writing the netlist failed, see $work/netlist.log" >&2; status=1; }

# timing, one Liberty corner an OpenROAD run
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow:ss_n40C_1v28 fast:ff_n40C_1v56; do
    name="${corner%%:*}"
    LIBERTY="$liberty/sky130_fd_sc_hd__${corner#*:}.lib" RESULTS="$results" \
        openroad -no_init -exit "$root/flow/report.tcl" > "$work/timing_$name.rpt" 2>&1 \
        || { echo "the $name timing run failed, see $work/timing_$name.rpt" >&2; status=1; }
done

# figures
cd "$root"
python3 -m measure.flow "$work" || status=1
exit "$status"
