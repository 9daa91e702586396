#!/usr/bin/env python3
"""Bench `mux_windows`: duty-cycle distortion of each of the four windows of one tx_mux4to1.

One tx_mux4to1 from $SIGNOFF_NETLIST (the schematic, or the extracted layout: flat, same ports;
no inner net of the block is probed), on its own supply source of the corner's vdd.

Phases: four bench pulses of 750 MHz (40 ps edges, half a period high, 333.3 ps apart) into four
kit sky130_fd_sc_hd__clkinv_4, whose outputs are c0, c90, c180 and c270 (the clkinv_4 is the
source impedance; nothing else loads the phase pins). Pulse k falls, and c_k rises, at
T0 + k UI + j T (cycle j, T = 1.333 ns, UI = T / 4).

Data: PRBS7 (txlane.prbs.prbs7, seed 0x7F) split over the four streams, bit 4 j + i on a_i in
cycle j, launched as tx_mux16to4 launches them: a0 and a2 change just after their phase falls (a0
on c180's rising edge, a2 on c0's), a1 and a3 one UI before their phase rises (a1 on c0's rising
edge, a3 on c180's). Each a_i is driven by a kit sky130_fd_sc_hd__inv_2 whose input, a bench PWL
with 40 ps edges holding the complement, steps LAUNCH_PS after the ideal launching edge: the
nominal clock-to-out of tx_mux16to4's retiming flops at that corner (its header's setup margins of
m1 and m3: they change about 160 / 120 / 95 ps after the phase edge that launches them at ss / tt
/ ff); the inverter adds its own delay.

Load: y into the input of one tx_predrv (its outputs unloaded: they do not load its input), the
drawn one's extraction (build/layout/tx_predrv.extracted.spice) when tx_predrv is drawn
(layout/extract/tx_predrv.toml exists; the bench fails when the extraction is missing), else its
schematic circuits/tx_predrv.spice. yb is left unloaded, as in the lane. The kit cells and the
predriver run from a second supply source of the same vdd.

Figures. The ideal time of bit n (window n mod 4 of cycle n div 4) is T0 + n UI plus half a
source edge. Every crossing of y at vdd/2 in the measured bits is matched in order to a change of
the bit stream (the count and the directions must agree; the crossings taken are those around the
measured bits shifted by a reference delay, that of the first change after three equal bits, which
must be under 3 UI, and every delay must lie within half a UI of it; y is also sampled in the
middle of every bit, one mean delay late, where it must equal the bit). For each window w,
window{w}_dcd_ps = the mean delay (against the ideal time) of the rising crossings at the starts
of window w minus that of its falling ones; window_dcd_ps = the largest magnitude of the four.
Also printed: each window's mean rising and falling delay, the crossings counted, bit_errors, and
the load of each phase and data pin (c0_load_ff .. a3_load_ff): the mean charge that its driver
puts into it (a 0 V source in series) from 150 ps before to 250 ps after each of its rising
crossings, over vdd: the gates' and the wire's capacitance as the block loads its driver; and
supply_ua, the block's mean supply current over the measured bits.

Prints "name = number" lines; exits non-zero with a message when a simulation fails, a table is
missing, garbled or truncated, a crossing is missing or extra, a bit is wrong, or a figure is not
a finite number.
"""
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from txlane import prbs, spice, timegrid, wave  # noqa: E402

BENCH = "mux_windows"
# Every source time is on one grid (txlane/timegrid.py: 1/9 ps ticks, printed with 17 digits), so
# that edges that coincide by design (one phase's fall and another's rise, a data change and a
# phase edge) are the same time in the deck, not a few fs apart (ngspice restarts its step at each
# breakpoint).
UI_S = timegrid.ui(1)                # 333.3 ps
T_S = timegrid.ui(4)                 # 1.333 ns, the 750 MHz period
EDGE_S = timegrid.at(40e-12)         # the bench pulses' edges
T0_S = timegrid.at(1.0e-9)           # pulse 0 falls here (c0 rises); cycle 0 starts
LEAD_CYCLES = 2                      # cycles not measured at the start (the flops' first loads)
MEASURED_CYCLES = 64                 # 256 bits, about 16 rising and 16 falling changes a window
TAIL_S = timegrid.at(0.5e-9)
MAXSTEP_S = 5e-12
CLKINV = "sky130_fd_sc_hd__clkinv_4"
INV = "sky130_fd_sc_hd__inv_2"
LAUNCH_PS = {"ss": 160.0, "tt": 120.0, "ff": 95.0}   # nominal, tx_mux16to4's clock-to-out
PHASES = ("c0", "c90", "c180", "c270")
PINS = PHASES + ("a0", "a1", "a2", "a3")
PROBES = ["v(y)"] + [f"v({p})" for p in PINS] + [f"i(vi{p})" for p in PHASES] + \
    [f"i(via{i})" for i in range(4)] + ["i(vmux)"]
REF_RUN = 3                          # the reference change follows this many equal bits
MAX_DELAY_UI = 3                     # its delay must be under this
LOAD_SPAN_S = (-150e-12, 250e-12)    # around a pin's rising crossing: its charge is taken here
# The launch edge of each stream: the phase whose ideal rising edge launches it.
LAUNCH_PHASE = {0: 2, 1: 0, 2: 0, 3: 2}


def bit_stream(cycles):
    """The PRBS7 bits of the run: bit 4 j + i is on a_i in cycle j."""
    return [int(b) for b in prbs.prbs7(4 * cycles)]


def predriver_file(root=ROOT):
    """(path, kind) of the tx_predrv that loads y: its extraction when it is drawn, else its
    schematic. Raises BenchError when it is drawn and its extraction is missing."""
    if (root / "layout" / "extract" / "tx_predrv.toml").is_file():
        path = root / "build" / "layout" / "tx_predrv.extracted.spice"
        if not path.is_file():
            raise spice.BenchError(f"tx_predrv is drawn but {path} is missing (make extract)")
        return path, "extracted layout"
    path = root / "circuits" / "tx_predrv.spice"
    if not path.is_file():
        raise spice.BenchError(f"{path} is missing")
    return path, "schematic"


def pulse(name, node, t_fall):
    """A bench pulse of the 750 MHz period, high for half a period, falling at t_fall (first
    rising edge half a period before it)."""
    width = T_S / 2 - EDGE_S
    t_rise = t_fall - EDGE_S - width
    if t_rise < 0:
        raise ValueError(f"pulse {name} would start before time 0")
    f = timegrid.fmt
    return f"v{name} {node} 0 pulse(0 {{vdd}} {f(t_rise)} {f(EDGE_S)} {f(EDGE_S)} {f(width)} {f(T_S)})"


def data_pwl(name, node, values, t_change):
    """The PWL at a kit inverter's input (the complement of the stream): values[j] is the
    stream's value from t_change[j] on (the middle of the 40 ps edge)."""
    level = lambda bit: "0" if bit else "{vdd}"
    points = [f"0 {level(values[0])}"]
    for j in range(1, len(values)):
        if values[j] != values[j - 1]:
            t = t_change[j] - EDGE_S / 2
            points.append(f"{timegrid.fmt(t)} {level(values[j - 1])} {timegrid.fmt(t + EDGE_S)} "
                          f"{level(values[j])}")
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def launch_times(stream, cycles, delay_s):
    """When stream `stream` takes the value it holds in window `stream` of cycle j (j = 0 ..
    cycles - 1): the ideal rising edge of its launching phase before that window, plus delay_s."""
    k = LAUNCH_PHASE[stream]
    times = []
    for j in range(cycles):
        t_window = T0_S + j * T_S + stream * UI_S
        t_edge = T0_S + j * T_S + k * UI_S
        while t_edge > t_window - 0.5 * UI_S:
            t_edge -= T_S
        times.append(t_edge + EDGE_S / 2 + delay_s)
    return times


def deck_text(corner, predrv_path, bits, cycles):
    t_stop = T0_S + cycles * T_S + TAIL_S
    lines = [f"* {BENCH}: the four windows of one tx_mux4to1, corner {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {predrv_path}",
             "vmux vddm 0 {vdd}", "vbench vddb 0 {vdd}"]
    for k, phase in enumerate(PHASES):
        lines += [pulse(f"p{k}", f"pc{k}", T0_S + k * UI_S),
                  f"xck{k} pc{k} 0 0 vddb vddb {phase}_s {CLKINV}",
                  f"vi{phase} {phase}_s {phase} 0"]
    if corner.name not in LAUNCH_PS:
        raise ValueError(f"no launch delay for corner {corner.name!r} (known: {sorted(LAUNCH_PS)})")
    for i in range(4):
        values = [bits[4 * j + i] for j in range(cycles)]
        times = launch_times(i, cycles, LAUNCH_PS[corner.name] * 1e-12)
        if times[0] < EDGE_S:
            raise ValueError(f"stream {i} would change before the run starts")
        lines += [data_pwl(f"d{i}", f"dn{i}", values, times),
                  f"xin{i} dn{i} 0 0 vddb vddb a{i}_s {INV}",
                  f"via{i} a{i}_s a{i} 0"]
    lines += ["xdut a0 a1 a2 a3 c0 c90 c180 c270 y yb vddm 0 tx_mux4to1",
              "xload y ly lyb vddb 0 tx_predrv"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", f"tran 1e-12 {timegrid.fmt(t_stop)} 0 {MAXSTEP_S:.3e}",
              f"wrdata {BENCH}.dat {' '.join(PROBES)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def crossings(t, v, level):
    """Times (s) and directions (+1 rising, -1 falling) of v crossing level, linearly
    interpolated."""
    s = v - level
    up = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    down = np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    idx = np.concatenate([up, down])
    dirs = np.concatenate([np.ones(len(up), dtype=int), -np.ones(len(down), dtype=int)])
    order = np.argsort(idx, kind="stable")
    idx, dirs = idx[order], dirs[order]
    times = t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])
    return times, dirs


def window_figures(t, y, vdd, bits, first_bit, last_bit):
    """The figures from y (volts against time t, seconds) for bits first_bit .. last_bit - 1.

    Returns {"window{w}_dcd_ps", "window{w}_rise_ps", "window{w}_fall_ps" for w in 0..3,
    "window_dcd_ps", "crossings", "bit_errors"}. Raises ValueError when the crossings of y do not
    match the changes of the bits one for one, in order and direction, when the reference delay
    (that of the first change after REF_RUN equal bits: the first crossing after its ideal time)
    is not between 0 and MAX_DELAY_UI, when a delay is half a UI or more from it, or when a
    window has no rising or no falling change. The crossings matched are those from half a UI
    before the reference delay after the first bit's ideal time to as long after the last's."""
    level = vdd / 2
    ideal = lambda n: T0_S + n * UI_S + EDGE_S / 2
    changes = [n for n in range(first_bit, last_bit) if bits[n] != bits[n - 1]]
    times, dirs = crossings(t, y, level)
    ref = next((n for n in changes if len({bits[n - 1 - k] for k in range(REF_RUN)}) == 1), None)
    if ref is None:
        raise ValueError(f"no change after {REF_RUN} equal bits between bits {first_bit} and "
                         f"{last_bit}")
    after = times[times > ideal(ref)]
    d_ref = float(after[0] - ideal(ref)) if len(after) else float("inf")
    if not 0 < d_ref < MAX_DELAY_UI * UI_S:
        raise ValueError(f"bit {ref}: the first crossing of y after its ideal time is not within "
                         f"{MAX_DELAY_UI} UI of it")
    t_lo, t_hi = ideal(first_bit) + d_ref - UI_S / 2, ideal(last_bit) + d_ref - UI_S / 2
    keep = (times >= t_lo) & (times < t_hi)
    times, dirs = times[keep], dirs[keep]
    if len(times) != len(changes):
        raise ValueError(f"{len(times)} crossings of y at vdd/2 between bits {first_bit} and "
                         f"{last_bit} where the bits change {len(changes)} times (a glitch, a "
                         "missing edge or a wrong bit)")
    delays = {w: {1: [], -1: []} for w in range(4)}
    for n, tc, d in zip(changes, times, dirs):
        want = 1 if bits[n] else -1
        if d != want:
            raise ValueError(f"bit {n}: y crosses {'up' if d > 0 else 'down'} where the bit "
                             f"goes {'up' if want > 0 else 'down'}")
        delay = tc - ideal(n)
        if not abs(delay - d_ref) < UI_S / 2:
            raise ValueError(f"bit {n}: y crosses {delay * 1e12:.1f} ps after its ideal time, "
                             f"half a UI or more from the reference {d_ref * 1e12:.1f} ps")
        delays[n % 4][d].append(delay)
    samples = np.interp([ideal(n) + UI_S / 2 + delay_mid(delays) for n in range(first_bit, last_bit)],
                        t, y)
    errors = int(sum((s > level) != bool(bits[n])
                     for s, n in zip(samples, range(first_bit, last_bit))))
    figures = {}
    worst = 0.0
    for w in range(4):
        if not delays[w][1] or not delays[w][-1]:
            raise ValueError(f"window {w} has no rising or no falling change in the bits measured")
        rise, fall = np.mean(delays[w][1]) * 1e12, np.mean(delays[w][-1]) * 1e12
        figures[f"window{w}_rise_ps"] = float(rise)
        figures[f"window{w}_fall_ps"] = float(fall)
        figures[f"window{w}_dcd_ps"] = float(rise - fall)
        worst = max(worst, abs(rise - fall))
    figures["window_dcd_ps"] = float(worst)
    figures["crossings"] = len(times)
    figures["bit_errors"] = errors
    return figures


def pin_load_f(t, v, i, vdd, t_lo, t_hi):
    """A pin's load (F): the mean charge into it over LOAD_SPAN_S around each of its rising
    crossings of vdd/2 between t_lo and t_hi, over vdd (the gates' and wire's capacitance as
    its driver charges it, Miller and all). Raises ValueError when it has fewer than four
    rising crossings there or a charge is not positive."""
    times, dirs = crossings(t, v, vdd / 2)
    rising = times[(dirs > 0) & (times >= t_lo) & (times + LOAD_SPAN_S[1] <= t_hi)]
    if len(rising) < 4:
        raise ValueError(f"{len(rising)} rising crossings where four or more are needed")
    charges = []
    for tc in rising:
        m = (t >= tc + LOAD_SPAN_S[0]) & (t <= tc + LOAD_SPAN_S[1])
        charges.append(np.trapezoid(i[m], t[m]))
    charge = float(np.mean(charges))
    if not charge > 0:
        raise ValueError(f"charge {charge:.3e} C into the pin on its rising edges is not positive")
    return charge / vdd


def delay_mid(delays):
    """The mean of all delays (s): the sampling point of a bit is its ideal middle plus this."""
    every = [x for w in delays.values() for d in w.values() for x in d]
    return float(np.mean(every)) if every else 0.0


def figure_line(name, value, digits=3):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {name} is {value!r}, not a finite number")
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.{digits}f}"


def main():
    corner = spice.corner_from_env()
    predrv_path, predrv_kind = predriver_file()
    cycles = LEAD_CYCLES + MEASURED_CYCLES + 1
    bits = bit_stream(cycles)
    text, t_stop = deck_text(corner, predrv_path, bits, cycles)
    deck = corner.folder / f"{BENCH}.sp"
    deck.write_text(text)
    spice.run(deck, corner.folder)
    table = wave.read_table(corner.folder / f"{BENCH}.dat", PROBES, t_stop=t_stop)
    first, last = 4 * LEAD_CYCLES, 4 * (LEAD_CYCLES + MEASURED_CYCLES)
    t = table["time"]
    figures = window_figures(t, table["v(y)"], corner.vdd, bits, first, last)
    t_lo, t_hi = T0_S + first * UI_S, T0_S + last * UI_S
    m = (t >= t_lo) & (t <= t_hi)
    figures["supply_ua"] = float(-np.trapezoid(table["i(vmux)"][m], t[m]) / (t_hi - t_lo)) * 1e6
    for pin in PINS:
        # the 0 V source's current flows from the driver into the pin
        source = f"i(vi{pin})" if pin in PHASES else f"i(via{pin[1]})"
        figures[f"{pin}_load_ff"] = pin_load_f(t, table[f"v({pin})"], table[source], corner.vdd,
                                               t_lo, t_hi) * 1e15
    if figures["bit_errors"]:
        raise ValueError(f"{figures['bit_errors']} bits of y are wrong in the middle of their UI")
    print(f"{BENCH}: corner {corner.name}; netlist {spice.netlist_kind(corner.netlist)}; "
          f"load tx_predrv ({predrv_kind}, {predrv_path.relative_to(ROOT)}); bits {first} .. "
          f"{last - 1} measured ({MEASURED_CYCLES} cycles)")
    (corner.folder / f"{BENCH}_result.json").write_text(
        json.dumps({"corner": corner.name, "figures": figures, "predrv": predrv_kind}, indent=1))
    print("\n".join(figure_line(k, v) for k, v in figures.items()))
    return 0


if __name__ == "__main__":
    spice.bench_main(BENCH, main)
