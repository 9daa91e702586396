#!/usr/bin/env bash
# Which device the kit's skewed process sections slow, in the models that signoff loads:
#   sweeps/device_skew.sh HEADER
# HEADER is the header.spice that signoff wrote for a run at sf (for instance
# build/sweeps/corner_sf/spec/model/sf/header.spice, after make corners). The script writes one
# operating-point deck a process section (tt, sf, fs), each with that header's include lines and
# its process name put in place of sf, and prints the saturation current of one nfet_01v8 and one
# pfet_01v8 (W = 1 um, L = 0.15 um, |Vgs| = |Vds| = 1.8 V, the header's temperature) and its
# change against tt. Work files go to build/sweeps/device_skew/.
set -euo pipefail
if [ $# -ne 1 ] || [ ! -s "$1" ]; then
  echo "usage: sweeps/device_skew.sh HEADER (a signoff header.spice of a run at sf)" >&2
  exit 2
fi
header=$1
if ! grep -q 'parameters_fet_sf\.spice' "$header" || ! grep -q 'corners/sf\.spice' "$header"; then
  echo "sweeps/device_skew.sh: $header is not the header of a run at sf" >&2
  exit 2
fi
cd "$(git rev-parse --show-toplevel)"
work=build/sweeps/device_skew
mkdir -p "$work"
for c in tt sf fs; do
  sed "s/parameters_fet_sf\.spice/parameters_fet_$c.spice/; s#corners/sf\.spice#corners/$c.spice#; s#corners/sf/#corners/$c/#" \
    "$header" | grep -v '^\*' > "$work/header_$c.spice"
  cat > "$work/idsat_$c.sp" <<DECK
saturation current of one nfet_01v8 and one pfet_01v8 at process $c
.include header_$c.spice
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp dp gp vs vs sky130_fd_pr__pfet_01v8 w=1 l=0.15
vs vs 0 1.8
vdn dn 0 1.8
vgn gn 0 1.8
vdp dp 0 0
vgp gp 0 0
.control
set num_threads=1
op
echo "idn = \$&i(vdn)"
echo "idp = \$&i(vdp)"
.endc
.end
DECK
  (cd "$work" && ngspice -b "idsat_$c.sp" > "idsat_$c.log" 2>&1) || { echo "ngspice failed on $work/idsat_$c.sp" >&2; exit 1; }
done
python3 - "$work" <<'PY'
import re, sys
from pathlib import Path
work = Path(sys.argv[1])
currents = {}
for c in ("tt", "sf", "fs"):
    text = (work / f"idsat_{c}.log").read_text()
    found = {k: abs(float(v)) for k, v in re.findall(r"^(id[np]) = (\S+)\s*$", text, re.M)}
    if set(found) != {"idn", "idp"} or not all(found.values()):
        sys.exit(f"no currents in {work}/idsat_{c}.log")
    currents[c] = found
for c in ("tt", "sf", "fs"):
    n, p = currents[c]["idn"], currents[c]["idp"]
    dn = 100 * (n / currents["tt"]["idn"] - 1)
    dp = 100 * (p / currents["tt"]["idp"] - 1)
    print(f"{c}: nfet {n * 1e6:.1f} uA ({dn:+.1f} % on tt), pfet {p * 1e6:.1f} uA ({dp:+.1f} % on tt)")
PY
