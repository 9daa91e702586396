#!/usr/bin/env python3
"""Fit and write the lane's two channel models, benches/channels/short.spice and long.spice.

Each channel is the project's own model (no compliance with any standard is claimed): two
identical, uncoupled 50 ohm lines (100 ohm differential), so its differential insertion loss is
one line's S21 in a 50 ohm system. One line is
    pad C (200 fF) - RLGC ladder (N sections) - lossless T line (z0=50, rel=10) - pad C (200 fF)
The ladder carries the loss and a short delay (a few hundred ps); the T line the rest of the
channel's delay. Ladder section: series R + L + a skin branch (KS parallel R-L pairs in series,
R rising like sqrt(f)); shunt C + a dielectric branch (KD series R-C pairs in parallel, G rising
like f). The ladder is symmetric: half shunts at its two ends.

The element values are fitted (scipy least squares, deterministic: fixed start, no randomness)
so that the whole line, pads and T line included, follows
    loss(f) = a_dc + a_s sqrt(f) + a_d f  (the cable)  +  the loss of the two pads on a matched line
from 10 MHz to 6 GHz in magnitude (dB), with the phase near a pure delay (a weak weight: a causal
sqrt(f) loss has a minimum phase as large in radians as its loss in nepers) and S11 small.
The cable's split: skin and dielectric loss equal at 1.5 GHz, and the curve scaled so that the
line with its pads loses exactly the target at 1.5 GHz.

Usage (from the repository root, with the project's venv):
    python benches/channels/fit.py            fit, write both .spice files, print the losses
    python benches/channels/fit.py --check    fit afresh; exit 1 unless each committed file is what
                                              the generator writes for its own values and responds
                                              as the fresh fit does (same_fit)
    python benches/channels/fit.py --plot     ngspice AC and pulse of the files on disk, plot
                                              docs/plots/channel_loss.png, print the figures
"""

from __future__ import annotations

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import chanlib  # noqa: E402

Z0 = chanlib.Z0
N_SECTIONS = 10      # ladder sections: lumped cutoff well above the 6 GHz fit band
KS = 4               # skin branch: parallel R-L pairs in series
KD = 3               # dielectric branch: series R-C pairs in parallel
C_PAD = 200e-15      # pad plus ESD capacitance, each line, each end
F_REF = 1.5e9
SIG = 5              # significant digits of the written element values

CHANNELS = {
    "short": {"subckt": "chan_short", "loss_db": 4.0, "delay": 1.0e-9, "file": "short.spice",
              "tstop": 4e-9},
    "long": {"subckt": "chan_long", "loss_db": 14.0, "delay": 3.0e-9, "file": "long.spice",
             "tstop": 8e-9},
}

# fit grid: log-spaced below 1 GHz, linear 1 to 6 GHz
F_FIT = np.unique(np.concatenate([[1e3], np.geomspace(10e6, 1e9, 40), np.linspace(1e9, 6e9, 51)]))
FS_LIM = (3e6, 60e9)     # bounds of the skin pairs' corners (R / 2 pi L)
FD_LIM = (30e6, 200e9)   # bounds of the dielectric pairs' corners (1 / 2 pi R C)
TD_LIM = (20.0, 300.0)   # bounds of the ladder's delay, ps
TD_LC_MIN = 50e-12       # plain L and C at least those of 50 ps of 50 ohm line (else the fit
                         # moves all of them into the top skin and dielectric pairs)
W_PHASE = 0.3        # dB per radian of phase away from the pure delay
W_S11 = 1.0          # dB per unit of |S11| (the pads alone give -14 dB at 6 GHz)
W_REF = 30.0         # extra weight on the loss at 1.5 GHz
MAX_NFEV = 2000


# ----------------------------------------------------------------------------- loss curve

def pad_loss_db(f):
    """Loss of the two pad capacitors alone on a matched 50 ohm line."""
    x = 2 * np.pi * f * C_PAD * Z0 / 2
    return 2 * 10 * np.log10(1 + x ** 2)


def loss_curve(target_db: float) -> dict:
    """Cable coefficients (dB, f in GHz): a_dc scaled from 0.2 dB on the long channel, skin and
    dielectric equal at 1.5 GHz, the sum with the pads equal to the target at 1.5 GHz."""
    a_dc = 0.2 * target_db / 14.0
    half = (target_db - pad_loss_db(F_REF) - a_dc) / 2
    return {"a_dc": a_dc, "a_s": half / np.sqrt(F_REF / 1e9), "a_d": half / (F_REF / 1e9)}


def target_db(f, c: dict):
    g = f / 1e9
    return c["a_dc"] + c["a_s"] * np.sqrt(g) + c["a_d"] * g + pad_loss_db(f)


# ----------------------------------------------------------------------------- line model

def rnd(x: float) -> float:
    return float(f"{x:.{SIG}g}")


def section_values(p: dict, rounded: bool = True) -> dict:
    """Element values of one full ladder section from the ladder totals in p."""
    n = N_SECTIONS
    r = rnd if rounded else float
    return {
        "rs": r(p["Rdc"] / n),
        "ls": r(p["L"] / n),
        "skin": [(r(R / n), r(R / (2 * np.pi * fc) / n)) for R, fc in zip(p["Rs"], p["fs"])],
        "cp": r(p["C"] / n),
        "diel": [(r(n / G), r(G / (2 * np.pi * fc) / n)) for G, fc in zip(p["Gd"], p["fd"])],
    }


def section_zy(f, sv: dict):
    jw = 2j * np.pi * f
    z = sv["rs"] + jw * sv["ls"]
    for R, L in sv["skin"]:
        z = z + R * jw * L / (R + jw * L)
    y = jw * sv["cp"]
    for R, C in sv["diel"]:
        y = y + jw * C / (1 + jw * R * C)
    return z, y


def line_s(f, sv: dict, td_t: float = 0.0):
    """S21, S11 of one line in 50 ohm: pad, ladder, T line, pad.

    The ladder is N identical pi sections (Y/2 - Z - Y/2); adjacent halves add up to the full
    shunt Y of the inner nodes, which is the netlist. The N-th power of the section's unimodular
    ABCD matrix M is U(N-1) M - U(N-2) I, with U the Chebyshev polynomials of the second kind
    of half its trace."""
    f = np.asarray(f, dtype=float)
    jw = 2j * np.pi * f
    z, y = section_zy(f, sv)
    a = 1 + z * y / 2                       # pi section: A = D
    b = z
    c = y * (1 + z * y / 4)
    u_prev, u = np.ones_like(a), 2 * a      # U0, U1
    for _ in range(N_SECTIONS - 2):
        u_prev, u = u, 2 * a * u - u_prev   # ends with U(N-2), U(N-1)
    la, lb, lc = u * a - u_prev, u * b, u * c
    ld = la
    th = 2 * np.pi * f * td_t
    ct, st = np.cos(th), np.sin(th)
    # ladder times T line
    ta, tb = la * ct + lb * 1j * st / Z0, la * 1j * Z0 * st + lb * ct
    tc, td = lc * ct + ld * 1j * st / Z0, lc * 1j * Z0 * st + ld * ct
    yp = jw * C_PAD
    # pad shunt on each side: [[1,0],[yp,1]] . T . [[1,0],[yp,1]]
    a2 = ta + tb * yp
    b2 = tb
    c2 = yp * ta + tc + (yp * tb + td) * yp
    d2 = yp * tb + td
    den = a2 + b2 / Z0 + c2 * Z0 + d2
    return 2 / den, (a2 + b2 / Z0 - c2 * Z0 - d2) / den


# ----------------------------------------------------------------------------- fit

def _x0(c: dict, td0: float = 150e-12):
    """Physical start: R(f) and G(f) of a line whose loss is the cable curve, split over pairs
    with log-spaced corners; L of a 50 ohm line of delay td0 (C = L / Z0^2 throughout)."""
    r_of = lambda f: 2 * Z0 * c["a_s"] * np.sqrt(f / 1e9) / 8.686     # noqa: E731
    g_of = lambda f: 2 * c["a_d"] * (f / 1e9) / 8.686 / Z0            # noqa: E731
    fs = np.geomspace(FS_LIM[0] * 3, 10e9, KS)
    fd = np.geomspace(0.3e9, 30e9, KD)
    rs = np.diff(np.concatenate([[0.0], r_of(fs)]))
    gd = np.diff(np.concatenate([[0.0], g_of(fd)]))
    rdc = 2 * Z0 * c["a_dc"] / 8.686
    x = np.log(np.concatenate([[Z0 * td0, rdc], rs, fs, gd, fd]))
    return np.concatenate([x, [td0 * 1e12]])


def _bounds(x0):
    lb = x0[:-1] - 5
    ub = x0[:-1] + 5
    lb[0] = np.log(Z0 * TD_LC_MIN)
    lb[2 + KS:2 + 2 * KS] = np.log(FS_LIM[0])
    ub[2 + KS:2 + 2 * KS] = np.log(FS_LIM[1])
    lb[2 + 2 * KS + KD:] = np.log(FD_LIM[0])
    ub[2 + 2 * KS + KD:] = np.log(FD_LIM[1])
    return np.concatenate([lb, [TD_LIM[0]]]), np.concatenate([ub, [TD_LIM[1]]])


def _unpack(x):
    e = np.exp(x[:-1])
    p = {"L": e[0], "C": e[0] / Z0 ** 2, "Rdc": e[1],
         "Rs": e[2:2 + KS], "fs": e[2 + KS:2 + 2 * KS],
         "Gd": e[2 + 2 * KS:2 + 2 * KS + KD], "fd": e[2 + 2 * KS + KD:2 + 2 * KS + 2 * KD]}
    return p, x[-1] * 1e-12


def fit_channel(name: str) -> dict:
    ch = CHANNELS[name]
    c = loss_curve(ch["loss_db"])
    tgt = -target_db(F_FIT, c)

    def residuals(x):
        p, tdl = _unpack(x)
        s21, s11 = line_s(F_FIT, section_values(p, rounded=False))
        r_mag = 20 * np.log10(np.abs(s21)) - tgt
        r_ph = np.unwrap(np.angle(s21)) + 2 * np.pi * F_FIT * tdl
        s_ref, _ = line_s(np.array([F_REF]), section_values(p, rounded=False))
        r_ref = -20 * np.log10(np.abs(s_ref)) - ch["loss_db"]
        return np.concatenate([r_mag, W_PHASE * r_ph, W_S11 * np.abs(s11), W_REF * r_ref])

    x0 = _x0(c)
    sol = least_squares(residuals, x0, bounds=_bounds(x0), x_scale="jac", max_nfev=MAX_NFEV)
    p, tdl = _unpack(sol.x)
    sv = section_values(p, rounded=True)
    td_ladder = rnd(tdl)
    td_t = rnd(ch["delay"] - td_ladder)
    return {"name": name, "curve": c, "sv": sv, "td_ladder": td_ladder, "td_t": td_t,
            "delay": td_ladder + td_t, "cost": float(sol.cost), "nfev": int(sol.nfev)}


def figures(fr: dict) -> dict:
    """Model figures of the written (rounded) netlist."""
    sv, td_t = fr["sv"], fr["td_t"]
    out = {}
    for f0 in (0.75e9, 1.5e9, 3e9, 5e9, 6e9):
        s21, s11 = line_s(np.array([f0]), sv, td_t)
        out[f"loss_{f0 / 1e9:g}"] = float(-20 * np.log10(abs(s21[0])))
        out[f"s11_{f0 / 1e9:g}"] = float(20 * np.log10(abs(s11[0])))
    fg = np.linspace(10e6, 6e9, 600)
    s21, s11 = line_s(fg, sv, td_t)
    err = -20 * np.log10(np.abs(s21)) - target_db(fg, fr["curve"])
    ph = np.unwrap(np.angle(s21)) + 2 * np.pi * fg * fr["delay"]
    out["max_mag_err_db"] = float(np.max(np.abs(err[fg >= 50e6])))
    out["max_s11_db"] = float(np.max(20 * np.log10(np.abs(s11))))
    out["max_phase_dev_rad"] = float(np.max(np.abs(ph)))
    # group delay at 1.5 GHz
    s_a, _ = line_s(np.array([1.49e9, 1.51e9]), sv, td_t)
    dphi = np.angle(s_a[1] / s_a[0])
    out["group_delay_1p5"] = float(-dphi / (2 * np.pi * 0.02e9))
    return out


# ----------------------------------------------------------------------------- netlist

def _v(x: float) -> str:
    return f"{x:.{SIG + 1}g}"


def netlist(fr: dict) -> str:
    name = fr["name"]
    ch = CHANNELS[name]
    sub = ch["subckt"]
    line = f"{sub}_line"
    sv = fr["sv"]
    c = fr["curve"]
    fg = figures(fr)
    n = N_SECTIONS
    o = []
    o.append(f"* GENERATED by benches/channels/fit.py; do not edit. Regenerate: "
             f"python benches/channels/fit.py")
    o.append(f"* {sub}: the {name} channel of the lane, the project's own model "
             f"(no compliance with any standard is claimed).")
    o.append("* Two identical, uncoupled 50 ohm lines (100 ohm differential); each line is")
    o.append(f"*   pad C {C_PAD * 1e15:g} fF - RLGC ladder ({n} sections) - lossless T line "
             f"(z0=50, rel=10) - pad C {C_PAD * 1e15:g} fF")
    o.append(f"* Fitted to the cable loss a_dc + a_s*sqrt(f) + a_d*f (dB, f in GHz): a_dc = "
             f"{c['a_dc']:.4f}, a_s = {c['a_s']:.4f}, a_d = {c['a_d']:.4f}")
    o.append("* (skin = dielectric at 1.5 GHz), plus the two pads' own loss, from 10 MHz to 6 GHz.")
    o.append(f"* Delay: ladder {fr['td_ladder'] * 1e12:.1f} ps (phase reference of the fit) + "
             f"T line {fr['td_t'] * 1e12:.1f} ps = {fr['delay'] * 1e9:.3f} ns.")
    o.append(f"* Model of this netlist, differential insertion loss between 50 ohm single-ended "
             f"ports: {fg['loss_0.75']:.2f} dB at 0.75 GHz,")
    o.append(f"*   {fg['loss_1.5']:.2f} dB at 1.5 GHz (target {ch['loss_db']:.1f}), "
             f"{fg['loss_3']:.2f} dB at 3 GHz, {fg['loss_6']:.2f} dB at 6 GHz; "
             f"|S11| <= {fg['max_s11_db']:.1f} dB to 6 GHz.")
    l_lf = n * (sv["ls"] + sum(l for _, l in sv["skin"]))
    c_lf = n * (sv["cp"] + sum(cc for _, cc in sv["diel"]))
    o.append(f"* Ladder totals below all pair corners (plain L + all skin L; plain C + all dielectric C): "
             f"{l_lf * 1e9:.2f} nH, {c_lf * 1e12:.2f} pF;")
    o.append(f"*   the fit puts much of the series L in the skin pairs and of the shunt C in the "
             f"dielectric pairs (plain L, C: {n * sv['ls'] * 1e9:.2f} nH, {n * sv['cp'] * 1e12:.2f} pF).")
    o.append("* Ports: inp inn outp outn; ground is node 0. Pad capacitors are inside.")
    o.append("")
    o.append(f".subckt {line} a b")
    o.append(f"* one line: ladder from a to node m, T line from m to b (pads are in {sub})")
    o.append(f"* section: series R {_v(sv['rs'])}, L {_v(sv['ls'])}, skin pairs (R || L) "
             + ", ".join(f"({_v(r)} || {_v(l)})" for r, l in sv["skin"]))
    o.append(f"* shunt: C {_v(sv['cp'])}, dielectric pairs (R + C) "
             + ", ".join(f"({_v(r)} + {_v(cc)})" for r, cc in sv["diel"])
             + "; halved at the two end nodes")

    def node(k):
        return "a" if k == 0 else ("m" if k == n else f"n{k}")

    for k in range(n + 1):
        if k > 0:
            a, b = node(k - 1), node(k)
            chain = [a] + [f"s{k}_{j}" for j in range(KS + 1)] + [b]
            o.append(f"RS{k} {chain[0]} {chain[1]} {_v(sv['rs'])}")
            o.append(f"LS{k} {chain[1]} {chain[2]} {_v(sv['ls'])}")
            for j, (r, l) in enumerate(sv["skin"]):
                o.append(f"RK{k}_{j} {chain[2 + j]} {chain[3 + j]} {_v(r)}")
                o.append(f"LK{k}_{j} {chain[2 + j]} {chain[3 + j]} {_v(l)}")
        end = k in (0, n)
        cp = sv["cp"] / 2 if end else sv["cp"]
        o.append(f"CP{k} {node(k)} 0 {_v(cp)}")
        for j, (r, cc) in enumerate(sv["diel"]):
            o.append(f"RD{k}_{j} {node(k)} d{k}_{j} {_v(2 * r if end else r)}")
            o.append(f"CD{k}_{j} d{k}_{j} 0 {_v(cc / 2 if end else cc)}")
    o.append(f"T1 m 0 b 0 z0=50 td={_v(fr['td_t'])} rel=10")
    o.append(f".ends {line}")
    o.append("")
    o.append(f".subckt {sub} inp inn outp outn")
    o.append(f"CPADIP inp 0 {C_PAD:g}")
    o.append(f"CPADIN inn 0 {C_PAD:g}")
    o.append(f"XLP inp outp {line}")
    o.append(f"XLN inn outn {line}")
    o.append(f"CPADOP outp 0 {C_PAD:g}")
    o.append(f"CPADON outn 0 {C_PAD:g}")
    o.append(f".ends {sub}")
    return "\n".join(o) + "\n"


# ----------------------------------------------------------------------------- plot

def plot(png: Path, workdir: Path) -> dict:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    res = {}
    for name, ch in CHANNELS.items():
        res[name] = chanlib.simulate_channel(HERE / ch["file"], ch["subckt"], workdir, ch["tstop"])
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 5), dpi=100)
    colors = {"short": "tab:blue", "long": "tab:red"}
    for name, r in res.items():
        ch = CHANNELS[name]
        f, s21 = r["f"], r["s21"]
        sel = f <= 6e9
        il = -20 * np.log10(np.abs(s21[sel]))
        ax1.plot(f[sel] / 1e9, il, color=colors[name], label=f"{ch['subckt']}")
        l15 = chanlib.loss_db_at(f, s21, F_REF)
        ax1.plot([1.5], [l15], "o", color=colors[name])
        ax1.annotate(f"{l15:.2f} dB", (1.5, l15), textcoords="offset points", xytext=(8, 6),
                     color=colors[name], fontsize=8)
        ax2.plot(r["t_spice"] * 1e9, r["v_spice"], color=colors[name],
                 label=f"{ch['subckt']} ngspice")
        ax2.plot(r["t_fft"] * 1e9, r["v_fft"], "--", color="k", lw=0.8)
    ax2.plot([], [], "--", color="k", lw=0.8, label="FFT of AC S21 (scikit-rf)")
    ax1.set_xlim(0, 6)
    ax1.invert_yaxis()
    ax1.set_xlabel("frequency (GHz)")
    ax1.set_ylabel("differential insertion loss (dB)")
    ax1.grid(True, alpha=0.3)
    ax1.legend(fontsize=8)
    ax1.set_title("Sdd21, ngspice AC, 100 ohm diff.", fontsize=9)
    ax2.set_xlabel("time (ns)")
    ax2.set_ylabel("differential output (V), 1 V incident bit")
    ax2.set_xlim(0, max(ch["tstop"] for ch in CHANNELS.values()) * 1e9 * 0.75)
    ax2.grid(True, alpha=0.3)
    ax2.legend(fontsize=8)
    ax2.set_title("single bit (333 ps, 20 ps edges), 50 ohm ports", fontsize=9)
    fig.suptitle("Lane channels: benches/channels/fit.py --plot, from ngspice AC and transient "
                 "of the generated netlists", fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    plt.close(fig)
    return res


# ----------------------------------------------------------------------------- main



ELEMENT = re.compile(r"^(RS|LS|RK|LK|CP|RD|CD)1(?:_(\d+))?\s+\S+\s+\S+\s+(\S+)$")


def read_netlist(name: str, text: str) -> dict:
    """The fit record of a written netlist: its section values (from the elements of section 1
    and inner node 1), the T line's delay and the ladder's, read back so that netlist() and
    figures() can be applied to the committed file itself. ValueError on a file that lacks them."""
    ch = CHANNELS[name]
    sv = {"skin": [None] * KS, "diel": [None] * KD}
    found = {}
    for line in text.splitlines():
        m = ELEMENT.match(line.strip())
        if m:
            found[(m.group(1), m.group(2))] = float(m.group(3))
    try:
        sv["rs"], sv["ls"], sv["cp"] = found[("RS", None)], found[("LS", None)], found[("CP", None)]
        sv["skin"] = [(found[("RK", str(j))], found[("LK", str(j))]) for j in range(KS)]
        sv["diel"] = [(found[("RD", str(j))], found[("CD", str(j))]) for j in range(KD)]
    except KeyError as missing:
        raise ValueError(f"{ch['file']}: no element {missing} of the ladder's first section") from None
    m = re.search(r"^T1 m 0 b 0 z0=50 td=(\S+) rel=10$", text, re.M)
    if not m:
        raise ValueError(f"{ch['file']}: no T line 'T1 m 0 b 0 z0=50 td=... rel=10'")
    td_t = float(m.group(1))
    td_ladder = rnd(ch["delay"] - td_t)
    return {"name": name, "curve": loss_curve(ch["loss_db"]), "sv": sv, "td_ladder": td_ladder,
            "td_t": td_t, "delay": td_ladder + td_t}


# How far a committed netlist's fit may be from a fresh one's. The least-squares problem has many
# equally good optima, and which one it ends on depends on the last bits of the arithmetic:
# on one machine kind with OpenBLAS' default kernels the skin pairs came out 8 % apart from the
# committed ones, and 4 % with its Haswell kernels, at the same loss to 0.001 dB. So the check
# compares what the fit is for (the response), not the element values.
TOL_LOSS_DB = 0.05       # insertion loss at every point from 10 MHz to 6 GHz
TOL_S11_DB = 1.0         # worst |S11| to 6 GHz
TOL_DELAY_S = 2e-12      # group delay at 1.5 GHz


def same_fit(name: str, old: str | None, fresh: dict) -> str:
    """'' when the committed netlist `old` follows its generator (netlist() of its own values
    gives it again, text for text) and responds as the fresh fit does (within the TOL_ figures),
    else what differs."""
    if old is None:
        return "the committed file is missing"
    try:
        mine = read_netlist(name, old)
    except ValueError as error:
        return str(error)
    if netlist(mine) != old:
        return "it is not what the generator writes for its own element values (edited after the generator wrote it?)"
    fg = np.linspace(10e6, 6e9, 600)
    a, _ = line_s(fg, mine["sv"], mine["td_t"])
    b, _ = line_s(fg, fresh["sv"], fresh["td_t"])
    dloss = np.max(np.abs(20 * np.log10(np.abs(a)) - 20 * np.log10(np.abs(b))))
    if dloss > TOL_LOSS_DB:
        return f"its loss is up to {dloss:.3f} dB from a fresh fit's (at most {TOL_LOSS_DB})"
    f_old, f_new = figures(mine), figures(fresh)
    if abs(f_old["max_s11_db"] - f_new["max_s11_db"]) > TOL_S11_DB:
        return (f"its worst |S11| is {f_old['max_s11_db']:.2f} dB, a fresh fit's "
                f"{f_new['max_s11_db']:.2f} dB")
    if abs(f_old["group_delay_1p5"] - f_new["group_delay_1p5"]) > TOL_DELAY_S:
        return (f"its group delay at 1.5 GHz is {f_old['group_delay_1p5'] * 1e12:.2f} ps, a fresh "
                f"fit's {f_new['group_delay_1p5'] * 1e12:.2f} ps")
    return ""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--check", action="store_true",
                    help="fit afresh and compare with the committed files; write nothing")
    ap.add_argument("--plot", nargs="?", const=str(ROOT / "docs/plots/channel_loss.png"),
                    help="simulate the files on disk in ngspice and write the plot (no fit)")
    ap.add_argument("--workdir", help="folder for the ngspice decks and outputs of --plot")
    args = ap.parse_args(argv)

    status = 0
    if args.check or not args.plot:
        for name, ch in CHANNELS.items():
            fr = fit_channel(name)
            text = netlist(fr)
            fg = figures(fr)
            path = HERE / ch["file"]
            print(f"{ch['subckt']}: fitted loss {fg['loss_1.5']:.3f} dB at 1.5 GHz "
                  f"(target {ch['loss_db']:.1f}); {fg['loss_0.75']:.3f} dB at 0.75 GHz, "
                  f"{fg['loss_3']:.3f} dB at 3 GHz, {fg['loss_6']:.3f} dB at 6 GHz; "
                  f"max |S11| {fg['max_s11_db']:.1f} dB; max magnitude error "
                  f"{fg['max_mag_err_db']:.3f} dB (50 MHz-6 GHz); phase off pure delay "
                  f"<= {fg['max_phase_dev_rad']:.2f} rad; delay {fr['td_ladder'] * 1e12:.1f} ps "
                  f"ladder + {fr['td_t'] * 1e12:.1f} ps T = {fr['delay'] * 1e9:.3f} ns; "
                  f"group delay at 1.5 GHz {fg['group_delay_1p5'] * 1e9:.3f} ns")
            if args.check:
                old = path.read_text() if path.is_file() else None
                why = same_fit(name, old, fr)
                if why:
                    print(f"CHECK FAILED: {path.relative_to(ROOT)} differs from a fresh fit: {why}")
                    status = 1
                else:
                    print(f"check ok: {path.relative_to(ROOT)}")
            else:
                path.write_text(text)
                print(f"wrote {path.relative_to(ROOT)}")
    if args.plot and not args.check:
        png = Path(args.plot)
        if args.workdir:
            res = plot(png, Path(args.workdir))
        else:
            with tempfile.TemporaryDirectory() as tmp:
                res = plot(png, Path(tmp))
        for name, r in res.items():
            ch = CHANNELS[name]
            f, s21 = r["f"], r["s21"]
            cm = r["compare"]
            print(f"{ch['subckt']} (ngspice AC): loss " + ", ".join(
                f"{chanlib.loss_db_at(f, s21, f0):.3f} dB at {f0 / 1e9:g} GHz"
                for f0 in (0.75e9, 1.5e9, 3e9)))
            print(f"{ch['subckt']} pulse: peak {cm['peak_spice'] * 1e3:.2f} mV ngspice vs "
                  f"{cm['peak_fft'] * 1e3:.2f} mV FFT ({cm['peak_rel_err'] * 100:+.2f} %), "
                  f"peak time {cm['tpeak_spice'] * 1e12:.1f} vs {cm['tpeak_fft'] * 1e12:.1f} ps "
                  f"({cm['tpeak_diff'] * 1e12:+.1f} ps), max difference "
                  f"{cm['max_abs_diff_rel_peak'] * 100:.2f} % of peak")
        try:
            shown = png.resolve().relative_to(ROOT)
        except ValueError:
            shown = png
        print(f"wrote {shown}")
    return status


if __name__ == "__main__":
    sys.exit(main())
