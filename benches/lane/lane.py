#!/usr/bin/env python3
"""Bench `lane`: the whole transistor lane at one corner.

First half (block simulations through $SIGNOFF_HEADER and $SIGNOFF_NETLIST): the calibration
search on the transistor replica at this corner gives the pull-up and pull-down codes. Until the
logic and the model exist, this search stands in for the logic's state machine (the README says so).

Second half: the lane deck. PRBS7 as 16-bit words at 187.5 MHz, each bit from a PWL source
(40 ps ramps) through a kit inverter (sky130_fd_sc_hd__inv_2: real source impedance and edges),
changing half-way between the lane's load edges; the divider's power-up state is set by .ic (the
lines that tx_div4 documents) so that the load edges fall where the sources expect them. Four
750 MHz phases through sky130_fd_sc_hd__clkinv_4; the static levels (codes, post setting, en,
cal_pd) from two kit inverters, one holding each level. The long channel with the long preset; a
100 ohm far-end termination. The tx_ cells have their own supplies (vclk, vser, vdrv, vrep: clocks,
serializer, driver, replica), whose currents give the energy per bit; the standard cells run from vbench.

Prints bits_compared, bit_errors, eye_height_mv, eye_width_ui and energy_pj_per_bit as rows.md
defines them, and lines of information that hold no '=' sign.
"""
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from txlane import measure, prbs, presets, spice, wave  # noqa: E402

UI = 1 / 3e9
T_CK = 4 * UI            # 750 MHz phases
T_WORD = 16 * UI         # 187.5 MHz words
T0 = 1.0e-9              # first rising edge of phase 0 at the clock buffer's input
EDGE = 40e-12            # bench source edges
TMAX = 20e-12            # largest time step: 1/17 of a UI; the error control sets smaller ones
SKIP_WORDS = 2           # words left out while the pipeline and the channel settle
WORDS = 20               # words sent: 320 bits, of which 288 are compared at every corner
REXT_OHM = 422.0         # the external precision resistor (README: why 422 ohm)
BEHAVIOURAL = ROOT / "benches" / "behavioural"
CELLS = ["tx_clkbuf", "tx_div4", "tx_mux16to4", "tx_mux4to1", "tx_predrv", "tx_sst_half", "tx_replica"]


def calibration_codes(corner, behavioural):
    """The codes that the transistor calibration search finds at this corner (first half)."""
    if "tx_replica" in behavioural:
        return {"pu_code": 15, "pd_code": 15, "source": "fixed (behavioural replica)"}
    sys.path.insert(0, str(ROOT / "benches" / "replica"))
    import replica  # the replica bench's search, run here again: benches share no results

    found = replica.calibrate(str(corner.header), str(corner.netlist), str(corner.folder / "calibration"))
    return {"pu_code": found["pu_code"], "pd_code": found["pd_code"], "source": "transistor search at this corner"}


def bits_of(code, width=5):
    return [(code >> i) & 1 for i in range(width)]


def pwl(levels, t_change, vdd):
    """A PWL of logic levels, each held from its change time, with EDGE-long ramps."""
    points = [(0.0, levels[0] * vdd)]
    for level, t in zip(levels[1:], t_change[1:]):
        points += [(t, points[-1][1]), (t + EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def lane_deck(corner, codes, post, words, behavioural):
    """The text of the lane deck and the bits in the order they are sent."""
    vdd = corner.vdd
    lines = [f"* lane: the transistor lane at corner {corner.name}", f".include {corner.header}"]
    # Behavioural stand-ins come first: ngspice keeps the first definition of a subcircuit.
    lines += [f".include {BEHAVIOURAL / (cell + '.spice')}" for cell in behavioural]
    lines += [f".include {corner.netlist}", f".include {ROOT / 'circuits' / 'tx_lane.spice'}",
              f".include {ROOT / 'benches' / 'channels' / 'long.spice'}",
              f".include {ROOT / 'benches' / 'channels' / 'term.spice'}",
              "vclk vddc 0 {vdd}", "vser vdds 0 {vdd}", "vdrv vddd 0 {vdd}", "vrep vddr 0 {vdd}",
              "vbench vddb 0 {vdd}"]
    # Four phases: phase k rises at T0 + k UI at the clock buffer's input. The kit inverter
    # inverts, so its source falls then.
    for k, name in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        t_fall = T0 + k * UI
        lines += [f"v{name} s{name} 0 pulse({{vdd}} 0 {t_fall:.6e} {EDGE:.1e} {EDGE:.1e} "
                  f"{T_CK / 2 - EDGE:.6e} {T_CK:.6e})",
                  f"xi{name} s{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__clkinv_4"]
    # Data: bit j of word n is sent bit 16 n + j. The divider starts in state (Q1, Q2) = (1, 0),
    # so ld rises on the first rising edge of c0 (about T0 + 0.2 ns) and the mux loads word n on
    # the next one, near T0 + 0.2 ns + T_CK + n T_WORD. Word n is applied from T0 + n T_WORD - T_CK,
    # about half-way between the loads of words n - 1 and n (2.5 ns of margin either way).
    bits = prbs.prbs7(16 * words)
    t_change = [0.0] + [T0 + n * T_WORD - T_CK for n in range(1, words)]
    for j in range(16):
        levels = [1 - int(bits[16 * n + j]) for n in range(words)]   # the inverter inverts
        lines += [f"vdd{j} dd{j} 0 {pwl(levels, t_change, vdd)}",
                  f"xid{j} dd{j} 0 0 vddb vddb d{j} sky130_fd_sc_hd__inv_2"]
    lines += [".ic v(xlane.xdiv.q1)={vdd} v(xlane.xdiv.q1n)=0 v(xlane.xdiv.q2)=0 v(xlane.xdiv.q2n)={vdd}",
              ".ic v(xlane.xdiv.m1)={vdd} v(xlane.xdiv.m1n)=0 v(xlane.xdiv.m2)={vdd} v(xlane.xdiv.m2n)=0"]
    # Static levels: every static net at 1 hangs on one kit inverter whose input is low, every net
    # at 0 on another (they carry no current once settled, so one driver a level serves).
    static = {f"pu{i}": b for i, b in enumerate(bits_of(codes["pu_code"]))}
    static |= {f"pd{i}": b for i, b in enumerate(bits_of(codes["pd_code"]))}
    static |= {f"post{i}": int(i < post) for i in range(32)}
    static |= {"en": 1, "cal_pd": 0}
    lines += ["vs_lo ns_lo 0 {vdd}", "xs_lo ns_lo 0 0 vddb vddb s_lo sky130_fd_sc_hd__inv_2",
              "vs_hi ns_hi 0 0", "xs_hi ns_hi 0 0 vddb vddb s_hi sky130_fd_sc_hd__inv_2"]
    # The comparator keeps clocking during data (the drift watchdog), at 23.4 MHz.
    lines += ["vcmp scmp 0 pulse({vdd} 0 2n 40p 40p 21.293n 42.667n)",
              "xicmp scmp 0 0 vddb vddb cmp_clk sky130_fd_sc_hd__inv_2"]
    level = {net: ("s_hi" if value else "s_lo") for net, value in static.items()}
    ports = (" ".join(f"d{i}" for i in range(16)) + " ph0 ph90 ph180 ph270 " +
             " ".join(level[f"pu{i}"] for i in range(5)) + " " +
             " ".join(level[f"pd{i}"] for i in range(5)) + " " +
             " ".join(level[f"post{i}"] for i in range(32)) +
             f" {level['en']} {level['cal_pd']} cmp_clk rext cmp_out ld txp txn vddc vdds vddd vddr 0")
    tstop = T0 + (words + 1) * T_WORD + 4e-9
    lines += [f"xlane {ports} tx_lane", f"rext rext 0 {REXT_OHM}",
              "xch txp txn rxp rxn chan_long", "xterm rxp rxn chan_term",
              ".options klu",
              f".tran 10p {tstop:.6e} 0 {TMAX:.1e}",
              ".save v(rxp) v(rxn) v(txp) v(txn) i(vclk) i(vser) i(vdrv) i(vrep)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run",
              "rusage all",
              "wrdata lane.dat v(rxp) v(rxn) v(txp) v(txn) i(vclk) i(vser) i(vdrv) i(vrep)", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits, tstop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--behavioural", default="", help="comma-separated cells to replace by "
                        "bench-only behavioural models (bring-up only; never in a signed-off run)")
    parser.add_argument("--plot", default=os.environ.get("LANE_PLOT"),
                        help="write the far-end eye plot here (make lane sets LANE_PLOT)")
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--post", type=int, default=presets.LONG_POST,
                        help="post setting for design sweeps (a sign-off run uses the long preset)")
    args = parser.parse_args(argv)
    behavioural = [c for c in args.behavioural.split(",") if c]
    unknown = sorted(set(behavioural) - set(CELLS))
    if unknown:
        raise spice.BenchError(f"unknown cell(s) for --behavioural: {', '.join(unknown)}")
    corner = spice.corner_from_env()

    codes = calibration_codes(corner, behavioural)
    post = args.post
    presets.deemphasis_db(post)   # rejects a setting outside 0..15
    deck, bits, tstop = lane_deck(corner, codes, post, args.words, behavioural)
    path = corner.folder / "lane.sp"
    path.write_text(deck)
    spice.run(path, corner.folder)
    supplies = ["i(vclk)", "i(vser)", "i(vdrv)", "i(vrep)"]
    table = wave.read_table(corner.folder / "lane.dat", ["v(rxp)", "v(rxn)"] + supplies, t_stop=tstop)
    t = table["time"]
    vdiff = table["v(rxp)"] - table["v(rxn)"]
    skip = SKIP_WORDS * 16
    # Bit k leaves the bench flops one word after its word's D change (captured on ld).
    result = measure.compare_bits(t, vdiff, bits, t_first=T0, ui=UI, skip_bits=skip)
    t_a = T0 + (skip + result.latency_ui) * UI
    t_b = t_a + result.bits_compared * UI
    per_block = {name: measure.energy_pj_per_bit(t, table[name], corner.vdd, t_a, t_b, bitrate=3e9,
                                                convention="ngspice_branch") for name in supplies}
    energy = sum(per_block.values())
    summary = {"corner": corner.name, "codes": codes, "post": post, "skipped_bits": skip,
               "latency_ui": result.latency_ui, "best_phase_ui": result.best_phase_ui,
               "behavioural": behavioural, "bits_compared": result.bits_compared,
               "bit_errors": result.bit_errors, "eye_height_mv": result.eye_height_mv,
               "eye_width_ui": result.eye_width_ui, "energy_pj_per_bit": energy,
               "energy_pj_per_bit_by_supply": per_block}
    (corner.folder / "lane_result.json").write_text(json.dumps(summary, indent=1))
    print(f"lane: corner {corner.name}; codes pu {codes['pu_code']} pd {codes['pd_code']} "
          f"({codes['source']}); post setting {post} of 32; {skip} bits skipped while settling; "
          f"latency {result.latency_ui} UI")
    if behavioural:
        print("lane: BEHAVIOURAL stand-ins for " + ", ".join(behavioural) + " (bring-up only)")
    print(f"bits_compared = {result.bits_compared}")
    print(f"bit_errors = {result.bit_errors}")
    print(f"eye_height_mv = {result.eye_height_mv:.2f}")
    print(f"eye_width_ui = {result.eye_width_ui:.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    if args.plot:
        from txlane import plots
        plots.eye(t, vdiff, bits, result, T0, UI, skip, args.plot,
                  title=f"far-end eye, long channel, post {post}/32, corner {corner.name}, "
                        f"{result.bits_compared} bits (transistor lane, schematic)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, wave.WaveformError, ValueError) as error:
        print(f"lane: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
