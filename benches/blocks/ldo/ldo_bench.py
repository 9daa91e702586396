#!/usr/bin/env python3
"""Block bench of tx_ldo (circuits/tx_ldo.spice): plain ngspice decks written into a run folder.

Not a sign-off bench: it runs on the design-time headers build/hdr/{tt,ss,ff}.spice (`make headers`)
and loads the regulator with bench-only elements (ideal resistors for the legs' DC load, an ngspice
voltage-controlled switch for the load step, a PWL current source for the rising pads' charge).

    python3 benches/blocks/ldo/ldo_bench.py TEST CORNER [--code S] [--run DIR] [--circuit FILE]

TEST is one of
  dc     operating points, codes 0..7, loads: none (legs off), 200 ohm (PRBS, vreg/200) and
         100 ohm (idle, vreg/100): vreg, its error against the nominal 0.40 + 0.05 s V (at
         vdd = 1.8 V) and against the nominal scaled by vdd/1.8 V, the pass gate, the quiescent
         current (vdd current minus the load's), and en = 0 (leakage, vreg).
  loop   loop gain of the code (--code, default 3) at the three loads: the loop is broken at the
         error amplifier's input (the gate of xi2, in a copy of the netlist written to the run
         folder) by 1 MH from vreg to that gate and 1 F from the gate to the ac source; T = -v(vreg).
         Prints T at DC, the unity-gain frequency, phase margin and gain margin.
  start  en rising (100 ps edge through the block's own inverters) with the idle load
         (100 ohm); the settling time to within 2 % of the DC operating point at that load,
         and vreg's peak on the way.
  step   from the DC operating point at the idle load, the load steps to the PRBS load (100 ->
         200 ohm in 20 ps) and 0.15 pC triangular pulses (100 ps wide) every 1/1.5 GHz start
         1 ns later; vreg peak-to-peak over 145 ns.
  zout   |Zout| of vreg at the idle load (1 A ac into vreg), 1 kHz to 3 GHz.
  psrr   vreg / vdd at the idle load (1 V ac on vdd; en and the code from ideal dc sources).
Bad input (an unknown test, corner or code, a missing file, a failed simulation or an unparsed
output) exits non-zero with a message.
"""
import argparse, os, re, resource, subprocess, sys
from pathlib import Path
import numpy as np

REPO = Path(__file__).resolve().parents[3]
CORNERS = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def fail(msg):
    print(f"ldo_bench: {msg}", file=sys.stderr)
    sys.exit(1)


def header(corner):
    h = REPO / "build" / "hdr" / f"{corner}.spice"
    if not h.is_file():
        fail(f"{h} not found: run `make headers` first")
    return h


def codes_src(code):
    b = [(code >> i) & 1 for i in range(3)]
    return "\n".join(f"vs{i} s{i} 0 {{{b[i]}*vdd}}" for i in range(3))


def ngspice(run, name, deck):
    p = run / f"{name}.sp"
    p.write_text(deck)
    r = subprocess.run(["ngspice", "-b", p.name], cwd=run, capture_output=True, text=True)
    (run / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "Simulation interrupted" in r.stdout or "rror" in r.stderr and "simulation(s) aborted" in r.stderr:
        fail(f"ngspice failed on {p} (see {name}.log)")
    return r.stdout


def load(run, fname):
    f = run / fname
    if not f.is_file() or f.stat().st_size == 0:
        fail(f"{f} missing or empty: the simulation wrote no data")
    d = np.loadtxt(f, ndmin=2)
    if not np.all(np.isfinite(d)):
        fail(f"{f} holds non-finite values")
    return d


def deck_head(corner, circuit, title):
    return f"* {title}\n.include {header(corner)}\n.include {circuit}\nvdd vdd 0 {{vdd}}\n"


def test_dc(a, run):
    vdd = CORNERS[a.corner]
    rows = []
    for s in range(8):
        for rl in (None, 200.0, 100.0):
            rows.append((s, rl))
    lines = []
    for k, (s, rl) in enumerate(rows):
        lines.append(f"alter vs0 dc = {((s >> 0) & 1) * vdd}\nalter vs1 dc = {((s >> 1) & 1) * vdd}\n"
                     f"alter vs2 dc = {((s >> 2) & 1) * vdd}\nalter rl {rl if rl else 1e12}\nop\n"
                     f"echo ROW {s} {rl if rl else 0} $&v(vreg) $&v(x1.gp) $&i(vdd) $&v(x1.oa)\ndestroy all\n")
    deck = deck_head(a.corner, a.circuit, "tx_ldo dc") + f"""ven en 0 {{vdd}}
{codes_src(0)}
rl vreg 0 1e12
x1 en s0 s1 s2 vreg vdd 0 tx_ldo
.control
{''.join(lines)}alter ven dc = 0
alter rl 1e12
op
echo OFF $&v(vreg) $&i(vdd)
.endc
.end
"""
    out = ngspice(run, "dc", deck)
    got = [l.split() for l in out.splitlines() if l.startswith("ROW ")]
    off = [l.split() for l in out.splitlines() if l.startswith("OFF ")]
    if len(got) != len(rows) or len(off) != 1:
        fail("dc: unparsed output (see dc.log)")
    print(f"RESULT dc corner={a.corner} vdd={vdd}")
    print("code load_ohm  vreg_V   nominal  err_%   err_scaled_%  gate_V  iq_uA")
    worst = [0.0, 0.0]
    for g in got:
        s, rl, v, gp, ivdd, oa = int(g[1]), float(g[2]), float(g[3]), float(g[4]), float(g[5]), float(g[6])
        nom = 0.40 + 0.05 * s
        iq = -ivdd - (v / rl if rl else 0.0)
        e, es = 100 * (v / nom - 1), 100 * (v / (nom * vdd / 1.8) - 1)
        worst = [min(worst[0], es), max(worst[1], es)]
        print(f"{s:4d} {rl:8.0f} {v:8.4f} {nom:8.2f} {e:+7.2f} {es:+9.2f}    {gp:6.3f} {iq * 1e6:6.1f}")
    print(f"RESULT dc_scaled_err_pct min={worst[0]:+.2f} max={worst[1]:+.2f}")
    print(f"RESULT off vreg_V={float(off[0][1]):.3e} ivdd_A={-float(off[0][2]):.3e}")


def test_loop(a, run):
    src = Path(a.circuit).read_text()
    pat = "xi2 oa vreg tail vdd"
    if src.count(pat) != 1 or src.count(".subckt tx_ldo en s0 s1 s2 vreg vdd vss\n") != 1:
        fail(f"loop: the netlist does not hold exactly one '{pat}' and one tx_ldo port line")
    brk = run / "tx_ldo_broken.spice"
    brk.write_text(src.replace(pat, "xi2 oa fb tail vdd").replace(
        ".subckt tx_ldo en s0 s1 s2 vreg vdd vss\n", ".subckt tx_ldo en s0 s1 s2 vreg vdd vss fb\n"))
    print(f"RESULT loop corner={a.corner} code={a.code} (broken at xi2's gate: 1 MH vreg-fb, 1 F fb-source)")
    for rl in (None, 200.0, 100.0):
        tag = "light" if rl is None else ("prbs" if rl == 200 else "idle")
        fn = f"loop_{tag}.txt"
        deck = deck_head(a.corner, brk, "tx_ldo loop gain") + f"""ven en 0 {{vdd}}
{codes_src(a.code)}
rl vreg 0 {rl if rl else 1e12}
x1 en s0 s1 s2 vreg vdd 0 fb tx_ldo
lb vreg fb 1e6
cb fb inj 1
vinj inj 0 dc 0 ac 1
.control
ac dec 50 100 3e9
wrdata {fn} v(vreg)
.endc
.end
"""
        ngspice(run, f"loop_{tag}", deck)
        d = load(run, fn)
        f, T = d[:, 0], -(d[:, 1] + 1j * d[:, 2])
        mag, ph = 20 * np.log10(np.abs(T)), np.unwrap(np.angle(T)) * 180 / np.pi
        if mag[0] <= 0:
            fail(f"loop {tag}: loop gain below 1 at the lowest frequency")
        i = int(np.argmax(mag < 0))
        if i == 0:
            fail(f"loop {tag}: no unity-gain crossing below 3 GHz")
        fu = np.interp(0, [mag[i], mag[i - 1]], [f[i], f[i - 1]])
        pm = 180 + np.interp(fu, f, ph)
        j = np.where(ph < -180)[0]
        gmar = f"{-np.interp(f[j[0]], f, mag):.1f}" if len(j) else "none(phase never -180 below 3 GHz)"
        print(f"RESULT loop_{tag} T0_dB={mag[0]:.1f} fu_MHz={fu / 1e6:.3f} pm_deg={pm:.1f} gm_dB={gmar}")


def test_start(a, run):
    ten = 10e-9
    deck = deck_head(a.corner, a.circuit, "tx_ldo start-up") + f"""ven en 0 pwl(0 0 {ten} 0 {ten + 100e-12} {{vdd}})
{codes_src(a.code)}
rl vreg 0 100
x1 en s0 s1 s2 vreg vdd 0 tx_ldo
.control
tran 20p 1.5u 0 100p
wrdata start.txt v(vreg)
.endc
.end
"""
    ngspice(run, "start", deck)
    opdeck = deck_head(a.corner, a.circuit, "tx_ldo start-up: final operating point") + f"""ven en 0 {{vdd}}
{codes_src(a.code)}
rl vreg 0 100
x1 en s0 s1 s2 vreg vdd 0 tx_ldo
.control
op
echo FINAL $&v(vreg)
.endc
.end
"""
    out = ngspice(run, "start_op", opdeck)
    fin = [l.split() for l in out.splitlines() if l.startswith("FINAL ")]
    if len(fin) != 1:
        fail("start: unparsed output")
    vf = float(fin[0][1])
    d = load(run, "start.txt")
    t, v = d[:, 0], d[:, 1]
    bad = np.where(np.abs(v - vf) > 0.02 * vf)[0]
    if len(bad) and bad[-1] == len(t) - 1:
        fail(f"start: vreg not within 2 % of {vf:.4f} V by 1.5 us ({v[-1]:.4f})")
    ts = t[bad[-1] + 1] - ten if len(bad) else 0.0
    print(f"RESULT start corner={a.corner} code={a.code} final_V={vf:.4f} settle_2pct_ns={ts * 1e9:.0f} "
          f"peak_V={v.max():.4f}")
    if a.plot:
        plot(a, t - ten, v, [vf * 0.98, vf * 1.02], "time from en rising (ns)",
             f"tx_ldo start-up, {a.corner}, code {a.code}, idle load: within 2 % after {ts * 1e9:.0f} ns")


def test_step(a, run):
    tstep, tend = 5e-9, 150.33e-9   # the stop time off the pulses' grid (ngspice stalled at 150 ns)
    # pulse width 1 fs, not 0: ngspice takes a zero width as the stop time
    deck = deck_head(a.corner, a.circuit, "tx_ldo load step") + f"""ven en 0 {{vdd}}
{codes_src(a.code)}
rl1 vreg 0 200
rl2 vreg sw 200
vsw sw swg 0
ssw swg 0 ctl 0 swm
.model swm sw vt=0.5 vh=0.1 ron=1e-3 roff=1e9
vctl ctl 0 pwl(0 1 {tstep} 1 {tstep + 20e-12} 0)
ip vreg 0 pulse(0 3m {tstep + 1e-9} 50p 50p 1f {1 / 1.5e9})
x1 en s0 s1 s2 vreg vdd 0 tx_ldo
.control
tran 20p {tend} 0 20p
wrdata step.txt v(vreg)
.endc
.end
"""
    ngspice(run, "step", deck)
    d = load(run, "step.txt")
    t, v = d[:, 0], d[:, 1]
    v0 = np.interp(tstep - 1e-9, t, v)
    print(f"RESULT step corner={a.corner} code={a.code} before_V={v0:.4f} min_V={v.min():.4f} "
          f"max_V={v.max():.4f} pp_mV={1e3 * (v.max() - v.min()):.1f} end_V={v[-1]:.4f}")
    if a.plot:
        plot(a, t - tstep, v, [], "time from the load step (ns)",
             f"tx_ldo idle -> PRBS load + pad charge, {a.corner}, code {a.code}: "
             f"{1e3 * (v.max() - v.min()):.1f} mV peak-to-peak")


def plot(a, t, v, levels, xlabel, title):
    """vreg(t) of this run into a small PNG (the file says which run made it)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(t * 1e9, v, lw=1)
    for lv in levels:
        ax.axhline(lv, color="grey", lw=0.6, ls="--")
    ax.set_xlabel(xlabel)
    ax.set_ylabel("vreg (V)")
    ax.set_title(title, fontsize=8)
    ax.text(0.99, 0.02, "schematic; benches/blocks/ldo/ldo_bench.py " + a.test + " " + a.corner
            + f" --code {a.code}", transform=ax.transAxes, ha="right", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(a.plot)
    plt.close(fig)


def test_zout(a, run):
    deck = deck_head(a.corner, a.circuit, "tx_ldo output impedance") + f"""ven en 0 {{vdd}}
{codes_src(a.code)}
rl vreg 0 100
x1 en s0 s1 s2 vreg vdd 0 tx_ldo
iac 0 vreg dc 0 ac 1
.control
ac dec 50 1e3 3e9
wrdata zout.txt v(vreg)
.endc
.end
"""
    ngspice(run, "zout", deck)
    d = load(run, "zout.txt")
    f, z = d[:, 0], np.abs(d[:, 1] + 1j * d[:, 2])
    at = " ".join(f"z_{lab}_ohm={np.interp(fx, f, z):.3f}" for lab, fx in
                  (("1k", 1e3), ("1M", 1e6), ("10M", 1e7), ("100M", 1e8), ("1.5G", 1.5e9)))
    m = (f >= 1e7) & (f <= 1.5e9)
    i = int(np.argmax(np.where(m, z, 0)))
    print(f"RESULT zout corner={a.corner} code={a.code} (idle load, 1 A ac into vreg) {at} "
          f"max_10M_1.5G_ohm={z[i]:.3f} at_MHz={f[i] / 1e6:.1f} max_ohm={z.max():.3f} at_MHz={f[int(np.argmax(z))] / 1e6:.3f}")


def test_psrr(a, run):
    deck = deck_head(a.corner, a.circuit, "tx_ldo supply rejection").replace(
        "vdd vdd 0 {vdd}\n", "vdd vdd 0 dc {vdd} ac 1\n") + f"""ven en 0 {{vdd}}
{codes_src(a.code)}
rl vreg 0 100
x1 en s0 s1 s2 vreg vdd 0 tx_ldo
.control
ac dec 50 1e3 3e9
wrdata psrr.txt v(vreg)
.endc
.end
"""
    if "ac 1" not in deck:
        fail("psrr: the supply line was not found in the deck")
    ngspice(run, "psrr", deck)
    d = load(run, "psrr.txt")
    f, g = d[:, 0], 20 * np.log10(np.abs(d[:, 1] + 1j * d[:, 2]))
    at = " ".join(f"vreg_over_vdd_{lab}_dB={np.interp(fx, f, g):.1f}" for lab, fx in
                  (("1k", 1e3), ("1M", 1e6), ("10M", 1e7), ("100M", 1e8), ("1.5G", 1.5e9)))
    i = int(np.argmax(g))
    print(f"RESULT psrr corner={a.corner} code={a.code} (idle load; en and s0..s2 ideal dc) {at} "
          f"worst_dB={g[i]:.1f} at_MHz={f[i] / 1e6:.2f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("test", choices=["dc", "loop", "start", "step", "zout", "psrr"])
    ap.add_argument("corner")
    ap.add_argument("--code", type=int, default=3)
    ap.add_argument("--run", default=None)
    ap.add_argument("--circuit", default=str(REPO / "circuits" / "tx_ldo.spice"))
    ap.add_argument("--plot", default=None, help="start / step: write vreg(t) of the run to this PNG")
    a = ap.parse_args()
    if a.corner not in CORNERS:
        fail(f"unknown corner {a.corner!r} (tt, ss, ff)")
    if not 0 <= a.code <= 7:
        fail(f"code {a.code} outside 0..7")
    a.circuit = str(Path(a.circuit).resolve())
    if not Path(a.circuit).is_file():
        fail(f"{a.circuit} not found")
    run = Path(a.run or REPO / "build" / "ldo_bench" / f"{a.test}_{a.corner}_{a.code}").resolve()
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    {"dc": test_dc, "loop": test_loop, "start": test_start, "step": test_step, "zout": test_zout, "psrr": test_psrr}[a.test](a, run)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"BENCH: CPU {ru.ru_utime + ru.ru_stime:.1f} s (ngspice, {a.test} {a.corner})")


if __name__ == "__main__":
    main()
