#!/usr/bin/env python3
"""Bench `rl`: differential return loss of the transistor driver at its pads.

The driver as the lane wires it (two tx_predrv, two tx_sst_half: benches/deemph/driver_deck.py),
both halves at this corner's calibration codes, en = 1, 200 fF of pad and ESD capacitance at each
pad. The predrivers hold static data through their real outputs, from DC levels through kit
inverters. Two output states: txp high / txn low (state "high") and the reverse (state "low"),
set with `alter` on the two stream sources in one ngspice session.

Two post settings, one deck each (the post tap select of each leg is static wiring):
  - post 0 (de-emphasis off, all 32 legs of each half on the main tap): the row's figure,
    rl_min_db. It is also the pad's state in a bit that follows a bit of the other value with
    any preset on: the post tap then carries the bit before, inverted, which equals the present
    bit, so every leg drives the same way;
  - the long preset, txlane.presets.LONG_POST (11) of 32 legs of each half on the post tap, in a
    run of equal bits: the main and post streams hold the same bit, so in each half the 21 main
    legs drive one state and the 11 post legs the other (p half: m = main y, p = post yb).
    Printed as rl_long_preset_db, a figure beside the row's with no row of its own.

Each pad is a port of a two-port network analyser: 50 ohm from the pad to a source of vdd/2 DC
(the rows' 50 ohm operating point; 100 ohm differential with the common mode at vdd/2) that
carries the small-signal stimulus. Two AC analyses per state, one port excited at a time (1 V),
give the single-ended S-parameters in 50 ohm at the pads:

    S_ii = 2 V_i / V_s - 1,   S_ij = 2 V_i / V_s (j excited, i terminated),

from 10 MHz to 1.5 GHz in 10 MHz steps (both ends included). The measure code turns them into
the differential return loss in the 100 ohm reference (rows.md, rl):

    rl_min_db = worst over both states and every frequency of -20 log10 |S11dd|.

Prints rl_min_db and rl_long_preset_db and, as lines without '=', each state's worst point.
Exits non-zero when a simulation fails or a table is missing or garbled.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "deemph"))

import codes  # noqa: E402  (benches/deemph/codes.py)
import driver_deck  # noqa: E402
from txlane import presets, rl as rlmeasure, spice, wave  # noqa: E402

F_START, F_STOP = rlmeasure.BAND_HZ             # the rows' band
N_FREQ = 150                                   # lin sweep: 10 MHz steps, both ends included
Z0 = rlmeasure.Z0_SE_OHM                       # each port's reference (100 ohm differential)
V_AC = 1.0                                     # the AC voltage of the excited port's source
STATES = {"high": 1, "low": 0}                 # state name: main (and post) stream level
PORTS = ("p", "n")                             # port 1 at txp, port 2 at txn
BENCH = "rl"
# Post settings: name -> (legs of each half on the post tap, the figure it prints).
SETTINGS = {"post0": (0, "rl_min_db"), "long_preset": (presets.LONG_POST, "rl_long_preset_db")}


def deck_text(corner, pu, pd, setting):
    """The deck of one post setting (a key of SETTINGS); its tables are named rl_SETTING_*.dat."""
    post, _ = SETTINGS[setting]
    lines = [f"* rl: differential return loss at the pads, corner {corner.name}, post {post} of "
             f"{driver_deck.LEGS}",
             f".include {corner.header}", f".include {corner.netlist}"]
    lines += driver_deck.driver_lines(corner.vdd, pu, pd, [1], [1], 0.0, 1.0, post=post)
    lines += driver_deck.pad_lines()
    lines += [f"rportp txp sportp {Z0}", "vportp sportp 0 dc {vdd/2} ac 0",
              f"rportn txn sportn {Z0}", "vportn sportn 0 dc {vdd/2} ac 0",
              ".options klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "set numdgt=15"]
    for state, level in STATES.items():
        lines += [f"alter vmain dc = {0.0 if level else corner.vdd}",    # the inverter inverts
                  f"alter vpost dc = {0.0 if level else corner.vdd}",
                  "op", f"wrdata rl_{setting}_op_{state}.dat v(txp) v(txn) v(mainy) v(postyb)"]
        for port in PORTS:
            other = "n" if port == "p" else "p"
            lines += [f"alter @vport{port}[acmag] = {V_AC:g}", f"alter @vport{other}[acmag] = 0",
                      f"ac lin {N_FREQ} {F_START:.6g} {F_STOP:.6g}",
                      f"wrdata rl_{setting}_{state}_{port}.dat v(txp) v(txn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, setting):
    """Simulate one post setting's deck; {state: ReturnLoss}, each state's line printed."""
    post, _ = SETTINGS[setting]
    results = {}
    for state, level in STATES.items():
        op = wave.read_op(corner.folder / f"rl_{setting}_op_{state}.dat",
                          ["v(txp)", "v(txn)", "v(mainy)", "v(postyb)"])
        if (op["v(txp)"] > op["v(txn)"]) != bool(level):
            raise ValueError(f"post {post}, state {state}: txp at {op['v(txp)']:.4f} V, txn at "
                             f"{op['v(txn)']:.4f} V: the driver is not in that state")
        # p half: the main legs follow main y, the post legs post yb; in a run of equal bits
        # the two sit at opposite levels (and post yb is unused at post 0).
        if (op["v(mainy)"] > corner.vdd / 2) != bool(level) or \
                (op["v(postyb)"] > corner.vdd / 2) == bool(level):
            raise ValueError(f"post {post}, state {state}: main y at {op['v(mainy)']:.4f} V, "
                             f"post yb at {op['v(postyb)']:.4f} V: not the levels of a run of "
                             "equal bits")
        runs = []
        for port in PORTS:
            table = wave.read_ac_table(corner.folder / f"rl_{setting}_{state}_{port}.dat",
                                       ["v(txp)", "v(txn)"])
            runs.append(table)
        freq = runs[0]["frequency"]
        if not np.array_equal(freq, runs[1]["frequency"]):
            raise ValueError(f"post {post}, state {state}: the two AC runs have different "
                             "frequencies")
        s = rlmeasure.s_from_port_runs(V_AC, *[(r["v(txp)"], r["v(txn)"]) for r in runs])
        results[state] = rlmeasure.return_loss(freq, s=s)
        at_1g = results[state].rl_db[np.argmin(abs(results[state].freq_hz - 1e9))]
        print(f"rl: post {post}, state {state} (txp {op['v(txp)']:.4f} V, txn "
              f"{op['v(txn)']:.4f} V): worst {results[state].rl_min_db:.3f} dB at "
              f"{results[state].f_worst_hz / 1e9:.3f} GHz; {at_1g:.3f} dB at 1 GHz; "
              f"{results[state].rl_db[0]:.3f} dB at {freq[0] / 1e6:g} MHz")
    return results


def main():
    corner = spice.corner_from_env()
    got = codes.codes_for(corner, BENCH)
    pu, pd = got["pu"], got["pd"]
    print(f"rl: corner {corner.name}; codes pu {pu} pd {pd} ({got['source']}); post 0 and "
          f"{presets.LONG_POST} (the long preset, a run of equal bits); ports {Z0:g} ohm to "
          f"vdd/2 at each pad, 200 fF pad capacitance; {N_FREQ} points from "
          f"{F_START / 1e6:g} MHz to {F_STOP / 1e9:g} GHz")
    summary = {"corner": corner.name, "codes": got, "settings": {}}
    figures = {}
    for setting, (post, figure) in SETTINGS.items():
        deck = corner.folder / f"rl_{setting}.sp"
        deck.write_text(deck_text(corner, pu, pd, setting))
        spice.run_in_pool(deck, corner.folder, spice.DRIVER_POOL)
        results = measure(corner, setting)
        worst = rlmeasure.worst_return_loss(results.values())
        figures[figure] = worst.rl_min_db
        summary["settings"][setting] = {
            "post": post, figure: worst.rl_min_db,
            "states": {k: {"rl_min_db": r.rl_min_db, "f_worst_hz": r.f_worst_hz}
                       for k, r in results.items()}}
    summary |= figures
    (corner.folder / "rl_result.json").write_text(json.dumps(summary, indent=1))
    for figure, value in figures.items():
        print(f"{figure} = {value:.3f}")
    return 0


if __name__ == "__main__":
    spice.bench_main("rl", main)
