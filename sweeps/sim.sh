#!/usr/bin/env bash
# One recorded sweep run: sweeps/sim.sh RUN ARGS...
# runs `signoff sim ARGS --out build/sweeps/RUN` from the project's root, copies what it prints to
# build/sweeps/RUN.log, and writes build/sweeps/RUN.run.json: the command, the commit checked out,
# the tracked files that differed from it and the untracked ones (git status, when the run
# started), the start and end (UTC) and signoff sim's exit status.
# signoff sim exits non-zero while a row of its bench is unmet or a run failed; this script
# records that status and exits 0 once the record is written (scripts/sweep_table.py judges the
# run), and non-zero when it could not run or record.
set -euo pipefail
if [ $# -lt 2 ]; then
  echo "usage: sweeps/sim.sh RUN SIGNOFF_SIM_ARGS..." >&2
  exit 2
fi
run=$1; shift
case $run in
  ""|*/*|.*) echo "sweeps/sim.sh: bad run name '$run'" >&2; exit 2;;
esac
root=$(git rev-parse --show-toplevel)
cd "$root"
out=build/sweeps/$run
mkdir -p build/sweeps
rm -f "build/sweeps/$run.log" "build/sweeps/$run.run.json"
commit=$(git rev-parse HEAD)
changed=$(git status --porcelain --untracked-files=no | cut -c4- | paste -sd, -)
untracked=$(git ls-files --others --exclude-standard | paste -sd, -)
start=$(date -u +%Y-%m-%dT%H:%M:%SZ)
t0=$(date -u +%s)
set +e
signoff sim "$@" --out "$out" 2>&1 | tee "build/sweeps/$run.log"
status=${PIPESTATUS[0]}
set -e
t1=$(date -u +%s)
end=$(date -u +%Y-%m-%dT%H:%M:%SZ)
RUN="$run" OUT="$out" COMMIT="$commit" CHANGED="$changed" UNTRACKED="$untracked" START="$start" END="$end" \
WALL=$((t1 - t0)) STATUS="$status" ARGS="$*" python3 - <<'PY' > "build/sweeps/$run.run.json"
import json, os
print(json.dumps({
    "run": os.environ["RUN"],
    "command": "signoff sim " + os.environ["ARGS"] + " --out " + os.environ["OUT"],
    "out": os.environ["OUT"],
    "commit": os.environ["COMMIT"],
    "changed": [p for p in os.environ["CHANGED"].split(",") if p],
    "untracked": [p for p in os.environ["UNTRACKED"].split(",") if p],
    "start_utc": os.environ["START"],
    "end_utc": os.environ["END"],
    "wall_s": int(os.environ["WALL"]),
    "exit_status": int(os.environ["STATUS"]),
}, indent=1))
PY
echo "sweeps/sim.sh: $run recorded (signoff sim exit $status, $((t1 - t0)) s wall)"
