#!/usr/bin/env python3
"""The replica waking from sleep, on transistors: its settling and the energy of one check.

tx_logic keeps the replica asleep (rep_en = 0: legs and divider off, no static current) between
the watchdog's checks and wakes it WAKE_WAIT word clocks before a check's first probe code
(rtl/tx_cal.sv). Two decks of the replica bench's circuit (benches/replica/replica_deck.spice
without the driver section: tx_replica, rext 422 ohm with 1 pF, kit buffers on every input):

settling(header, netlist, workdir, pu, pd)
    en (rep_en) low from the operating point (the replica asleep for a long time), rising at
    T_WAKE_NS with the codes held at pu / pd and cmp_clk low, for each side (cal_pd 0 and 1). The
    comparator's input difference v(xrep.inp) - v(xrep.inn) is read against its value at the
    operating point with en = 1 and the same inputs; the result per side is the error at each
    word clock after the wake and the first time after which |error| stays below each of
    SETTLE_LEVELS_MV. The decision that ends the wake (the first probe's cmp_clk edge) comes
    WAKE_WAIT + 2 word clocks after rep_en rises.

check_energy(header, netlist, workdir, pu, pd, wake_wait, decisions_pu, decisions_pd)
    One check, awake and deciding, from the sleeping operating point: en rises, WAKE_WAIT word
    clocks later the decisions begin (cal_pd 0 for decisions_pu, then cal_pd 1 for decisions_pd,
    five word clocks each, cmp_clk high for the last three of them as tx_cal raises it), en falls
    at the check's end, then TAIL_WCLK word clocks of the turn-off. Returns the replica supply's
    energy over the whole transient (pJ) and its mean current while deciding. The codes stay at
    the held codes (a probe moves one code by one step: about 1 % of a leg's current).

Run as a script with --header and --netlist (a sign-off run folder's header.spice and netlist),
ngspice from a folder whose .spiceinit holds the kit's set-up (known-here.md), or from a bench
through these functions. Prints its figures; exits non-zero when a simulation or a measure fails.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.replica import comparator as cmp  # noqa: E402
from txlane import spice, timegrid  # noqa: E402

WORD_NS = 1e3 / 93.75            # the word clock, 93.75 MHz
T_WAKE_NS = 5.0                  # rep_en's rise in the settling deck
WAKE_SPAN_WCLK = 48              # word clocks simulated after the wake
SETTLE_LEVELS_MV = (1.0, 0.1, 0.02)
EDGE_NS = 0.05                   # the sources' edges
TMAX_NS = 0.5
DECISION_WCLK = 5                # word clocks a decision (tx_cal's handshake)
CLK_HIGH_WCLK = (2, 5)           # cmp_clk high from E+2 to E+5 word clocks after the codes' edge
TAIL_WCLK = 10                   # word clocks simulated after rep_en falls (the turn-off)


class WakeError(RuntimeError):
    """A simulation or a measure of the wake decks failed."""


def _base_deck(header, netlist):
    """The replica bench's decision deck (no driver) with its sources removed: (text, vdd)."""
    text = cmp.deck_text(header, netlist, driver=False)
    text = re.sub(r"^v(pu\d|pd\d|cal|en|clk) s_\S+ 0 pulse\(.*\)$\n", "", text, flags=re.M)
    if re.search(r"^v(pu\d|pd\d|cal|en|clk) ", text, re.M):
        raise WakeError("the replica deck's sources were not all replaced")
    head, tail = text.split("\n.control", 1)
    return head, "\n.control" + tail, cmp.header_vdd(header)


def _pwl(name, points, vdd):
    """A PWL source from [(t_ns, level 0/1), ...], each change an EDGE_NS ramp."""
    pts, last = [(0.0, points[0][1])], points[0][1]
    for t, v in points[1:]:
        if v != last:
            pts += [(t, last), (t + EDGE_NS, v)]
            last = v
    body = " ".join(f"{timegrid.fmt(t * 1e-9)} {vdd * v:.6g}" for t, v in pts)
    return f"v{name} s_{name} 0 pwl({body})"


def _static(name, level, vdd):
    return f"v{name} s_{name} 0 {vdd * level:.6g}"


def _code_sources(pu, pd, vdd):
    levels = cmp.input_levels(pu, pd, 0, 0)
    return [_static(src[1:], lv, vdd) for src, lv in levels.items() if src.startswith(("vpu", "vpd"))]


def _run(deck, folder, tag):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{tag}.spice"
    path.write_text(deck)
    try:
        log = spice.run(path, folder, log_name=f"{tag}.log", timeout_s=1800)
    except Exception as error:   # spice.run raises on a failed run
        raise WakeError(f"{tag}: {error}") from None
    return log


def _table(path, names):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise WakeError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10:
        raise WakeError(f"{path}: no transient table")
    cols = Path(path).read_text().splitlines()[0].split()
    return {n: data[:, cols.index(n)] for n in names if n in cols} | {"time": data[:, 0]}


def settling(header, netlist, workdir, pu, pd):
    """Per side {cal_pd: {"op_mv", "err_mv_at_wclk": [...], "settle_ns": {level: t}}}."""
    head, tail, vdd = _base_deck(header, netlist)
    t_stop = T_WAKE_NS + WAKE_SPAN_WCLK * WORD_NS
    out = {}
    for cal_pd in (0, 1):
        src = _code_sources(pu, pd, vdd) + [
            _static("cal", cal_pd, vdd), _static("clk", 0, vdd),
            f"ven s_en 0 pulse({vdd:.6g} {vdd:.6g} 1n 50p 50p 1 2)"]
        tag = f"wake_cal{cal_pd}"
        # The operating point awake (en = 1), then en stepped from 0 at T_WAKE_NS: the transient
        # starts from the operating point with en = 0 (asleep for a long time).
        ctl = "\n".join([
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            "op", "let dop = v(xrep.inp) - v(xrep.inn)", "print dop",
            cmp.pulse_alter("ven", 0.0, vdd, T_WAKE_NS * 1e-9),
            f"tran 0.1n {t_stop:.6g}n 0 {TMAX_NS}n",
            f"wrdata {tag}.dat v(xrep.inp) v(xrep.inn) i(vvdd) v(xrep.ref) v(rext)",
            "rusage all", ".endc", ".end"])
        deck = head + "\n" + "\n".join(src) + "\n" + ctl + "\n"
        log = _run(deck, workdir, tag)
        m = re.search(r"^dop\s*=\s*([0-9.eE+-]+)", log, re.M)
        if not m:
            raise WakeError(f"{tag}: no operating-point difference in the log")
        d_op = float(m.group(1))
        tab = _table(Path(workdir) / f"{tag}.dat", ["v(xrep.inp)", "v(xrep.inn)"])
        t = tab["time"] * 1e9
        err = (tab["v(xrep.inp)"] - tab["v(xrep.inn)"] - d_op) * 1e3
        after = t >= T_WAKE_NS
        settle = {}
        for level in SETTLE_LEVELS_MV:
            bad = np.flatnonzero(after & (np.abs(err) > level))
            settle[level] = (t[bad[-1]] - T_WAKE_NS) if bad.size else 0.0
            if bad.size and bad[-1] == len(t) - 1:
                settle[level] = None    # not settled within the span
        at = [float(np.interp(T_WAKE_NS + k * WORD_NS, t, err)) for k in range(WAKE_SPAN_WCLK + 1)]
        out[cal_pd] = {"op_mv": d_op * 1e3, "err_mv_at_wclk": at, "settle_ns": settle}
    return out


def check_energy(header, netlist, workdir, pu, pd, wake_wait, decisions_pu, decisions_pd):
    """{"awake_wclk", "check_pj", "awake_ma"}: the replica's supply energy of one check."""
    deck, awake = check_deck(header, netlist, pu, pd, wake_wait, decisions_pu, decisions_pd)
    log = _run(deck, workdir, "check_energy")
    vdd = cmp.header_vdd(header)
    vals = {}
    for name in ("q_check", "i_awake"):
        m = re.search(rf"^{name}\s*=\s*([0-9.eE+-]+)", log, re.M)
        if not m:
            raise WakeError(f"check_energy: no {name} in the log")
        vals[name] = float(m.group(1))
    # The supply's current flows into its + node: the replica draws -i(vvdd). The sleeping
    # replica's leakage over these 1.1 us (about 0.1 uW at tt) is left in: under 1e-3 pJ.
    check_pj = -vals["q_check"] * vdd * 1e12
    if not check_pj > 0:
        raise WakeError(f"check_energy: the check drew {check_pj!r} pJ")
    return {"awake_wclk": awake, "check_pj": check_pj, "awake_ma": -vals["i_awake"] * 1e3}


def check_deck(header, netlist, pu, pd, wake_wait, decisions_pu, decisions_pd):
    """(deck text, awake word clocks) of one check (check_energy)."""
    if wake_wait < 1 or decisions_pu < 0 or decisions_pd < 0 or decisions_pu + decisions_pd < 1:
        raise WakeError(f"a check of wait {wake_wait} and {decisions_pu} + {decisions_pd} decisions")
    head, tail, vdd = _base_deck(header, netlist)
    n_dec = decisions_pu + decisions_pd
    awake = wake_wait + DECISION_WCLK * n_dec
    t0 = T_WAKE_NS
    t_end = t0 + awake * WORD_NS
    t_stop = t_end + TAIL_WCLK * WORD_NS
    clk, cal = [(0.0, 0)], [(0.0, 0)]
    for k in range(n_dec):
        e = t0 + (wake_wait + DECISION_WCLK * k) * WORD_NS
        if k == decisions_pu:
            cal.append((e, 1))
        clk += [(e + CLK_HIGH_WCLK[0] * WORD_NS, 1), (e + CLK_HIGH_WCLK[1] * WORD_NS, 0)]
    src = _code_sources(pu, pd, vdd) + [
        _pwl("cal", cal + [(t_end, 0)], vdd), _pwl("clk", clk, vdd),
        _pwl("en", [(0.0, 0), (t0, 1), (t_end, 0)], vdd)]
    ctl = "\n".join([
        ".control", "set num_threads=1", f"tran 0.1n {t_stop:.6g}n 0 {TMAX_NS}n",
        f"meas tran q_check integ i(vvdd) from=0 to={t_stop:.6g}n",
        f"meas tran i_awake avg i(vvdd) from={t0 + wake_wait * WORD_NS:.6g}n to={t_end:.6g}n",
        "rusage all", ".endc", ".end"])
    return head + "\n" + "\n".join(src) + "\n" + ctl + "\n", awake


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--pu", type=int, required=True)
    ap.add_argument("--pd", type=int, required=True)
    ap.add_argument("--energy", action="store_true", help="also one check's energy")
    ap.add_argument("--wake-wait", type=int, default=24)
    a = ap.parse_args(argv)
    try:
        res = settling(a.header, a.netlist, a.workdir, a.pu, a.pd)
        for side, r in res.items():
            print(f"wake cal_pd {side}: op difference {r['op_mv']:.3f} mV; settled within "
                  + ", ".join(f"{lv} mV after {('%.1f ns' % t) if t is not None else 'never'}"
                              for lv, t in r["settle_ns"].items()))
            print(f"wake cal_pd {side}: error (mV) at word clocks 0..{WAKE_SPAN_WCLK} after the wake: "
                  + " ".join(f"{e:.4g}" for e in r["err_mv_at_wclk"]))
        if a.energy:
            e = check_energy(a.header, a.netlist, a.workdir, a.pu, a.pd, a.wake_wait, 5, 5)
            print(f"check energy: {e}")
    except (WakeError, cmp.ComparatorError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
