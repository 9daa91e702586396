#!/usr/bin/env python3
"""DC de-emphasis levels of the two tx_sst_half into 100 ohm, and the drops inside one leg.

Design deck (schematic, ngspice operating points, one corner per call); not the de-emphasis
bench of the specification's rows, which measures a transient. Two halves wired as in the lane
(p half: m = main, p = NOT post stream; n half: m = NOT main, p = post stream), 100 ohm between
the pads, static inputs from DC sources at the rails (operating points only), codes pu / pd.
For each post setting k = 0..15 (k legs on the post tap):
  v_first  = the differential level when the bit differs from the one before: every leg drives
             the same way (main = 1, post stream = 0);
  v_steady = the level in a run of equal bits: 32 - k main legs against k post legs
             (main = 1, post stream = 1);
  de-emphasis = 20 log10(v_first / v_steady), nominal -20 log10(1 - 2k/32).
It also prints, at setting 8 in both states, how the drop of one main leg and one post leg of the
p half, and one main leg of the n half, splits between its trim network (vdd-sp or sn-vss), data
transistor (sp-o or o-sn) and res_high_po (o-pad); and, for the p half's main and post legs in a
run of equal bits, how much more resistive the conducting side is than the same side without the
fight (the first bit: p-half leg for the pull-up, n-half leg for the pull-down), as the ratio of
the leg's drop to its resistor's drop.

Usage: python3 deemph_dc.py CORNER [--pu CODE] [--pd CODE] [--half FILE] [--run DIR]
  --pu, --pd: six-bit codes 0..63 (txlane/codes.py); a code outside 0..63 exits 2 with an error.
    By default the sign-off run's five-bit codes (tt 10/8, ss 25/25, ff 3/2), doubled (old code
    k is about new code 2k): tt 20/16, ss 50/50, ff 6/4.
  --half: the tx_sst_half file to use (default circuits/tx_sst_half.spice), for trials.
Prints `name = value` lines; exit status 0 when the run and the table are complete, 1 when the
simulation fails or prints fewer rows than asked.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from txlane import codes as trim_codes  # noqa: E402

VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
# The sign-off run's five-bit codes (tt 10/8, ss 25/25, ff 3/2), doubled onto the six-bit codes.
CODES = {"tt": (20, 16), "ss": (50, 50), "ff": (6, 4)}
NK = 16


def deck(corner, half, pu, pd):
    L = [f"* DC de-emphasis levels (deemph_dc.py), corner {corner}",
         f".include {ROOT / 'build' / 'hdr' / (corner + '.spice')}", f".include {half}",
         "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
         "vmp mp 0 {vdd}", "vpp pp 0 0", "vmn mn 0 0", "vpn pn 0 {vdd}"]
    codes = " ".join("hi" if b else "lo" for b in trim_codes.bits(pu, "pu code") + trim_codes.bits(pd, "pd code"))
    for i in range(32):
        L.append(f"vpost{i} post{i} 0 0")
    posts = " ".join(f"post{i}" for i in range(32))
    L += [f"xhp mp pp {codes} {posts} hi txp vdd 0 tx_sst_half",
          f"xhn mn pn {codes} {posts} hi txn vdd 0 tx_sst_half",
          "rdiff txp txn 100", ".option num_threads=1", ".control", "set num_threads=1",
          "let vd = 0", "op", "let vd = v(vdd)"]
    # main = 1: p half m = 1, n half m = 0; post stream s: p half p = NOT s, n half p = s
    for k in range(NK):
        for i in range(32):
            L.append(f"alter vpost{i} dc = {'$&vd' if i < k else '0'}")
        # first bit: post stream = 0 -> p half p = 1, n half p = 0
        L += ["alter vpp dc = $&vd", "alter vpn dc = 0", "op", "let vf = v(txp) - v(txn)",
              f"echo ROW first {k} $&vf"]
        if k == 8:
            L += leg_probe("first")
        L += ["alter vpp dc = 0", "alter vpn dc = $&vd", "op", "let vs = v(txp) - v(txn)",
              f"echo ROW steady {k} $&vs"]
        if k == 8:
            L += leg_probe("steady")
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def leg_probe(state):
    """Node voltages of leg 31 (a main leg) and leg 0 (a post leg at k = 8) of the p half, and of
    leg 31 of the n half (a main leg, driving low)."""
    out = []
    for half, leg in (("xhp", 31), ("xhp", 0), ("xhn", 31)):
        for node in ("sp", "sn", "o"):
            out += [f"let x = v({half}.xleg{leg}.{node})", f"echo NODE {state} {half}{leg} {node} $&x"]
    out += ["let x = v(txp)", f"echo NODE {state} pad txp $&x", "let x = v(txn)", f"echo NODE {state} pad txn $&x",
            "let x = v(vdd)", f"echo NODE {state} pad vdd $&x"]
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(VDD))
    ap.add_argument("--pu", type=int)
    ap.add_argument("--pd", type=int)
    ap.add_argument("--half", default=str(ROOT / "circuits" / "tx_sst_half.spice"))
    ap.add_argument("--run", default=None)
    a = ap.parse_args()
    pu = CODES[a.corner][0] if a.pu is None else a.pu
    pd = CODES[a.corner][1] if a.pd is None else a.pd
    try:
        trim_codes.check(pu, "--pu code")
        trim_codes.check(pd, "--pd code")
    except trim_codes.CodeError as error:
        ap.error(str(error))
    run = Path(a.run or tempfile.mkdtemp(prefix="deemph_dc_"))
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    path = run / f"deemph_dc_{a.corner}.sp"
    path.write_text(deck(a.corner, Path(a.half).resolve(), pu, pd))
    r = subprocess.run(["ngspice", "-b", path.name], cwd=run, capture_output=True, text=True)
    (run / f"deemph_dc_{a.corner}.log").write_text(r.stdout + r.stderr)
    rows = {}
    nodes = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^ROW (first|steady) (\d+) (\S+)$", line.strip())
        if m:
            rows[(m.group(1), int(m.group(2)))] = float(m.group(3))
        m = re.match(r"^NODE (first|steady) (\S+) (\S+) (\S+)$", line.strip())
        if m:
            nodes[(m.group(1), m.group(2), m.group(3))] = float(m.group(4))
    if r.returncode != 0 or "Error" in r.stdout + r.stderr or len(rows) != 2 * NK or len(nodes) != 2 * 12:
        print(f"deemph_dc: simulation failed or incomplete ({len(rows)} rows), see {run}", file=sys.stderr)
        return 1
    print(f"corner = {a.corner}")
    print(f"codes_pu_pd = {pu} {pd}")
    db = []
    for k in range(NK):
        vf, vs = rows[("first", k)], rows[("steady", k)]
        d = 20 * math.log10(vf / vs)
        nom = -20 * math.log10(1 - 2 * k / 32)
        db.append(d)
        print(f"setting_{k} = v_first {vf * 1e3:.2f} mV, v_steady {vs * 1e3:.2f} mV, {d:.3f} dB (nominal {nom:.3f})")
    top = next((k for k in range(NK) if db[k] >= 6.0), None)
    steps = [db[k + 1] - db[k] for k in range(NK - 1)]
    last = top if top is not None else NK - 1
    print(f"first_setting_at_or_above_6db = {top}")
    print(f"largest_step_0_to_that_setting_db = {max(steps[:last]):.3f} (from setting {int(max(range(last), key=lambda k: steps[k]))})")
    print("steps_db = " + " ".join(f"{s:.3f}" for s in steps))
    vdd = nodes[("first", "pad", "vdd")]
    # r = drop / V(res): the leg's resistance in units of its res_high_po (the same resistor in
    # every leg), so the ratios below compare one side of a leg with and without the fight
    r = {}
    for state in ("first", "steady"):
        for key, name in (("xhp31", "p_main_leg"), ("xhp0", "p_post_leg"), ("xhn31", "n_main_leg")):
            pad = nodes[(state, "pad", "txp" if key.startswith("xhp") else "txn")]
            sp, sn, o = (nodes[(state, key, n)] for n in ("sp", "sn", "o"))
            drives_high = o > pad
            if drives_high:
                parts = {"trim": vdd - sp, "data": sp - o, "res": o - pad}
            else:
                parts = {"trim": sn, "data": o - sn, "res": pad - o}
            total = sum(parts.values())
            r[(state, name)] = (drives_high, total / parts["res"])
            print(f"{state}_{name} = drives {'high' if drives_high else 'low'}, drop {total * 1e3:.1f} mV: " +
                  ", ".join(f"{n} {v * 1e3:.1f} mV ({100 * v / total:.1f} %)" for n, v in parts.items()) +
                  f"; leg / resistor {total / parts['res']:.4f}")
    # without the fight (first bit): the pull-up side in a p-half leg, the pull-down side in an n-half leg
    ref = {True: r[("first", "p_main_leg")][1], False: r[("first", "n_main_leg")][1]}
    for name in ("p_main_leg", "p_post_leg"):
        hi, val = r[("steady", name)]
        print(f"setting8_{name}_resistance_vs_no_fight = {100 * (val / ref[hi] - 1):+.2f} % "
              f"({'pull-up' if hi else 'pull-down'} side)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
