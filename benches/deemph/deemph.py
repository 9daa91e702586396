#!/usr/bin/env python3
"""Bench `deemph`: post-cursor de-emphasis of the transistor driver at every setting, one transient.

The driver as the lane wires it (two tx_predrv, two tx_sst_half: benches/deemph/driver_deck.py)
into the 100 ohm differential termination (benches/channels/term.spice, chan_term), with 200 fF
of pad and ESD capacitance at each pad, no channel. Codes: those that tx_logic finds on the model
at this corner (model/bench.py codes_on_model); the log says where they came from.

One transient steps through the settings k = 0 .. TOP (15 of 32 legs on the post tap): the
pattern (txlane.deemph.pattern, runs of RUN_BITS, SETTLE_BITS settle zero) holds setting k for
one block of 16 bits, and the post bit of leg k - 1 rises through its own kit inverter in the
zeros between the last measured bit of block k - 1 and the first run of block k (at the launch of
the block's switch bit plus SETTING_LEAD_UI). No transition falls there: the steady zero level
steps by one leg's share (the post legs drive the complement of the post stream) and settles
within about a UI at the pads, and five more zeros lead into the block's rising run. The main stream comes from a
PWL through a kit inverter; the post stream is the main stream one UI later, through its own.
The measurement (v_first, v_steady of each setting and polarity, their mean, the summary) is
txlane.deemph.levels_from_wave.

Cost and accuracy (`signoff sim signoff/tx.toml deemph --corner tt`, and `--corner ss`,
schematic; all taken at five-bit codes, before the trim's half unit: old code k is about new
code 2k): 256 bits; the transient takes 111 s of ngspice at tt and 130 s at ss with TMAX =
50 ps. (Since then the deck sets its own reltol, RELTOL, and its source times are on the 1/9 ps
grid: docs/convergence-driver-benches.md has the check that chose both and its cost.) The whole bench with the model's codes (their DC tables at the corner's own condition
alone, benches/deemph/codes.py) took 258, 193 and 298 CPU s at tt, ss and ff under
`/usr/bin/time -v signoff sim ...` on a shared machine; simulating the tables at the drift
conditions too gives the same codes and figures and took 509, 334 and 705 CPU s (the replica's
DC deck at ff: 456 s of analysis, against 94 s at the corner alone). The same deck at 20 ps
(`--tmax 20e-12`, the five-bit codes 10 / 8 at tt) gives every setting within 0.005 dB of 50 ps and
deemph_step_max_db 1.1388 dB against 1.1421 dB.

Prints deemph_min_db, deemph_max_db and deemph_step_max_db (rows.md, deemph), and each setting's
levels as lines without an '=' sign. Exits non-zero when a simulation fails or a level is missing.
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import codes  # noqa: E402
import driver_deck  # noqa: E402
from txlane import deemph, presets, spice, timegrid, wave  # noqa: E402

UI = 1 / 3e9
T_FIRST = 1.0e-9          # first bit at the bench source
TMAX = 50e-12             # largest time step, with the deck's own RELTOL (docs/convergence-driver-benches.md)
RELTOL = 1e-4             # the deck's reltol: at the header's 1e-3 deemph_min_db and deemph_step_max_db
                          # were 0.005 and 0.006 dB from a run at 12.5 ps and 1e-4, at 25 ps 0.013 dB
TOP = presets.LEGS // 2 - 1   # highest setting: 15 of 32
RUN_BITS = 5              # bits in each measured run: the fourth lies a bit clear of the next edge
SETTLE_BITS = 1           # zeros in which a setting changes (pattern(): settle_bits)
# A post bit reaches the pad about half a UI after it changes at its source (kit inverter, the
# leg's select and data inverter), the data about a UI after launch (kit inverter and predriver
# first): the setting arrives about half a UI ahead of the data, so it is launched
# SETTING_LEAD_UI after the launch of the block's switch bit (txlane.deemph.Block.switch_bit).
SETTING_LEAD_UI = 0.5
# The record runs TAIL_UI past the last bit's launch: the last measured sample lies 3.5 UI after
# the last transition reaches the pads, and that delay is longer at ss and longer still when the
# driver is slow (a run at ss once ended 0.05 UI short of it: docs/failures/deemph-record-tail.md).
TAIL_UI = 4
BENCH = "deemph"


def analysis_lines(tstop, tmax, reltol, tstep="10p"):
    """.options (klu, and the deck's own reltol when given: None keeps the sign-off header's) and
    .tran, its stop time on the source grid (txlane/timegrid.py) at 17 digits."""
    return [".options klu" + ("" if reltol is None else f" reltol={reltol:g}"),
            f".tran {tstep} {timegrid.fmt(tstop)} 0 {tmax:.6g}"]


def deck_text(corner, pu, pd, pat, tmax=TMAX, reltol=RELTOL):
    """The deck: driver, pads, termination, one transient over every setting of pattern pat."""
    main_bits = [int(b) for b in pat.bits]
    post_bits = [main_bits[0]] + main_bits[:-1]          # the main stream one UI later
    steps = {}
    for block in pat.blocks[1:]:                         # leg k - 1 joins the post tap at block k
        t_switch = T_FIRST + (block.switch_bit + SETTING_LEAD_UI) * UI
        steps[block.setting - 1] = [(0.0, 0), (t_switch, 1)]
    lines = [f"* deemph: de-emphasis sweep at corner {corner.name}, settings 0..{pat.top}",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'benches' / 'channels' / 'term.spice'}"]
    lines += driver_deck.driver_lines(corner.vdd, pu, pd, main_bits, post_bits, T_FIRST, UI,
                                      post=0, post_steps=steps)
    lines += driver_deck.pad_lines()
    lines += ["xterm txp txn chan_term"]
    tstop = T_FIRST + (len(main_bits) + TAIL_UI) * UI
    lines += analysis_lines(tstop, tmax, reltol) + [".save v(txp) v(txn)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "run", "rusage all", "wrdata deemph.dat v(txp) v(txn)", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", tstop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tmax", type=float, default=TMAX, help="largest time step (s), for "
                        "accuracy checks of the bench itself")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="the deck's own reltol, "
                        "for accuracy checks of the bench itself")
    args = parser.parse_args(argv)
    corner = spice.corner_from_env()
    got = codes.codes_for(corner, BENCH)
    pu, pd = got["pu"], got["pd"]
    pat = deemph.pattern(TOP, run_bits=RUN_BITS, repeats=1, settle_bits=SETTLE_BITS)
    text, tstop = deck_text(corner, pu, pd, pat, args.tmax, args.reltol)
    deck = corner.folder / "deemph.sp"
    deck.write_text(text)
    spice.run_in_pool(deck, corner.folder, spice.DRIVER_POOL)
    table = wave.read_table(corner.folder / "deemph.dat", ["v(txp)", "v(txn)"], t_stop=tstop)
    t = table["time"]
    vdiff = table["v(txp)"] - table["v(txn)"]
    result = deemph.levels_from_wave(t, vdiff, pat, t_first=T_FIRST, ui=UI)
    print(f"deemph: corner {corner.name}; codes pu {pu} pd {pd} ({got['source']}); settings "
          f"0..{pat.top} of 32 in one transient of {len(pat.bits)} bits (runs of {RUN_BITS}, "
          f"{SETTLE_BITS} settle bit); delay from launch to the pads {result.delay_ui:.3f} UI")
    for lv in result.levels:
        print(f"deemph: setting {lv.setting:2d}: {lv.db:7.3f} dB (nominal "
              f"{presets.deemphasis_db(lv.setting):6.3f}; rising {lv.db_rising:7.3f}, falling "
              f"{lv.db_falling:7.3f}), v_first {lv.v_first_rising * 1e3:7.2f} / "
              f"{lv.v_first_falling * 1e3:7.2f} mV, v_steady {lv.v_steady_rising * 1e3:7.2f} / "
              f"{lv.v_steady_falling * 1e3:7.2f} mV")
    (corner.folder / "deemph_result.json").write_text(json.dumps(
        {"corner": corner.name, "codes": got, "bits": len(pat.bits), "delay_ui": result.delay_ui,
         "levels": [lv._asdict() for lv in result.levels],
         "deemph_min_db": result.deemph_min_db, "deemph_max_db": result.deemph_max_db,
         "deemph_step_max_db": result.deemph_step_max_db}, indent=1))
    print(f"deemph_min_db = {result.deemph_min_db:.4f}")
    print(f"deemph_max_db = {result.deemph_max_db:.4f}")
    print(f"deemph_step_max_db = {result.deemph_step_max_db:.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main("deemph", main)
