#!/usr/bin/env python3
"""Bench `clkbuf_load`: the duty error of one tx_clkbuf's y in its lane load (the block alone).

The block under test, xdut, is the phase-0 tx_clkbuf from $SIGNOFF_NETLIST (the schematic, or the
extracted layout: flat, same ports; no inner net of the block is probed). It runs from its own
supply source of the corner's vdd (vdut), whose mean current gives the block's power.

Sources: four 750 MHz phases (period 4/3 ns), each a PULSE of 0-100 % transitions of 40 ps
(EDGE_S), high for half the period less one edge, into a kit sky130_fd_sc_hd__clkinv_4, whose
output is a tx_clkbuf's input a (the lane's bench phases ph0..ph270 come from the same kit cell).
Phase k (0, 90, 180, 270) is delayed by k / 360 of the period. The phase-0 inverter reaches xdut's
a through a 0 V source (vin), whose current over each rising edge of a gives the charge that a
draws (cin_a_ff = charge / vdd).

Loads, as the lane wires them and with its balancing dummies (circuits/tx_lane.spice: four
tx_clkbuf, both tx_mux4to1 on the four y outputs c0..c270):
  - y: the clock pins of the two tx_mux4to1 on that phase (pin c0 of mux ym1 and of mux ym2, whose
    c90, c180, c270 pins take the y outputs of the other three tx_clkbuf: the lane's main and post
    muxes), plus the route to them: about 200 um of metal2 at about 0.15 fF/um (a minimum-width
    track with neighbours, nominal), 30 fF nominal, drawn here as a kit capacitor of that estimate,
    a sky130_fd_pr__cap_mim_m3_1 of ROUTE_MIM_SIDE_UM square (route_cap_ff prints what it is at
    this corner, measured on a copy of it charged by a ramp; it follows the kit's cap corner, as a
    wire does).
  - yb: a load equal to y's (the balanced lane, in which dummy loads give every yb the load of
    its y): the same pin of two more tx_mux4to1 (bm1, bm2, whose other pins take the other three
    yb outputs, so that they run as the lane's muxes run, half a period later) and the same route
    capacitor.
The other three tx_clkbuf (x90, x180, x270, the same netlist as xdut) are loaded the same way,
so that the pins next to xdut's on each mux switch as in the lane. Each mux's data inputs a0..a3
are 1, 0, 1, 0 from DC levels through kit sky130_fd_sc_hd__inv_2 (its output then switches every
window); the muxes' outputs are left open (they are loads here, not under test). tx_mux4to1 is
circuits/tx_mux4to1.spice while it is a schematic; once it is drawn (layout/extract/tx_mux4to1.toml
exists) the bench includes its extraction build/layout/tx_mux4to1.extracted.spice and fails with
a message when that file is missing.

One transient of SETTLE_PERIODS + N_PERIODS periods (maximum step MAX_STEP_S); the figures come
from the N_PERIODS whole periods of y that start after SETTLE_PERIODS, every crossing at vdd/2
interpolated linearly between time points:
  duty_err_ps       mean over those periods of |t_high - t_low| / 2 of y (t_high from a rising
                    crossing to the next falling one, t_low from there to the next rising one);
  duty_err_a_ps     the same of a (what the source brings);
  delay_rise_ps, delay_fall_ps   a's crossing to y's next crossing of the same direction, means;
  skew_rise_ps      yb's falling crossing minus y's rising crossing, mean (yb late: positive);
  skew_fall_ps      yb's rising crossing minus y's falling crossing, mean;
  power_mw          mean power drawn from vdut over those periods (the block and what it charges);
  cin_a_ff          charge into a over its rising edges / vdd, mean;
  route_cap_ff      the route capacitor's capacitance at this corner.
Exits non-zero with a message when a simulation fails, a table is missing, garbled or truncated,
fewer crossings than the periods need are found, or a figure is not a finite number.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from txlane import measure, spice, timegrid, wave  # noqa: E402

BENCH = "clkbuf_load"
PERIOD_S = 4e-9 / 3                   # 750 MHz
EDGE_S = 40e-12                       # the phases' PULSE transitions (0-100 %)
PHASES = (0, 90, 180, 270)
SETTLE_PERIODS = 2
N_PERIODS = 8                         # the row asks for at least 8
MAX_STEP_S = 3e-12                    # largest step (and .tran step): docs/convergence-driver-benches.md
T_STOP_S = (SETTLE_PERIODS + N_PERIODS + 1.2) * PERIOD_S
ROUTE_MIM_SIDE_UM = 3.7               # about 30 fF at tt: 200 um of metal2 at 0.15 fF/um
ROUTE_NOMINAL_F = 30e-15
MIM = "sky130_fd_pr__cap_mim_m3_1"
CLKINV = "sky130_fd_sc_hd__clkinv_4"
INV = "sky130_fd_sc_hd__inv_2"
MUX_DATA = (1, 0, 1, 0)               # a0..a3 of every load mux
MUX_SCHEMATIC = ROOT / "circuits" / "tx_mux4to1.spice"
MUX_DRAWN_CONFIG = ROOT / "layout" / "extract" / "tx_mux4to1.toml"
MUX_EXTRACTED = ROOT / "build" / "layout" / "tx_mux4to1.extracted.spice"
VECTORS = ["v(a)", "v(y)", "v(yb)", "i(vdut)", "i(vin)", "v(cr)", "i(vcr)"]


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


def _suffix(phase):
    return "" if phase == 0 else str(phase)


def deck_text(corner, mux_file, tmax=MAX_STEP_S, reltol=None):
    # every PULSE time on the source grid (txlane/timegrid.py), printed at 17 digits: one phase's
    # corners and the next phases' coincide by design and are then the same number in the deck
    f = timegrid.fmt
    width_s = PERIOD_S / 2 - EDGE_S
    lines = [f"* {BENCH}: one tx_clkbuf (phase 0) in its lane load, corner {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {mux_file}",
             "vdut vddc 0 {vdd}", "vclk vddk 0 {vdd}", "vmux vddm 0 {vdd}", "vsrc vdds 0 {vdd}"]
    for phase in PHASES:
        s = _suffix(phase)
        delay_s = 100e-12 + PERIOD_S * phase / 360
        # the kit inverter inverts: its input is low while the phase is to be high
        lines += [f"vp{phase} p{phase} 0 pulse({{vdd}} 0 {f(delay_s)} {f(EDGE_S)} {f(EDGE_S)} "
                  f"{f(width_s)} {f(PERIOD_S)})",
                  f"xsrc{phase} p{phase} 0 0 vdds vdds ai{phase} {CLKINV}"]
        if phase == 0:
            lines += ["vin ai0 a 0", "xdut a y yb vddc 0 tx_clkbuf"]
        else:
            lines += [f"x{phase} ai{phase} y{s} yb{s} vddk 0 tx_clkbuf"]
        for out in (f"y{s}", f"yb{s}"):
            lines += [f"xcr_{out} {out} 0 {MIM} w={ROUTE_MIM_SIDE_UM:g} l={ROUTE_MIM_SIDE_UM:g}"]
    for k, bit in enumerate(MUX_DATA):
        lines += [f"vd{k} nd{k} 0 dc {'0' if bit else '{vdd}'}",
                  f"xd{k} nd{k} 0 0 vdds vdds d{k} {INV}"]
    data = " ".join(f"d{k}" for k in range(4))
    for m in (1, 2):
        lines += [f"xym{m} {data} y y90 y180 y270 ym{m}o ym{m}ob vddm 0 tx_mux4to1",
                  f"xbm{m} {data} yb yb90 yb180 yb270 bm{m}o bm{m}ob vddm 0 tx_mux4to1"]
    # a copy of the route capacitor, charged by a ramp of one edge, for route_cap_ff
    lines += [f"vcr cr 0 pulse(0 {{vdd}} {f(50e-12)} {f(EDGE_S)} {f(EDGE_S)} {f(1e-9)} {f(2e-9)})",
              f"xcrm cr 0 {MIM} w={ROUTE_MIM_SIDE_UM:g} l={ROUTE_MIM_SIDE_UM:g}"]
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
    y_per = periods_after(crossings(t, table["v(y)"], half, "rise"),
                          crossings(t, table["v(y)"], half, "fall"), t_start, N_PERIODS)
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
    yb_rise = crossings(t, table["v(yb)"], half, "rise")
    yb_fall = crossings(t, table["v(yb)"], half, "fall")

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
    # vin runs from the source inverter's output into a: positive current charges a
    q_a = edge_charge(t, table["i(vin)"], a_r - 2 * EDGE_S, PERIOD_S / 2 - EDGE_S)
    q_route = edge_charge(t, -table["i(vcr)"], [0.0], 50e-12 + 2 * EDGE_S + 0.3e-9)[0]
    v_route = float(np.interp(50e-12 + 2 * EDGE_S + 0.3e-9, t, table["v(cr)"]))
    ps = 1e12
    return {
        "duty_err_ps": duty_error(y_per) * ps,
        "duty_err_a_ps": duty_error(a_per) * ps,
        "delay_rise_ps": float(np.mean(delay_rise)) * ps,
        "delay_fall_ps": float(np.mean(delay_fall)) * ps,
        "skew_rise_ps": float(np.mean(skew_rise)) * ps,
        "skew_fall_ps": float(np.mean(skew_fall)) * ps,
        "power_mw": power * 1e3,
        "cin_a_ff": float(np.mean(q_a)) / vdd * 1e15,
        "route_cap_ff": q_route / v_route * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tmax", type=float, default=MAX_STEP_S, help="largest time step (s), "
                        "for accuracy checks of the bench itself")
    parser.add_argument("--reltol", type=float, default=None, help="the deck's own reltol "
                        "(default: the sign-off header's), for accuracy checks")
    args = parser.parse_args(argv)
    corner = spice.corner_from_env()
    mux_file, mux_kind = mux_netlist()
    deck = corner.folder / f"{BENCH}.sp"
    deck.write_text(deck_text(corner, mux_file, args.tmax, args.reltol))
    spice.run(deck, corner.folder)
    table = wave.read_table(corner.folder / f"{BENCH}.dat", VECTORS, t_stop=T_STOP_S)
    figures = figures_from(table, corner.vdd)
    print(f"{BENCH}: corner {corner.name}, vdd {corner.vdd:g} V; tx_clkbuf from "
          f"{spice.netlist_kind(corner.netlist)}; load muxes tx_mux4to1 {mux_kind} "
          f"({mux_file.relative_to(ROOT)}); route capacitor {MIM} {ROUTE_MIM_SIDE_UM:g} um square "
          f"({ROUTE_NOMINAL_F * 1e15:g} fF nominal); {N_PERIODS} periods after {SETTLE_PERIODS}")
    (corner.folder / f"{BENCH}_result.json").write_text(json.dumps(
        {"corner": corner.name, "figures": figures, "mux": mux_kind}, indent=1))
    print("\n".join(figure_line(name, value) for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    spice.bench_main(BENCH, main)
