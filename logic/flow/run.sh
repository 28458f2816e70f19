#!/usr/bin/env bash
# kp_seq through the stock OpenROAD flow (sky130hd, CORNERS = slow fast), from synthesis through
# detailed routing to the final report, then its figures from the flow's own reports and metrics
# (logic/flow/report.py): setup_slack_ns, hold_slack_ns, violations and their parts.
# Run from anywhere: bash logic/flow/run.sh. The flow works in $SIGNOFF_DIR/orfs, or in a new
# folder under /tmp when SIGNOFF_DIR is unset; nothing is written to $FLOW_HOME or the project.
# Exits non-zero, with no figure, when the flow or a report fails.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/orfs
    rm -rf "$work"
    mkdir -p "$work"
else
    work=$(mktemp -d /tmp/kp_seq_flow.XXXXXX)
fi

# Two cores for OpenROAD; a short TMPDIR, or Yosys's abc can hang.
start=$SECONDS
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed; its log is $work/flow.log" >&2
    exit 1
fi
echo "# flow: $((SECONDS - start)) s in $work"

base=sky130hd/kp_seq/base
python3 "$root/logic/flow/report.py" --logs "$work/logs/$base" --reports "$work/reports/$base" \
    --corners slow fast
