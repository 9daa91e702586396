#!/usr/bin/env bash
# Design-time model headers for the block benches (benches/blocks/*): build/hdr/{tt,ss,ff}.spice,
# the kit's combined SKY130 models at the three corners of signoff/tx.limits.toml (process,
# resistors and capacitors, temperature and supply). Sign-off runs never use these files: signoff
# writes its own header for each run. Usage: scripts/dev_headers.sh [OUTDIR]
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"
K="$PDK_ROOT/sky130A/libs.tech/combined"
[ -d "$K/continuous" ] || { echo "dev_headers: $K/continuous not found" >&2; exit 1; }
OUT="${1:-build/hdr}"
mkdir -p "$OUT"
write() {  # name process res cap rescap temp vdd
  local f="$OUT/$1.spice"
  {
    echo "* $1: design-time header written by scripts/dev_headers.sh (not a sign-off header)"
    echo ".param MC_MM_SWITCH=0"
    echo ".param MC_PR_SWITCH=0"
    echo ".param corner_factor=1"
    echo ".param process_mc_factor=1"
    echo ".param mismatch_factor=1"
    for part in "parameters_fet_$2" "parameters_res_$3" "parameters_cap_$4" models_global models_fet \
                models_bjt models_diodes models_resistors models_capacitors; do
      echo ".include $K/continuous/$part.spice"
    done
    echo ".include $K/corners/$2.spice"
    echo ".include $K/corners/$2/specialized_cells.spice"
    echo ".include $K/rescap/$5.spice"
    echo ".include $K/rescap/${5}__lin.spice"
    echo ".option seed=1 reltol=1e-3"
    echo ".temp $6"
    echo ".param vdd=$7"
  } > "$f"
  for inc in $(sed -n 's/^\.include //p' "$f"); do
    [ -f "$inc" ] || { echo "dev_headers: $inc not found" >&2; exit 1; }
  done
  echo "dev_headers: wrote $f"
}
write tt tt nom nom res_typical__cap_typical 27 1.8
write ss ss high high res_high__cap_high 100 1.71
write ff ff low low res_low__cap_low 0 1.89
