#!/usr/bin/env bash
# kragen-pump crossings: each block's bench once at the six crossing corners of
# runs/crossings.toml, then the whole circuit (bench `top`) at ff_lv_hot and ss_lv_cold_lorc.
# Outside CI (make crossings); the record is doc/crossings.md.
#
#   bash runs/crossings.sh            every bench
#   bash runs/crossings.sh BENCH ...  only these (top included if named)
#
# Every block bench's figure is schematic (--schematic: the schematics even of a drawn block);
# `top` runs with the drawn core extracted. One `signoff sim`
# per bench with all its corners, on one core each (offset, 60 runs, and top on two), at most
# CORES cores at once (default 4: the machine's cores are shared). Each bench's printed output
# goes to build/crossings/BENCH.txt. A row missed is part of the record, not a failure here; the
# script exits non-zero only when a run fails to run (an ngspice error, a failed measure, a
# missing figure, or a configuration or bench that signoff cannot read).
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."
SIGNOFF=${SIGNOFF:-signoff}
CONFIG=runs/crossings.toml
OUT=build/crossings
CORES=${CORES:-4}
CORNERS=ff_lv_hot,ss_lv_hot,ss_lv_cold_lorc,ff_hv_hot_hirc,ff_hv_cold,tt_hv_cold
TOP_CORNERS=ff_lv_hot,ss_lv_cold_lorc
BLOCKS=(offset pd pump_rout pump_reverse ea_ac net_ac ss_tran pass_pd)

mkdir -p "$OUT"
"$SIGNOFF" validate "$CONFIG" >/dev/null

if [ $# -gt 0 ]; then
    wanted=("$@")
else
    wanted=("${BLOCKS[@]}" top)
fi

# run BENCH CORES ARGS...: one signoff sim; its output in $OUT/BENCH.txt, its state in $OUT/BENCH.rc
# (0: ran, rows met or not; 1: failed to run)
run() {
    local bench=$1 cores=$2 rc=0
    shift 2
    # top names the drawn core's inner nets as in its extracted netlist: it runs extracted
    local view=(--schematic)
    [ "$bench" = top ] && view=()
    local cmd=("$SIGNOFF" sim "$CONFIG" "$bench" -j "$cores" "${view[@]}" "$@")
    {
        echo "# $(date -u '+%Y-%m-%d %H:%M UTC'): ${cmd[*]}"
        "${cmd[@]}" 2>&1 || rc=$?
        echo "# exit $rc"
    } >"$OUT/$bench.txt"
    # exit 1 means a row missed or a run broken; only the second is a failure to run. A broken run
    # stands on its bench's line as "N of M runs failed: ...", "...; see LOG" or no figure at all.
    if [ "$rc" -gt 1 ] || grep -Eq "^$bench [^:]*: (.* runs failed: |.*; see |no line 'name = number' was printed)" "$OUT/$bench.txt"; then
        echo 1 >"$OUT/$bench.rc"
        echo "crossings: $bench failed to run (exit $rc): see $OUT/$bench.txt" >&2
        return 1
    fi
    echo 0 >"$OUT/$bench.rc"
    echo "crossings: $bench ran (exit $rc)"
}

failed=0
running=0
used=0
declare -A cost=()

# start BENCH CORES ARGS...: waits until CORES cores are free, then runs the bench in the background
start() {
    local bench=$1 need=$2
    while [ $((used + need)) -gt "$CORES" ]; do
        wait_one
    done
    run "$@" &
    cost[$!]=$need
    used=$((used + need))
    running=$((running + 1))
}

wait_one() {
    local pid
    if wait -n -p pid; then :; else failed=1; fi
    used=$((used - ${cost[$pid]}))
    unset "cost[$pid]"
    running=$((running - 1))
}

for bench in "${wanted[@]}"; do
    case $bench in
    offset) start offset 2 --corner "$CORNERS" --samples 10 ;;
    top) ;;
    *) start "$bench" 1 --corner "$CORNERS" ;;
    esac
done

# the whole circuit last, once the block benches have their cores
for bench in "${wanted[@]}"; do
    [ "$bench" = top ] && start top 2 --corner "$TOP_CORNERS"
done

while [ "$running" -gt 0 ]; do
    wait_one
done

echo
echo "Printed output of each bench: $OUT/BENCH.txt"
for bench in "${wanted[@]}"; do
    state=$(cat "$OUT/$bench.rc" 2>/dev/null || echo 1)
    if [ "$state" = 0 ]; then
        echo "  $bench: $OUT/$bench.txt; tables in build/signoff/crossings.sim.$bench/spec/ (table.md, values.csv)"
    else
        echo "  $bench: FAILED TO RUN, see $OUT/$bench.txt"
    fi
done
echo "The record: doc/crossings.md"
exit "$failed"
