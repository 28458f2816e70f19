#!/usr/bin/env bash
# The design review's recorded whole-circuit runs (B2: supply ramp; B4: wake-up at no load, 5 and
# 20 uA; C5: REF rising after PD falls, REF and CLK live on an unpowered macro), run outside CI;
# each bench's printed output goes to build/review/NAME.txt.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/review
run() {  # name, then the arguments of signoff sim
  # signoff sim exits 1 for a missed row as for a broken run; only a broken run (a run that
  # failed, stopped or printed no figure) fails here: a missed row is part of the record
  local name=$1 rc=0; shift
  signoff sim runs/review.toml "$@" > "build/review/$name.txt" 2>&1 || rc=$?
  if [ "$rc" -gt 1 ] || grep -Eq "runs failed: |; see |no line 'name = number' was printed|had not finished" "build/review/$name.txt"; then
    echo "$name: failed to run (exit $rc), see build/review/$name.txt"; return 1
  fi
  echo "$name: ran (exit $rc)"
}
run ramp_pd ramp_pd --corner tt,slow_cold,fast_hot &
run ramp_nopd ramp_nopd --corner tt &
run light_load top --corner tt,slow_cold --at iload=0,5e-6,20e-6 &
run ref_late ref_late --corner tt,slow_cold &
run unpowered unpowered --corner tt,fast_hot --at pd_level=0,1 &
fail=0
for job in $(jobs -p); do wait "$job" || fail=1; done
echo "results in build/review/"
exit $fail
