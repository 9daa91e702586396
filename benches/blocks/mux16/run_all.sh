#!/bin/bash
# Block benches of tx_div4 + tx_mux16to4, one ngspice at a time.
#  1. the full bench (10 PRBS7 words) at tt, ss and ff, tx_div4 state 10 (ld rises on the first ck edge);
#  2. the ld phase check for the other three power-up states at each corner (--short).
# Results go to the run folder $1 (outside the repository; required). Exit non-zero on any failure.
set -u
HERE="$(cd "$(dirname "$0")" && pwd)"
RUN="${1:?usage: run_all.sh RUN_FOLDER (a folder outside the repository)}"
rc=0
for c in tt ss ff; do
  echo "== $c full"
  python3 "$HERE/mux16_bench.py" "$c" --run "$RUN/$c" || rc=1
done
for c in tt ss ff; do
  for s in 00 01 11; do
    echo "== $c state $s (ld phase)"
    python3 "$HERE/mux16_bench.py" "$c" --short --state "$s" --run "$RUN/${c}_s${s}_short" || rc=1
  done
done
exit $rc
