#!/usr/bin/env python3
"""Clock pin loads of the lane's clock nets (schematic, ngspice, one corner per call).

What it builds (deck in --workdir, a new temporary folder by default): PULSE sources (50 ps
edges, 750 MHz, the four phases k UI apart) drive, each through its own source so that each
charge is measured alone:
  * one tx_mux4to1 on all four phases, a0..a3 toggling every second cycle (each changing in the
    middle of the window two windows before its own), y into a kit-device inverter (n 1 / p 2 um,
    the tx_predrv input);
  * with --mux4-y-only, a second tx_mux4to1 on its own sources: a trial copy written into the
    work folder, with every device of the yb path (its input inverters XD* and its yb gates Xb*)
    taken out and one inverter (n 0.42 / p 1 um) from y to yb put in, as the change agreed for
    that block makes it (a trial for the loads only, not the block);
  * tx_mux16to4 on ck / ckb (d0..d15 static, ld / ldb from tx_div4) and tx_div4 on ck / ckb
    (power-up state by the .ic lines of its file);
  * one tx_clkdummy.
What it prints: for each pin, the charge drawn from its source over each rising edge (a 300 ps
window from 20 ps before the edge), divided by vdd, averaged over 8 edges after 4 clock cycles of
settling, in fF, with its smallest and largest value; the same for each mux's data input a0
(tx_mux4to1_a0_ff: the load that tx_mux16to4's m0 output drives besides its route).

Usage: clock_pin_loads.py CORNER [--mux4-y-only] [--workdir DIR] [--header FILE]
Exit status: 0 when every measure was found, 1 when the simulation fails or a measure is missing.
"""
import argparse
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from benches.blocks.gridtimes import ps  # noqa: E402  (source times on the one grid, in full)
VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
UI = 1000.0 / 3          # ps
T = 4 * UI
TD0 = 500.0              # first rising edge of phase 0, ps
CYCLES = range(4, 12)


def trial_mux(path):
    """The y-path-only trial copy of tx_mux4to1 (module docstring), as tx_mux4to1_trial."""
    out = ["* TRIAL copy for clock_pin_loads.py (not the block): tx_mux4to1 with its yb path taken "
           "out and one inverter from y to yb"]
    for line in (ROOT / "circuits" / "tx_mux4to1.spice").read_text().splitlines():
        if line.startswith(("XD", "Xb")):
            continue
        if line.startswith(".ends"):
            out += ["XYBn yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                    "XYBp yb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"]
        out.append(line)
    text = "\n".join(out).replace("tx_mux4to1", "tx_mux4to1_trial") + "\n"
    Path(path).write_text(text)


def pulse(name, node, k, inverted=False):
    lo, hi = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    return f"V{name} {node} 0 PULSE({lo} {hi} {ps(TD0 + k * UI)} {ps(50)} {ps(50)} {ps(T / 2 - 50)} {ps(T)})"


def make_deck(header, trial):
    L = ["* clock pin loads (clock_pin_loads.py)", f".include {header}"]
    L += [f".include {ROOT / 'circuits' / c}.spice" for c in
          ("tx_mux4to1", "tx_mux16to4", "tx_div4", "tx_clkdummy")]
    if trial:
        L.append(".include mux4_trial.spice")
    L.append("Vdd vdd 0 {vdd}")
    pins = {}            # measure name -> (source, time of its first rising edge, period)
    muxes = [("A", "tx_mux4to1")] + ([("B", "tx_mux4to1_trial")] if trial else [])
    for tag, cell in muxes:
        for k, c in enumerate(["c0", "c90", "c180", "c270"]):
            L.append(pulse(f"{c}{tag}", f"{c}{tag}", k))
            pins[f"{cell}_{c}"] = (f"V{c}{tag}", TD0 + k * UI, T)
        for i in range(4):
            t = TD0 + (i - 1.5) * UI + T
            L.append(f"Va{i}{tag} a{i}{tag} 0 PULSE(0 {{vdd}} {ps(t)} {ps(50)} {ps(50)} {ps(T - 50)} {ps(2 * T)})")
        pins[f"{cell}_a0"] = (f"Va0{tag}", TD0 - 1.5 * UI + T, 2 * T)
        L.append(f"Xm{tag} " + " ".join(f"a{i}{tag}" for i in range(4)) + " " +
                 " ".join(f"{c}{tag}" for c in ["c0", "c90", "c180", "c270"]) + f" y{tag} yb{tag} vdd 0 {cell}")
        L.append(f"XLn{tag} yl{tag} y{tag} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
        L.append(f"XLp{tag} yl{tag} y{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    L += [pulse("ckM", "ckM", 0), pulse("ckbM", "ckbM", 0, inverted=True),
          pulse("ckD", "ckD", 0), pulse("ckbD", "ckbD", 0, inverted=True), pulse("dum", "dum", 0)]
    pins |= {"tx_mux16to4_ck": ("VckM", TD0, T), "tx_mux16to4_ckb": ("VckbM", TD0 + T / 2, T),
             "tx_div4_ck": ("VckD", TD0, T), "tx_div4_ckb": ("VckbD", TD0 + T / 2, T),
             "tx_clkdummy_a": ("Vdum", TD0, T)}
    L += ["Xdiv ckD ckbD ld ldb vdd 0 tx_div4",
          ".ic v(xdiv.q1)={vdd} v(xdiv.q1n)=0 v(xdiv.q2)=0 v(xdiv.q2n)={vdd}",
          ".ic v(xdiv.m1)={vdd} v(xdiv.m1n)=0 v(xdiv.m2)={vdd} v(xdiv.m2n)=0",
          "Xm16 " + " ".join(["0"] * 8 + ["vdd"] * 8) + " ld ldb ckM ckbM m0 m1 m2 m3 p0 p1 p2 p3 vdd 0 tx_mux16to4",
          "Xdum dum vdd 0 tx_clkdummy"]
    for name, (src, t_edge, period) in pins.items():
        for n in CYCLES:
            t0 = t_edge + (n - CYCLES[0] + 4 * T / period) * period - 20
            L.append(f".meas tran q_{name}_{n} integ i({src}) from={t0:.1f}p to={t0 + 300:.1f}p")
    tstop = TD0 + (2 * len(CYCLES) + 6) * T
    L += [".control", "set num_threads=1", f"tran 2p {ps(tstop)}", ".endc", ".end"]
    return "\n".join(L) + "\n", list(pins)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corner", choices=sorted(VDD))
    ap.add_argument("--mux4-y-only", action="store_true")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--header", default=None)
    a = ap.parse_args(argv)
    header = Path(a.header or ROOT / "build" / "hdr" / f"{a.corner}.spice")
    if not header.is_file():
        print(f"clock_pin_loads: {header} not found (make headers)", file=sys.stderr)
        return 1
    wd = Path(a.workdir or tempfile.mkdtemp(prefix="pin_loads_"))
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    if a.mux4_y_only:
        trial_mux(wd / "mux4_trial.spice")
    deck, pins = make_deck(header, a.mux4_y_only)
    (wd / "pins.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=wd, capture_output=True, text=True)
    (wd / "pins.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        print(f"clock_pin_loads: simulation failed, see {wd / 'pins.log'}", file=sys.stderr)
        return 1
    found = {(m[1], int(m[2])): float(m[3]) for m in
             re.finditer(r"^q_(\w+)_(\d+)\s*=\s*(\S+)", r.stdout, re.M)}
    print(f"corner = {a.corner}")
    for name in pins:
        q = [found.get((name.lower(), n)) for n in CYCLES]
        if any(v is None for v in q):
            print(f"clock_pin_loads: a measure of {name} is missing, see {wd / 'pins.log'}", file=sys.stderr)
            return 1
        c = [-v / VDD[a.corner] * 1e15 for v in q]
        print(f"{name}_ff = {statistics.mean(c):.2f}  (min {min(c):.2f}, max {max(c):.2f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
