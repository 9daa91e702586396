#!/usr/bin/env python3
"""Bench `clkbuf_load`: the duty error of one tx_clkbuf's y on the lane's own clock net, and the
overlap of the clock pairs that tx_div4 and tx_mux16to4 make from it.

The block under test, xdut, is the phase-0 tx_clkbuf from $SIGNOFF_NETLIST (the schematic, or the
extracted layout: flat, same ports; no inner net of the block is probed). It runs from its own
supply source of the corner's vdd (vdut), whose mean current gives the block's power.

Sources: four 750 MHz phases (period 4/3 ns), each a PULSE from 0 to vdd with 0-100 % transitions
of EDGE_S, through a kit resistor (SOURCE_RES, a res_high_po of SOURCE_RES_L_UM, a few hundred ohm:
the source impedance, which follows the kit's resistor corner) into the input a of a tx_clkbuf;
a's 20-80 % rise is about 27 ps (edge_a_ps), that of a 40 ps 0-100 % edge. Phase k (0, 90, 180,
270) is delayed by k / 360 of the period. The phase-0 resistor reaches xdut's a through a 0 V
source (vin), whose current over each rising edge of a gives the charge that a draws (cin_a_ff =
charge / vdd). The pulse is high for half the period less one edge plus a correction: a's own
waveform is not quite symmetric (the buffer's input load, A1's gate through its transmission gate,
takes more charge on one edge than on the other, about 1 ps of duty error at a), so a calibration
run first (phase 0's source into one tx_clkbuf whose outputs each carry the lane's route
capacitor and CAL_DUMMIES dummies, CAL_PERIODS periods) measures a's signed duty error, and every
phase's high time is lengthened by minus that, on the source grid. The bench refuses a run in
which a's own duty error is still over DUTY_A_MAX_PS (the row asks for a at 50 % within 0.5 ps).

Loads: the lane's clock nets as circuits/tx_lane.spice wires them, read from that file
(txlane/lanetop.py), not copied: the four tx_clkbuf drive c0..c270 (y) and c0b..c270b (yb), and
  - every card of the lane top whose model is tx_mux4to1, tx_div4 or tx_mux16to4 (both 4:1 muxes,
    the divider and the 16:4 mux, as the lane wires them; their supplies renamed to this bench's
    sources, vss to 0);
  - every route capacitor and dummy gate load (tx_clkdummy) on a clock net (lanetop.
    clock_load_cards). The dummies of one net are written as the devices of circuits/
    tx_clkdummy.spice with m = their count (the same parallel devices; an X line's m= on the
    cell itself would reach only one dummy).
  So c0 carries the routes, pin c0 of both tx_mux4to1, tx_mux16to4's ck and tx_div4's ck, c0b
  their ckb pins and its dummies, c90..c270b their muxes' pins and dummies.
tx_mux4to1 is its extraction build/layout/tx_mux4to1.extracted.spice once drawn (layout/extract/
tx_mux4to1.toml exists; the bench fails with a message when the file is missing), else its
schematic; tx_div4, tx_mux16to4 and tx_clkdummy are their schematics (circuits/). Around them:
the 16:4 mux's data d0..d15 from two DC levels through kit sky130_fd_sc_hd__inv_2 (d(4k+i) = 1
for even k: every stream alternates 1, 0 from load to load), ld into one kit inv_2 (the logic's
clock buffer, as in the lane bench), the 4:1 muxes' data are the 16:4 mux's streams and their
outputs are left open (loads here, not under test).

One transient of SETTLE_PERIODS + N_PERIODS periods and a little more (maximum step MAX_STEP_S, 8
ps: it gave duty_err_ps 0.622 and its signed value -0.013 ps at tt where 5 ps gave 0.608 / 0.079,
3 ps 0.584 / 0.111 and a converged run, 1.5 ps and reltol 1e-4, 0.585 / 0.124, the overlap
figures within 0.05 ps of the converged run's at every step; at tt, with the tx_clkbuf of
8182861 and an earlier tx_mux16to4 splitter of the same branch, runs of this bench with --tmax
and --reltol, not kept; 8 ps costs 37 CPU s there against 48 s at 5 ps); the figures come from the N_PERIODS whole periods of y (c0) that start after
SETTLE_PERIODS, every crossing at vdd/2 interpolated linearly between time points:
  duty_err_ps       mean over those periods of |t_high - t_low| / 2 of y (t_high from a rising
                    crossing to the next falling one, t_low from there to the next rising one);
  duty_signed_ps    the mean of (t_high - t_low) / 2 of y, signed;
  duty_err_a_ps     the same as duty_err_ps of a (what the source brings, after the calibration);
  edge_a_ps         a's mean 20-80 % rise time;
  delay_rise_ps, delay_fall_ps   a's crossing to y's next crossing of the same direction, means;
  skew_rise_ps      yb's falling crossing minus y's rising crossing, mean (yb late: positive);
  skew_fall_ps      yb's rising crossing minus y's falling crossing, mean;
  power_mw          mean power drawn from vdut over those periods (the block and what it charges);
  cin_a_ff          charge into a over its rising edges / vdd, mean;
  route_cap_ff      the lane's route capacitor (its card on c0) at this corner, measured on a copy
                    of it charged by a ramp;
  overlap_GROUP_ps, underlap_GROUP_ps  for each clock pair that the blocks make from ck (OVERLAP_
                    PAIRS: tx_div4's ckt/ckc, tx_mux16to4's ckr/ckrb and ckl/cklb), the longest
                    time in those periods for which the pair is both above vdd/2 (overlap) and
                    both below it (underlap), at either edge (0 when it never is).
Exits non-zero with a message when a simulation fails, a table is missing, garbled or truncated,
fewer crossings than the periods need are found, a's duty error is over DUTY_A_MAX_PS, or a
figure is not a finite number.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from txlane import lanetop, measure, spice, timegrid, wave  # noqa: E402

BENCH = "clkbuf_load"
PERIOD_S = 4e-9 / 3                   # 750 MHz
EDGE_S = 40e-12                       # the phases' PULSE transitions (0-100 %), before the resistor
PHASES = (0, 90, 180, 270)
SETTLE_PERIODS = 1
N_PERIODS = 8                         # the row asks for at least 8
MAX_STEP_S = 8e-12                    # largest step (and .tran step): checked against 5 and 3 ps and a
                                      # converged run (1.5 ps, reltol 1e-4) in the module docstring
T_STOP_S = (SETTLE_PERIODS + N_PERIODS + 0.6) * PERIOD_S
SOURCE_RES = "sky130_fd_pr__res_high_po_1p41"
SOURCE_RES_L_UM = 1.2
DUTY_A_MAX_PS = 0.5
CAL_PERIODS = 4                       # the calibration run's measured periods (after SETTLE_PERIODS)
CAL_DUMMIES = 12                      # its load on each output: the route and this many dummies (about
                                      # the lane's pins on c0), a load for a's waveform only
CAL_VECTORS = ["v(a)"]
MIM = "sky130_fd_pr__cap_mim_m3_1"
INV = "sky130_fd_sc_hd__inv_2"
LANE_BLOCKS = ("tx_mux4to1", "tx_div4", "tx_mux16to4")
DATA_HIGH = lambda k, i: k % 2 == 0
# the lane's supplies, renamed to this bench's sources (vddc: the divider's, with the clock buffers in
# the lane; the buffers here have their own sources)
SUPPLY_RENAME = {"vss": "0", "vddc": "vddv", "vdds": "vdds"}
MUX_SCHEMATIC = ROOT / "circuits" / "tx_mux4to1.spice"
MUX_DRAWN_CONFIG = ROOT / "layout" / "extract" / "tx_mux4to1.toml"
MUX_EXTRACTED = ROOT / "build" / "layout" / "tx_mux4to1.extracted.spice"
SCHEMATICS = [ROOT / "circuits" / f"{c}.spice" for c in ("tx_div4", "tx_mux16to4", "tx_clkdummy")]
DUMMY = ROOT / "circuits" / "tx_clkdummy.spice"
# clock pairs made inside the blocks: (figure group, net following ck, its complement)
OVERLAP_PAIRS = (("div4", "v(xdiv.ckt)", "v(xdiv.ckc)"),
                 ("mux16_fast", "v(xmux16.ckf)", "v(xmux16.ckfb)"),
                 ("mux16_retime", "v(xmux16.ckr)", "v(xmux16.ckrb)"),
                 ("mux16_bank", "v(xmux16.ckl)", "v(xmux16.cklb)"))
VECTORS = (["v(a)", "v(c0)", "v(c0b)", "i(vdut)", "i(vin)", "v(cr)", "i(vcr)"]
           + [v for _, t, c in OVERLAP_PAIRS for v in (t, c)])


# ----------------------------------------------------------------------------- pure functions

def crossings(t, v, level, direction):
    """Times (s) at which v crosses level going up (direction "rise") or down ("fall"), linear
    between points. A sample exactly at level counts once, with the side it leaves to. Raises
    ValueError on arrays of other shapes or values that are not finite."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"time of shape {t.shape} against values of shape {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a time or a value is not a finite number")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r} is not rise or fall")
    above = v >= level if direction == "rise" else v > level
    if direction == "rise":
        idx = np.flatnonzero(~above[:-1] & above[1:])
    else:
        idx = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def periods_after(rises, falls, t_start, count):
    """[(rise, fall, next rise)] of the first `count` whole periods whose rise comes at or after
    t_start: each fall is the first after its rise and comes before the next rise. Raises
    ValueError when fewer are found or the crossings do not alternate."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    start = rises[rises >= t_start]
    if len(start) < count + 1:
        raise ValueError(f"{len(start)} rising crossings after {t_start:.6g} s where {count + 1} "
                         f"are needed for {count} periods")
    result = []
    for k in range(count):
        r0, r1 = start[k], start[k + 1]
        inside = falls[(falls > r0) & (falls < r1)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling crossings between the rising ones at "
                             f"{r0:.6g} and {r1:.6g} s: the waveform does not alternate")
        result.append((float(r0), float(inside[0]), float(r1)))
    return result


def duty_error(periods):
    """Mean over the periods of |t_high - t_low| / 2 (s): periods as periods_after() gives."""
    if not periods:
        raise ValueError("no period to measure")
    values = [abs((f - r0) - (r1 - f)) / 2 for r0, f, r1 in periods]
    return float(np.mean(values))


def next_after(times, events):
    """For each event, the first of times after it. Raises ValueError when one has none."""
    times = np.asarray(times, dtype=float)
    out = []
    for e in events:
        later = times[times > e]
        if not len(later):
            raise ValueError(f"no crossing after {e:.6g} s")
        out.append(float(later[0]))
    return np.array(out)


def edge_charge(t, i, starts, span):
    """Integral of i over [s, s + span] for each start s (trapezoidal, ends interpolated): the
    charge (C) that each edge carries. Raises ValueError on an interval outside the record."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    out = []
    for s in starts:
        t0, t1 = s, s + span
        if t0 < t[0] or t1 > t[-1]:
            raise ValueError(f"interval [{t0:.6g}, {t1:.6g}] s outside the record")
        inner = (t > t0) & (t < t1)
        times = np.concatenate([[t0], t[inner], [t1]])
        values = np.concatenate([np.interp([t0], t, i), i[inner], np.interp([t1], t, i)])
        out.append(float(np.trapezoid(values, times)))
    return np.array(out)


def figure_line(name, value, digits=3):
    """'name = value', refusing a value that is not a finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {name} is {value!r}, not a finite number")
    return f"{name} = {value:.{digits}f}"


def overlap_times(t, v_true, v_comp, level, t0, t1):
    """(overlap, underlap) in s: the longest stretch within [t0, t1] in which a clock and its
    complement are both above `level` (overlap) and both below it (underlap), 0 when there is none.
    Measured on the record's points with each stretch's ends interpolated at the crossings. Raises
    ValueError on arrays of other shapes, values that are not finite, or a window without points."""
    t = np.asarray(t, dtype=float)
    a = np.asarray(v_true, dtype=float)
    b = np.asarray(v_comp, dtype=float)
    if t.ndim != 1 or t.shape != a.shape or t.shape != b.shape:
        raise ValueError("time and the two clocks differ in shape")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a clock value is not a finite number")
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 2:
        raise ValueError(f"no points between {t0:.6g} and {t1:.6g} s")
    # a fine common grid, so that both clocks' crossings are placed to well under 0.1 ps
    grid = np.arange(t0, t1, 0.05e-12)
    ga, gb = np.interp(grid, t, a), np.interp(grid, t, b)
    result = []
    for both in ((ga > level) & (gb > level), (ga < level) & (gb < level)):
        longest, run = 0, 0
        for flag in both:
            run = run + 1 if flag else 0
            longest = max(longest, run)
        result.append(longest * 0.05e-12)
    return tuple(result)


def rise_time(t, v, lo, hi, t_start):
    """Mean lo-to-hi rise time (s) of the rising edges after t_start: each rise's hi crossing less
    the lo crossing before it. Raises ValueError when none is found."""
    up_lo, up_hi = crossings(t, v, lo, "rise"), crossings(t, v, hi, "rise")
    out = []
    for th in up_hi[up_hi > t_start]:
        before = up_lo[up_lo < th]
        if len(before):
            out.append(th - before[-1])
    if not out:
        raise ValueError("no rising edge to time")
    return float(np.mean(out))


# ----------------------------------------------------------------------------- the deck

def mux_netlist():
    """The tx_mux4to1 file to include: its extraction once it is drawn, else its schematic."""
    if MUX_DRAWN_CONFIG.is_file():
        if not MUX_EXTRACTED.is_file():
            raise spice.BenchError(f"tx_mux4to1 is drawn ({MUX_DRAWN_CONFIG.relative_to(ROOT)}) "
                                   f"but {MUX_EXTRACTED} is missing: run make extract")
        return MUX_EXTRACTED, "extracted"
    if not MUX_SCHEMATIC.is_file():
        raise spice.BenchError(f"{MUX_SCHEMATIC} is missing")
    return MUX_SCHEMATIC, "schematic"


def dummy_devices():
    """The device cards of .subckt tx_clkdummy (words), its ports a, vdd, vss as named there."""
    cards, inside = [], False
    for line in DUMMY.read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "tx_clkdummy"]:
            if words[2:] != ["a", "vdd", "vss"]:
                raise spice.BenchError(f"{DUMMY}: tx_clkdummy's ports are {words[2:]}, not a vdd vss")
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            cards.append(words)
    if not cards:
        raise spice.BenchError(f"{DUMMY}: no devices in tx_clkdummy")
    return cards


def lane_load_lines(lane=lanetop.LANE_TOP):
    """The lane's clock-net loads as deck lines: its blocks' cards (LANE_BLOCKS, with the data nets
    d(4k+i) tied to dh for even k and dl for odd k and the supplies renamed), its route capacitors,
    and its dummies, merged per net into the dummy's devices with m = the count. Returns (lines,
    the route card on c0 as words, {net: dummy count})."""
    data = {f"d{4 * k + i}": ("dh" if DATA_HIGH(k, i) else "dl") for k in range(4) for i in range(4)}
    rename = {**SUPPLY_RENAME, **data}
    lines, blocks = [], {b: 0 for b in LANE_BLOCKS}
    for words in lanetop.lane_cards(lane):
        model = [w for w in words[1:] if "=" not in w][-1]
        if model in LANE_BLOCKS:
            blocks[model] += 1
            lines.append(" ".join(rename.get(w, w) for w in words))
    if blocks != {"tx_mux4to1": 2, "tx_div4": 1, "tx_mux16to4": 1}:
        raise spice.BenchError(f"{lane}: expected two tx_mux4to1, one tx_div4 and one tx_mux16to4, "
                               f"found {blocks}")
    counts, route_c0 = {}, None
    for net, words in lanetop.clock_load_cards(lane, rename={"vss": "0", "vdds": "vdds"}):
        if words[-1] == "tx_clkdummy" or "tx_clkdummy" in words:
            counts[net] = counts.get(net, 0) + 1
        else:
            lines.append(" ".join(words))
            if net == "c0":
                route_c0 = words
    if route_c0 is None:
        raise spice.BenchError(f"{lane}: no route capacitor on c0")
    ports = {"a": None, "vdd": "vdds", "vss": "0"}
    for net, n in sorted(counts.items()):
        for k, card in enumerate(dummy_devices()):
            nodes = [net if w == "a" else ports.get(w, w) for w in card[1:5]]
            lines.append(" ".join([f"{card[0]}_{net}_{k}"] + nodes + card[5:] + [f"m={n}"]))
    return lines, route_c0, counts


def _names(phase):
    s = "" if phase == 0 else str(phase)
    return f"c{phase}", f"c{phase}b", s


def source_lines(phase, width_corr_s):
    """The PULSE of one phase and its source resistor into ai<phase>: high for half the period less
    one edge plus width_corr_s (the calibration's correction, on the grid)."""
    f = timegrid.fmt
    width_s = timegrid.at(PERIOD_S / 2 - EDGE_S) + timegrid.at(width_corr_s)
    delay_s = 100e-12 + PERIOD_S * phase / 360
    return [f"vp{phase} p{phase} 0 pulse(0 {{vdd}} {f(delay_s)} {f(EDGE_S)} {f(EDGE_S)} "
            f"{f(width_s)} {f(PERIOD_S)})",
            f"xrs{phase} p{phase} ai{phase} 0 {SOURCE_RES} l={SOURCE_RES_L_UM:g}"]


def calibration_deck_text(corner, route_c0, tmax=MAX_STEP_S):
    """The calibration run: phase 0's source into one tx_clkbuf whose y and yb each carry the
    route capacitor and CAL_DUMMIES dummies, SETTLE_PERIODS + CAL_PERIODS periods; a's own duty
    error there sets the pulse width of the main run (calibration_correction)."""
    f = timegrid.fmt
    params = [w for w in route_c0 if "=" in w]
    lines = [f"* {BENCH} calibration: phase 0's source into one tx_clkbuf, corner {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}", "vdut vddc 0 {vdd}",
             "vser vdds 0 {vdd}"] + source_lines(0, 0.0) + ["vin ai0 a 0", "xdut a c0 c0b vddc 0 tx_clkbuf"]
    for net in ("c0", "c0b"):
        lines.append(f"xcr_{net} {net} 0 {MIM} " + " ".join(params))
        for k, card in enumerate(dummy_devices()):
            ports = {"a": net, "vdd": "vdds", "vss": "0"}
            nodes = [ports.get(w, w) for w in card[1:5]]
            lines.append(" ".join([f"{card[0]}_{net}_{k}"] + nodes + card[5:] + [f"m={CAL_DUMMIES}"]))
    t_stop = (SETTLE_PERIODS + CAL_PERIODS + 1.2) * PERIOD_S
    lines += [f".tran {tmax:.6g} {f(t_stop)} 0 {tmax:.6g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "run", f"wrdata {BENCH}_cal.dat " + " ".join(CAL_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def signed_duty_error(periods):
    """Mean over the periods of (t_high - t_low) / 2 (s), signed: periods as periods_after() gives."""
    if not periods:
        raise ValueError("no period to measure")
    return float(np.mean([((f - r0) - (r1 - f)) / 2 for r0, f, r1 in periods]))


def calibration_correction(table, vdd):
    """The pulse width correction (s, on the grid) that cancels a's own signed duty error in the
    calibration run's table: a longer high time by as much as a's high time was short."""
    t, v = table["time"], table["v(a)"]
    per = periods_after(crossings(t, v, vdd / 2, "rise"), crossings(t, v, vdd / 2, "fall"),
                        100e-12 + SETTLE_PERIODS * PERIOD_S, CAL_PERIODS)
    return round(-signed_duty_error(per) * timegrid.TICKS_PER_SECOND) / timegrid.TICKS_PER_SECOND


def deck_text(corner, mux_file, tmax=MAX_STEP_S, reltol=None, lane=lanetop.LANE_TOP,
              width_corr_s=0.0):
    # every PULSE time on the source grid (txlane/timegrid.py), printed at 17 digits
    f = timegrid.fmt
    loads, route_c0, _ = lane_load_lines(lane)
    lines = [f"* {BENCH}: one tx_clkbuf (phase 0) on the lane's clock net, corner {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {mux_file}"]
    lines += [f".include {p}" for p in SCHEMATICS]
    lines += ["vdut vddc 0 {vdd}", "vclk vddk 0 {vdd}", "vdiv vddv 0 {vdd}", "vser vdds 0 {vdd}",
              "vsrc vddi 0 {vdd}"]
    for phase in PHASES:
        y, yb, _ = _names(phase)
        lines += source_lines(phase, width_corr_s)
        if phase == 0:
            lines += ["vin ai0 a 0", f"xdut a {y} {yb} vddc 0 tx_clkbuf"]
        else:
            lines += [f"xcb{phase} ai{phase} {y} {yb} vddk 0 tx_clkbuf"]
    # the 16:4 mux's data: dh = 1, dl = 0, each from a DC level through a kit inverter
    lines += ["vdh ndh 0 dc 0", f"xdh ndh 0 0 vddi vddi dh {INV}",
              "vdl ndl 0 dc {vdd}", f"xdl ndl 0 0 vddi vddi dl {INV}",
              f"xldl ld 0 0 vddi vddi ldl {INV}"]
    lines += loads
    # a copy of c0's route capacitor, charged by a ramp of one edge, for route_cap_ff
    params = [w for w in route_c0 if "=" in w]
    lines += [f"vcr cr 0 pulse(0 {{vdd}} {f(50e-12)} {f(40e-12)} {f(40e-12)} {f(1e-9)} {f(2e-9)})",
              f"xcrm cr 0 {MIM} " + " ".join(params)]
    lines += ([] if reltol is None else [f".options reltol={reltol:g}"])
    lines += [f".tran {tmax:.6g} {f(T_STOP_S)} 0 {tmax:.6g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "run", f"wrdata {BENCH}.dat " + " ".join(VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- the bench

def figures_from(table, vdd):
    """The bench's figures (dict, in ps, mW, fF) from the transient's table."""
    t = table["time"]
    half = vdd / 2
    t_start = 100e-12 + SETTLE_PERIODS * PERIOD_S
    y_per = periods_after(crossings(t, table["v(c0)"], half, "rise"),
                          crossings(t, table["v(c0)"], half, "fall"), t_start, N_PERIODS)
    a_rise = crossings(t, table["v(a)"], half, "rise")
    a_fall = crossings(t, table["v(a)"], half, "fall")
    # a's periods: those that lead y's (a's rise before y's first measured rise)
    a_per = periods_after(a_rise, a_fall, y_per[0][0] - PERIOD_S / 2, N_PERIODS)
    y_rise = np.array([p[0] for p in y_per])
    y_fall = np.array([p[1] for p in y_per])
    a_r = np.array([p[0] for p in a_per])
    a_f = np.array([p[1] for p in a_per])
    delay_rise = next_after(y_rise, a_r) - a_r
    delay_fall = next_after(y_fall, a_f) - a_f
    for name, d in (("rise", delay_rise), ("fall", delay_fall)):
        if np.any(d <= 0) or np.any(d >= PERIOD_S / 2):
            raise ValueError(f"a->y {name} delays {d.tolist()} s are not within half a period")
    yb_rise = crossings(t, table["v(c0b)"], half, "rise")
    yb_fall = crossings(t, table["v(c0b)"], half, "fall")

    def nearest(times, events):
        times = np.asarray(times)
        if not len(times):
            raise ValueError("yb has no crossing")
        return np.array([times[np.argmin(abs(times - e))] for e in events])

    skew_rise = nearest(yb_fall, y_rise) - y_rise
    skew_fall = nearest(yb_rise, y_fall) - y_fall
    if np.any(abs(skew_rise) > PERIOD_S / 4) or np.any(abs(skew_fall) > PERIOD_S / 4):
        raise ValueError("yb does not switch within a quarter period of y")
    t0, t1 = y_per[0][0], y_per[-1][2]
    power = measure.mean_power(t, table["i(vdut)"], vdd, t0, t1, convention="ngspice_branch")
    # vin runs from the source resistor into a: positive current charges a
    q_a = edge_charge(t, table["i(vin)"], a_r - 2 * EDGE_S, PERIOD_S / 2 - EDGE_S)
    q_route = edge_charge(t, -table["i(vcr)"], [0.0], 50e-12 + 2 * 40e-12 + 0.3e-9)[0]
    v_route = float(np.interp(50e-12 + 2 * 40e-12 + 0.3e-9, t, table["v(cr)"]))
    ps = 1e12
    figures = {
        "duty_err_ps": duty_error(y_per) * ps,
        "duty_signed_ps": signed_duty_error(y_per) * ps,
        "duty_err_a_ps": duty_error(a_per) * ps,
        "edge_a_ps": rise_time(t, table["v(a)"], 0.2 * vdd, 0.8 * vdd, t_start) * ps,
        "delay_rise_ps": float(np.mean(delay_rise)) * ps,
        "delay_fall_ps": float(np.mean(delay_fall)) * ps,
        "skew_rise_ps": float(np.mean(skew_rise)) * ps,
        "skew_fall_ps": float(np.mean(skew_fall)) * ps,
        "power_mw": power * 1e3,
        "cin_a_ff": float(np.mean(q_a)) / vdd * 1e15,
        "route_cap_ff": q_route / v_route * 1e15,
    }
    for group, v_true, v_comp in OVERLAP_PAIRS:
        over, under = overlap_times(t, table[v_true], table[v_comp], half, t0, t1)
        figures[f"overlap_{group}_ps"] = over * ps
        figures[f"underlap_{group}_ps"] = under * ps
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tmax", type=float, default=MAX_STEP_S, help="largest time step (s), "
                        "for accuracy checks of the bench itself")
    parser.add_argument("--reltol", type=float, default=None, help="the deck's own reltol "
                        "(default: the sign-off header's), for accuracy checks")
    args = parser.parse_args(argv)
    corner = spice.corner_from_env()
    mux_file, mux_kind = mux_netlist()
    _, route_c0, _ = lane_load_lines()
    cal_text, cal_stop = calibration_deck_text(corner, route_c0, args.tmax)
    cal = corner.folder / f"{BENCH}_cal.sp"
    cal.write_text(cal_text)
    spice.run(cal, corner.folder)
    corr = calibration_correction(wave.read_table(corner.folder / f"{BENCH}_cal.dat", CAL_VECTORS,
                                                  t_stop=cal_stop), corner.vdd)
    deck = corner.folder / f"{BENCH}.sp"
    deck.write_text(deck_text(corner, mux_file, args.tmax, args.reltol, width_corr_s=corr))
    spice.run(deck, corner.folder)
    table = wave.read_table(corner.folder / f"{BENCH}.dat", VECTORS, t_stop=T_STOP_S)
    figures = figures_from(table, corner.vdd)
    _, _, counts = lane_load_lines()
    print(f"{BENCH}: corner {corner.name}, vdd {corner.vdd:g} V; tx_clkbuf from "
          f"{spice.netlist_kind(corner.netlist)}; load muxes tx_mux4to1 {mux_kind} "
          f"({mux_file.relative_to(ROOT)}); the lane's clock nets from "
          f"{lanetop.LANE_TOP.relative_to(ROOT)} (dummies: "
          + ", ".join(f"{n} {c}" for n, c in sorted(counts.items()))
          + f"); source {SOURCE_RES} l={SOURCE_RES_L_UM:g} from a PULSE of {EDGE_S * 1e12:g} ps "
          f"edges, its high time {corr * 1e12:+.3f} ps from half a period less an edge (calibrated: "
          f"a at 50 %); {N_PERIODS} periods after {SETTLE_PERIODS}")
    (corner.folder / f"{BENCH}_result.json").write_text(json.dumps(
        {"corner": corner.name, "figures": figures, "mux": mux_kind, "width_corr_s": corr}, indent=1))
    print("\n".join(figure_line(name, value) for name, value in figures.items()))
    if figures["duty_err_a_ps"] > DUTY_A_MAX_PS:
        raise spice.BenchError(f"a's own duty error {figures['duty_err_a_ps']:.3f} ps is over "
                               f"{DUTY_A_MAX_PS} ps: the source, not the buffer, sets the figure")
    return 0


if __name__ == "__main__":
    spice.bench_main(BENCH, main)
