#!/usr/bin/env python3
"""Bench `short`: the transistor driver through the short channel against the model, typical only.

The driver as the lane wires it (two tx_predrv, two tx_sst_half: benches/deemph/driver_deck.py)
at the codes that tx_logic finds on the model at this corner (the model stage's own), with the short preset (txlane.presets.SHORT_POST legs on the
post tap), through the short channel (benches/channels/short.spice, chan_short, which holds the
200 fF pads at both ends) into the 100 ohm far-end termination (chan_term).

Bits sent (the same list to the transistors and to the model): PREAMBLE_BITS alternating bits
(1, 0, 1, ...), then PRBS7 (txlane.prbs.prbs7, seed all ones). The main stream comes from a PWL
through a kit inverter, the post stream is the main stream one UI later through its own. en comes
from its own kit inverter: low at the start (driver high-impedance, the channel at rest at 0 V
differential), rising at T_EN, the launch of the first preamble bit. The halves' trim gates take
several ns to turn the legs fully on (at tt the pad swing is 97 % of its steady value 7 ns after
en rises, close to a time constant of 2.5 ns), and the alternating preamble keeps the channel's
slow tail at rest meanwhile (its mean is 0 V), so that the PRBS starts from the state of a long balanced sequence, not from one
level held since minus infinity; the model's driver is off before bit 0 and on at once.

Both eyes are measured by txlane.measure.compare_bits on the same bits: the first SKIP_BITS (the
preamble and 8 PRBS bits) left out, then N_COMPARED = 127 bits (one whole PRBS7 period, every 7-bit
pattern but all zeros once) compared, then TAIL_BITS more sent so that the last compared bits
have their neighbours on both sides. The model's far-end waveform for the same bits, channel,
preset and codes, with its noise and jitter zero, is model/bench.py model_waveform(). The
transistors' transient starts as soon as the model stage has the codes (model/bench.py
stage_codes, DC tables at the corner's own condition alone); the rest of the stage (channels,
block transient: stage_rest) runs in a thread beside it.

Prints (rows.md, short): model_height_error_pct and model_width_error_pct =
|model - transistors| / transistors x 100, and the transistors' and the model's eye height and
width as lines without '='. Exits non-zero when a simulation fails, a waveform is missing or
garbled, or an eye cannot be measured on exactly the compared bits.
"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "deemph"))

import codes  # noqa: E402  (benches/deemph/codes.py)
import driver_deck  # noqa: E402
from txlane import measure, presets, prbs, spice, timegrid, wave  # noqa: E402

UI = 1 / 3e9
T_FIRST = 1.0e-9            # launch of bit 0 at the bench source
T_EN = T_FIRST              # en rises (its source's edge) as bit 0 is launched
TMAX = 20e-12               # largest time step, with the deck's own RELTOL (docs/convergence-driver-benches.md)
RELTOL = 1e-4               # the deck's reltol: at the header's 1e-3 the eye height was 9.8 mV above a run
                            # at 5 ps and 1e-4, at 1e-4 1.6 mV
PREAMBLE_BITS = 40          # alternating bits while the driver turns on (about 5 time constants)
SKIP_BITS = PREAMBLE_BITS + 8   # left out: the preamble and the first PRBS bits
N_COMPARED = 127            # one PRBS7 period
TAIL_BITS = 8               # sent after the compared bits (far-end latency about 4 UI)
N_SENT = SKIP_BITS + N_COMPARED + TAIL_BITS


def sent_bits():
    """The preamble and then PRBS7 (module docstring), N_SENT bits in all."""
    preamble = np.array([1 - (k % 2) for k in range(PREAMBLE_BITS)], dtype=np.uint8)
    return np.concatenate([preamble, prbs.prbs7(N_SENT - PREAMBLE_BITS)])
CHANNEL = "short"
BENCH = "short"


def analysis_lines(tstop, tmax, reltol, tstep="10p"):
    """.options (klu, and the deck's own reltol when given: None keeps the sign-off header's) and
    .tran, its stop time on the source grid (txlane/timegrid.py) at 17 digits."""
    return [".options klu" + ("" if reltol is None else f" reltol={reltol:g}"),
            f".tran {tstep} {timegrid.fmt(tstop)} 0 {tmax:.6g}"]


def deck_text(corner, pu, pd, bits, post, tmax=TMAX, reltol=RELTOL):
    main_bits = [int(b) for b in bits]
    post_bits = [main_bits[0]] + main_bits[:-1]            # the main stream one UI later
    lines = [f"* short: driver and the short channel, corner {corner.name}, post {post} of 32",
             f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'benches' / 'channels' / 'short.spice'}",
             f".include {ROOT / 'benches' / 'channels' / 'term.spice'}"]
    lines += driver_deck.driver_lines(corner.vdd, pu, pd, main_bits, post_bits, T_FIRST, UI,
                                      post=post, en_net="en_drv")
    lines += [f"ven nen 0 {driver_deck.pwl([(0.0, 1), (T_EN, 0)], corner.vdd)}",
              "xien nen 0 0 vddb vddb en_drv sky130_fd_sc_hd__inv_2",
              "xch txp txn rxp rxn chan_short", "xterm rxp rxn chan_term"]
    tstop = T_FIRST + len(main_bits) * UI
    lines += analysis_lines(tstop, tmax, reltol) + [
              ".save v(rxp) v(rxn) v(txp) v(txn)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", "run", "rusage all", "wrdata short.dat v(rxp) v(rxn) v(txp) v(txn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", tstop


def eye_of(t, v, bits, what):
    """compare_bits on exactly the compared bits SKIP_BITS .. SKIP_BITS + N_COMPARED - 1."""
    measured = bits[:SKIP_BITS + N_COMPARED]
    result = measure.compare_bits(t, v, measured, t_first=T_FIRST, ui=UI, skip_bits=SKIP_BITS)
    if result.compared != ((SKIP_BITS, SKIP_BITS + N_COMPARED),):
        raise ValueError(f"{what}: compared bits {result.compared}, not "
                         f"{SKIP_BITS}..{SKIP_BITS + N_COMPARED - 1}: the record is too short")
    return result


def error_pct(model, transistors, what):
    if not transistors > 0:
        raise ValueError(f"the transistors' eye {what} is {transistors}: closed, no ratio")
    return abs(model - transistors) / transistors * 100.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tmax", type=float, default=TMAX, help="largest time step (s), for "
                        "accuracy checks of the bench itself")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="the deck's own reltol, "
                        "for accuracy checks of the bench itself")
    args = parser.parse_args(argv)
    corner = spice.corner_from_env()
    post = presets.SHORT_POST
    presets.deemphasis_db(post)            # rejects a setting outside 0..15
    bits = sent_bits()

    # The model stage's codes first (tx_logic on the model): they are the transistors' codes too.
    # The rest of the stage (channels, block transient) runs beside the transistors' transient.
    from model import bench as model_bench
    first = model_bench.stage_codes(corner, corner.folder / "model", full=False)
    pu, pd = codes.checked({"pu": first["codes"]["pu"], "pd": first["codes"]["pd"]}, corner.name)
    source = (f"tx_logic on the model at corner {corner.name} (model/bench.py model_stage, the "
              "model's own codes)")
    text, tstop = deck_text(corner, pu, pd, bits, post, args.tmax, args.reltol)
    deck = corner.folder / "short.sp"
    deck.write_text(text)
    with ThreadPoolExecutor(max_workers=1) as pool:
        rest = pool.submit(model_bench.stage_rest, first)
        # a failure here is raised once the stage's thread ends
        spice.run_in_pool(deck, corner.folder, spice.DRIVER_POOL)
        stage = rest.result()
    t_m, v_m = model_bench.model_waveform(stage, bits, CHANNEL, post, T_FIRST, noise=False)
    mo = eye_of(np.asarray(t_m, dtype=float), np.asarray(v_m, dtype=float), bits, "model")

    table = wave.read_table(corner.folder / "short.dat", ["v(rxp)", "v(rxn)"], t_stop=tstop)
    tr = eye_of(table["time"], table["v(rxp)"] - table["v(rxn)"], bits, "transistors")

    height_err = error_pct(mo.eye_height_mv, tr.eye_height_mv, "height")
    width_err = error_pct(mo.eye_width_ui, tr.eye_width_ui, "width")
    summary = {"corner": corner.name, "codes": {"pu": pu, "pd": pd, "source": source},
               "post": post, "bits_sent": N_SENT,
               "skip_bits": SKIP_BITS, "bits_compared": tr.bits_compared,
               "transistors": {"eye_height_mv": tr.eye_height_mv, "eye_width_ui": tr.eye_width_ui,
                               "bit_errors": tr.bit_errors, "latency_ui": tr.latency_ui,
                               "best_phase_ui": tr.best_phase_ui},
               "model": {"eye_height_mv": mo.eye_height_mv, "eye_width_ui": mo.eye_width_ui,
                         "bit_errors": mo.bit_errors, "latency_ui": mo.latency_ui,
                         "best_phase_ui": mo.best_phase_ui},
               "model_height_error_pct": height_err, "model_width_error_pct": width_err}
    (corner.folder / "short_result.json").write_text(json.dumps(summary, indent=1))
    print(f"short: corner {corner.name}; codes pu {pu} pd {pd} ({source}); post {post} of "
          f"32 (short preset); {PREAMBLE_BITS} alternating bits then PRBS7, {N_SENT} bits sent, "
          f"{SKIP_BITS} skipped, {tr.bits_compared} compared")
    print(f"short: transistors: eye height {tr.eye_height_mv:.2f} mV, eye width "
          f"{tr.eye_width_ui:.4f} UI, {tr.bit_errors} errors, latency {tr.latency_ui} UI")
    print(f"short: model (noise and jitter zero): eye height {mo.eye_height_mv:.2f} mV, eye width "
          f"{mo.eye_width_ui:.4f} UI, {mo.bit_errors} errors")
    print(f"model_height_error_pct = {height_err:.2f}")
    print(f"model_width_error_pct = {width_err:.2f}")
    return 0


if __name__ == "__main__":
    spice.bench_main("short", main)
