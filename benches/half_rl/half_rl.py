#!/usr/bin/env python3
"""Bench `half_rl`: single-ended return loss of one tx_sst_half at its pad (the block alone).

One tx_sst_half from $SIGNOFF_NETLIST (the schematic, or the extracted layout: flat, same ports;
no inner net of the block is probed), en = 1, all 32 legs on the main tap (post0..31 = 0), m = p.
Every input (m, p, the twelve code bits, en, the post bits) is a static logic level from a DC source
through a kit sky130_fd_sc_hd__inv_2 (the DC source holds the complement), as in the other driver
benches; the block and the kit cells run from separate supply sources of the corner's vdd.

Session 1, the DC sweep (operating points, `alter` on the code sources): for code 0..63 (pu = pd
= code, bits from txlane/codes.py: bit 0 the half-weight unit), driving high (m = p = 1) and driving low (m = p = 0), the pad into 50 ohm to vdd/2 (a
bench resistor to a source of vdd/2, the replica rows' operating point). The impedance is that of
txlane.measure.zout_ohm: driving high (vdd - v_pad) / i_pad (pu_code's side), driving low
v_pad / i_pad. Each side takes the code whose impedance is nearest 50 ohm (the lower code of two
equally near). The same session measures three kit MIM capacitors (sky130_fd_pr__cap_mim_m3_1,
sides SIZING_SIDES_UM) through 50 ohm at SIZING_FREQ_HZ, C = -1 / (omega Im Z), and the quadratic
through them gives the side of a MIM of 200 fF at this corner (the kit's MIM capacitance per
area follows the corner's cap setting; the channel end's 200 fF does not).

Session 2, AC at those codes (pu_code, pd_code), driving high then low: the pad with the 200 fF
MIM to ground (the channel end's pad and ESD capacitance, the value the lane benches and channel
models carry) and a 50 ohm port: a bench resistor of 50 ohm to a source of vdd/2 DC carrying an
AC voltage V_s of 1 V. The port is the instrument, not part of the IP. S11 = 2 V_pad / V_s - 1
(50 ohm reference), from 10 MHz to 1.5 GHz in steps of 10 MHz (both ends included); return loss
-20 log10 |S11|, the band and step checks of txlane.rl (the differential bench's) applied to this
single-ended S11 here. rl_min_db is the worst over both states. A copy of the same MIM through its
own 50 ohm port gives the MIM's admittance at each frequency: the block's own admittance at its pad
is Y_pad - Y_mim (Y_pad = I_port / V_pad), and pad_cap_ff = Im(Y_block) / omega at 1.5 GHz,
driving high. The operating point of each state must give the sweep's impedance at that code.

Prints, as "name = number": pu_code, pd_code, zout_pu_ohm, zout_pd_ohm (the sweep's, at the
chosen codes), rl_min_db, rl_high_db, rl_low_db, f_worst_hz (of the worse state), pad_cap_ff,
pad_load_ff (the MIM's capacitance at 1.5 GHz from its copy). Exits non-zero with a message when a
simulation fails, a table is missing, garbled or truncated, or a figure is not a finite number.

Run at 7f623c3 (`signoff sim signoff/tx_sst_half.toml half_rl --corner C`, with --schematic for
the schematic; one thread, 2.3 minutes at ss on the extracted layout, the DC sweep's 128
operating points in one session):
    corner  codes pu/pd  zout pu/pd (ohm)  rl high/low (dB)  pad_cap_ff
    schematic
    tt      20 / 18      50.11 / 50.29     19.66 / 19.05     242.0
    ss      55 / 57      49.97 / 49.95     21.37 / 20.46     163.3
    ff       7 / 7       49.77 / 49.70     18.18 / 18.00     328.4
    extracted layout (capacitance only)
    tt      20 / 18      50.11 / 50.29     17.92 / 17.22     343.6
    ss      55 / 57      49.97 / 49.96     19.59 / 18.75     247.6
    ff       7 / 7       49.77 / 49.70     16.47 / 16.04     447.8
The worst point is 1.5 GHz, driving low, at every corner. (benches/blocks/driver/pad_rl.sp, its
codes on the block's pins as ideal levels, was last run on the five-bit trim and is not a check
of these figures.)
"""
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "deemph"))

import driver_deck  # noqa: E402  (benches/deemph/driver_deck.py: PAD_F)
from txlane import codes as trim, measure, rl as rlmeasure, spice, wave  # noqa: E402

BENCH = "half_rl"
LEGS = 32
CODES = range(trim.NCODES)           # 0..63 (txlane/codes.py)
Z_TARGET_OHM = 50.0                  # the codes nearest 50 ohm
Z0 = rlmeasure.Z0_SE_OHM             # the port's reference and resistance (50 ohm)
PAD_F = driver_deck.PAD_F            # 200 fF of pad and ESD capacitance at the pad
F_START, F_STOP = rlmeasure.BAND_HZ  # 10 MHz to 1.5 GHz
N_FREQ = 150                         # ac lin: steps of 10 MHz, both ends included
V_AC = 1.0                           # AC voltage of the port's source (V)
STATES = ("high", "low")
PAD_CAP_AT_HZ = F_STOP               # pad_cap_ff is read at this point
MIM = "sky130_fd_pr__cap_mim_m3_1"
INV = "sky130_fd_sc_hd__inv_2"
SIZING_SIDES_UM = (9.0, 10.0, 11.0)  # the three MIMs measured to size the 200 fF one
SIZING_FREQ_HZ = 100e6
PAD_LOAD_TOLERANCE = 5e-3            # the sized MIM must come within 0.5 % of 200 fF
ZOUT_AGREEMENT = 1e-3                # session 2's operating point against the sweep, relative
TIE_TOLERANCE = 1e-9                 # relative: two impedances this near 50 ohm are equally near


# ----------------------------------------------------------------------------- pure functions

def choose_code(z_ohm, target=Z_TARGET_OHM):
    """(code, impedance) of the code whose impedance is nearest target; of two equally near (within
    TIE_TOLERANCE relative), the lower code.

    z_ohm: the impedance of each code 0..CODE_MAX in order (ohm). Raises ValueError unless there
    are exactly NCODES (64), each a finite positive number.
    """
    values = np.asarray(z_ohm, dtype=float)
    if values.shape != (len(CODES),):
        raise ValueError(f"need one impedance for each of the {len(CODES)} codes, got shape "
                         f"{values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("an impedance of the sweep is not a finite positive number: "
                         f"{values.tolist()}")
    distance = np.abs(values - target)
    best = float(np.min(distance))
    code = int(np.flatnonzero(distance <= best + TIE_TOLERANCE * target)[0])
    return code, float(values[code])


def s11_from_port_run(v_source, v_pad):
    """S11 (complex, one a frequency) in 50 ohm of a pad driven through a 50 ohm port:
    2 v_pad / v_source - 1. v_source: the port source's AC voltage (a number or one a frequency),
    v_pad: the pad's complex voltage. Raises ValueError on shapes that differ, values that are not
    finite, or a zero source."""
    pad = np.asarray(v_pad, dtype=complex)
    if pad.ndim != 1 or len(pad) < 1:
        raise ValueError(f"the pad voltage must be a 1-D array, got shape {pad.shape}")
    source = np.asarray(v_source, dtype=complex)
    if source.ndim and source.shape != pad.shape:
        raise ValueError(f"source voltage of shape {source.shape} against pad voltage of shape "
                         f"{pad.shape}")
    source = np.broadcast_to(source, pad.shape)
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(source))):
        raise ValueError("a pad or source voltage is not a finite number (nan or inf)")
    if np.any(source == 0):
        raise ValueError("the port's source voltage is zero")
    return 2.0 * pad / source - 1.0


def port_admittance(v_source, v_node, r_port=Z0):
    """Admittance (S, one a frequency) seen from a port into its node: the port's current
    (v_source - v_node) / r_port over v_node. Raises ValueError on values that are not finite, a
    node voltage of zero, or shapes that differ."""
    node = np.asarray(v_node, dtype=complex)
    source = np.broadcast_to(np.asarray(v_source, dtype=complex), node.shape)
    if node.ndim != 1:
        raise ValueError(f"the node voltage must be a 1-D array, got shape {node.shape}")
    if not (np.all(np.isfinite(node)) and np.all(np.isfinite(source))):
        raise ValueError("a node or source voltage is not a finite number (nan or inf)")
    if np.any(node == 0):
        raise ValueError("a node voltage is zero: the admittance is not defined")
    return (source - node) / r_port / node


def capacitance_at(freq_hz, y, at_hz):
    """Im(Y) / omega (F) at the point at_hz (within rl.BAND_TOLERANCE relative); raises
    ValueError when no point lies there or the value is not finite."""
    freq = np.asarray(freq_hz, dtype=float)
    y = np.asarray(y, dtype=complex)
    if freq.shape != y.shape or freq.ndim != 1:
        raise ValueError(f"admittance of shape {y.shape} against frequencies of shape {freq.shape}")
    near = np.flatnonzero(np.abs(freq - at_hz) <= at_hz * rlmeasure.BAND_TOLERANCE)
    if len(near) != 1:
        raise ValueError(f"{len(near)} points at {at_hz:.6g} Hz where one is needed")
    value = y[near[0]].imag / (2 * math.pi * freq[near[0]])
    if not math.isfinite(value):
        raise ValueError(f"the capacitance at {at_hz:.6g} Hz is not a finite number")
    return float(value)


def series_capacitance(freq_hz, z):
    """C = -1 / (omega Im Z) of a capacitor with a series resistance (F). Raises ValueError when
    Im Z is not negative or a value is not finite."""
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or not z.imag < 0:
        raise ValueError(f"impedance {z} is not that of a capacitor")
    return -1.0 / (2 * math.pi * float(freq_hz) * z.imag)


def mim_side_for(sides_um, caps_f, target_f=PAD_F):
    """The side (um) of a square MIM of target_f, from the capacitances caps_f of square MIMs of
    sides sides_um (three or more, increasing): the quadratic through them (area, perimeter and a
    constant), solved for target_f. Raises ValueError when the capacitance does not grow with the
    side, or the side found lies outside half the smallest to twice the largest side measured."""
    sides = np.asarray(sides_um, dtype=float)
    caps = np.asarray(caps_f, dtype=float)
    if sides.ndim != 1 or len(sides) < 3 or caps.shape != sides.shape:
        raise ValueError("need three or more sides and a capacitance for each")
    if not (np.all(np.isfinite(sides)) and np.all(np.isfinite(caps))):
        raise ValueError("a side or a capacitance is not a finite number")
    if np.any(np.diff(sides) <= 0) or np.any(np.diff(caps) <= 0) or caps[0] <= 0:
        raise ValueError(f"capacitances {caps.tolist()} do not grow with the sides "
                         f"{sides.tolist()}")
    a, b, c = np.polyfit(sides, caps, 2)
    roots = np.roots([a, b, c - target_f])
    real = [float(r.real) for r in roots if abs(r.imag) <= 1e-9 * abs(r) and r.real > 0]
    good = [r for r in real if sides[0] / 2 <= r <= 2 * sides[-1]
            and 2 * a * r + b > 0]
    if len(good) != 1:
        raise ValueError(f"no single side for {target_f:.4g} F from sides {sides.tolist()} and "
                         f"capacitances {caps.tolist()} (roots {real})")
    return good[0]


def zout_sweep(vdd, ops):
    """{side: [impedance of each code]} from the sweep's operating points.

    ops: {("high" | "low", code): (v_pad, i_out)}, every code of both states; "high" gives the
    pull-up impedance and "low" the pull-down one, by txlane.measure.zout_ohm. Raises ValueError
    on a missing point or what zout_ohm refuses."""
    result = {}
    for state, side in (("high", "pu"), ("low", "pd")):
        values = []
        for code in CODES:
            if (state, code) not in ops:
                raise ValueError(f"no operating point driving {state} at code {code}")
            v_pad, i_out = ops[(state, code)]
            values.append(measure.zout_ohm(vdd, v_pad, i_out, driving=state))
        result[side] = values
    return result


def figure_line(name, value, digits=4):
    """'name = value', refusing a value that is not a finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"figure {name} is {value!r}, not a finite number")
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.{digits}f}" if abs(value) < 1e6 else f"{name} = {value:.6e}"


# ----------------------------------------------------------------------------- decks

def _level(bit):
    """DC level (as deck text) at a kit inverter's input that gives logic bit at its output."""
    return "0" if bit else "{vdd}"


def block_lines(pu_code, pd_code, state):
    """The block and its input inverters: codes pu_code / pd_code, driving state; en = 1, every
    post bit 0. Sources: vm, vp (m, p), vpu0..5, vpd0..5 (codes), ven (en), vpost (post bits):
    each a DC level into a kit inverter whose output is the block's pin. Raises CodeError on a
    code outside 0..CODE_MAX."""
    if state not in STATES:
        raise ValueError(f"state {state!r} is not one of {STATES}")
    data = 1 if state == "high" else 0
    lines = ["vblk vddd 0 {vdd}", "vbench vddb 0 {vdd}"]
    pins = [("m", data), ("p", data)]
    pins += list(zip(trim.ports("pu"), trim.bits(pu_code, "pu code")))
    pins += list(zip(trim.ports("pd"), trim.bits(pd_code, "pd code")))
    pins += [("en", 1), ("postlo", 0)]
    for net, bit in pins:
        lines += [f"v{net} n{net} 0 dc {_level(bit)}",
                  f"xi{net} n{net} 0 0 vddb vddb {net} {INV}"]
    codes = " ".join(trim.ports("pu") + trim.ports("pd"))
    posts = " ".join(["postlo"] * LEGS)
    lines += [f"xdut m p {codes} {posts} en pad vddd 0 tx_sst_half"]
    return lines


def _alter_code(side, code):
    return [f"alter v{side}{i} dc = {0 if b else '$vdd_s'}"
            for i, b in enumerate(trim.bits(code))]


def _alter_state(state):
    level = "0" if state == "high" else "$vdd_s"     # the inverter inverts
    return [f"alter vm dc = {level}", f"alter vp dc = {level}"]


def _control_head():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=15", "op", "let vdd_v = v(vddd)", "set vdd_s = \"$&vdd_v\""]


def dc_deck_text(corner):
    """Session 1: the DC sweep of the 64 codes, both states, and the MIMs that size the pad's."""
    lines = [f"* {BENCH}: DC sweep of the {trim.NCODES} codes of one tx_sst_half into 50 ohm to vdd/2, "
             f"corner {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += block_lines(0, 0, "high")
    lines += [f"rport pad sport {Z0:g}", "vport sport 0 dc {vdd/2}"]
    for k, side in enumerate(SIZING_SIDES_UM):
        lines += [f"xcsz{k} csz{k} 0 {MIM} w={side:g} l={side:g}",
                  f"rsz{k} csz{k} ssz{k} {Z0:g}", f"vsz{k} ssz{k} 0 dc 0 ac 1"]
    lines += _control_head()
    for code in CODES:
        lines += _alter_code("pu", code) + _alter_code("pd", code)
        for state in STATES:
            lines += _alter_state(state)
            lines += ["op", f"wrdata {BENCH}_dc_{state}_{code:02d}.dat v(pad) i(vport)"]
    # three points asked for (ngspice may drop the last), as the table reader needs two rows
    lines += [f"ac lin 3 {SIZING_FREQ_HZ:.6g} {3 * SIZING_FREQ_HZ:.6g}",
              f"wrdata {BENCH}_mim_sizing.dat "
              + " ".join(f"v(csz{k}) v(ssz{k})" for k in range(len(SIZING_SIDES_UM)))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck_text(corner, pu_code, pd_code, mim_side_um):
    """Session 2: the AC runs at the chosen codes, driving high then low."""
    lines = [f"* {BENCH}: return loss of one tx_sst_half at its pad, codes pu {pu_code} pd "
             f"{pd_code}, corner {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += block_lines(pu_code, pd_code, "high")
    lines += [f"xcpad pad 0 {MIM} w={mim_side_um:.4f} l={mim_side_um:.4f}",
              f"rport pad sport {Z0:g}", f"vport sport 0 dc {{vdd/2}} ac {V_AC:g}",
              f"xcref cref 0 {MIM} w={mim_side_um:.4f} l={mim_side_um:.4f}",
              f"rref cref sref {Z0:g}", f"vref sref 0 dc {{vdd/2}} ac {V_AC:g}"]
    lines += _control_head()
    for state in STATES:
        lines += _alter_state(state)
        lines += ["op", f"wrdata {BENCH}_op_{state}.dat v(pad) i(vport)",
                  f"ac lin {N_FREQ} {F_START:.6g} {F_STOP:.6g}",
                  f"wrdata {BENCH}_ac_{state}.dat v(pad) v(sport) v(cref) v(sref)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- the bench

def run_sweep(corner):
    deck = corner.folder / f"{BENCH}_dc.sp"
    deck.write_text(dc_deck_text(corner))
    spice.run(deck, corner.folder)
    ops = {}
    for code in CODES:
        for state in STATES:
            op = wave.read_op(corner.folder / f"{BENCH}_dc_{state}_{code:02d}.dat",
                              ["v(pad)", "i(vport)"])
            ops[(state, code)] = (op["v(pad)"], op["i(vport)"])
    z = zout_sweep(corner.vdd, ops)
    names = [n for k in range(len(SIZING_SIDES_UM)) for n in (f"v(csz{k})", f"v(ssz{k})")]
    table = wave.read_ac_table(corner.folder / f"{BENCH}_mim_sizing.dat", names)
    if abs(table["frequency"][0] / SIZING_FREQ_HZ - 1) > 1e-9:
        raise ValueError(f"MIM sizing: points at {table['frequency'].tolist()} Hz where the first "
                         f"was to be {SIZING_FREQ_HZ:.6g} Hz")
    caps = []
    for k in range(len(SIZING_SIDES_UM)):
        y = port_admittance(table[f"v(ssz{k})"], table[f"v(csz{k})"])
        caps.append(series_capacitance(table["frequency"][0], 1.0 / y[0]))
    return z, caps


def read_state(folder, state, vdd, z_expected):
    """What session 2 wrote for one state, read from folder: {"z": the impedance at the operating
    point (ohm), "v_pad": V, "rl": ReturnLoss of S11, "c_block": Im(Y_pad - Y_mim) / omega and
    "c_mim": Im(Y_mim) / omega at PAD_CAP_AT_HZ (F)}. Raises WaveformError on a missing, garbled or
    truncated table, ValueError on fewer points than asked for, an impedance that is not the
    sweep's z_expected (within ZOUT_AGREEMENT), and what the measures refuse."""
    folder = Path(folder)
    op = wave.read_op(folder / f"{BENCH}_op_{state}.dat", ["v(pad)", "i(vport)"])
    z = measure.zout_ohm(vdd, op["v(pad)"], op["i(vport)"], driving=state)
    if not abs(z / z_expected - 1) <= ZOUT_AGREEMENT:
        raise ValueError(f"driving {state}: {z:.4f} ohm at the AC deck's operating point against "
                         f"{z_expected:.4f} ohm in the sweep at the same code")
    table = wave.read_ac_table(folder / f"{BENCH}_ac_{state}.dat",
                               ["v(pad)", "v(sport)", "v(cref)", "v(sref)"])
    freq = table["frequency"]
    if len(freq) != N_FREQ:
        raise ValueError(f"driving {state}: {len(freq)} AC points where {N_FREQ} were asked for")
    s11 = s11_from_port_run(table["v(sport)"], table["v(pad)"])
    y_mim = port_admittance(table["v(sref)"], table["v(cref)"])
    y_block = port_admittance(table["v(sport)"], table["v(pad)"]) - y_mim
    return {"z": z, "v_pad": op["v(pad)"], "rl": rlmeasure.return_loss_se(freq, s11),
            "c_block": capacitance_at(freq, y_block, PAD_CAP_AT_HZ),
            "c_mim": capacitance_at(freq, y_mim, PAD_CAP_AT_HZ)}


def run_ac(corner, pu_code, pd_code, side_um, z_sweep):
    deck = corner.folder / f"{BENCH}_ac.sp"
    deck.write_text(ac_deck_text(corner, pu_code, pd_code, side_um))
    spice.run(deck, corner.folder)
    got = {}
    for state, code, side in (("high", pu_code, "pu"), ("low", pd_code, "pd")):
        got[state] = read_state(corner.folder, state, corner.vdd, z_sweep[side][code])
        rl = got[state]["rl"]
        print(f"{BENCH}: driving {state}, code {code}: pad {got[state]['v_pad']:.4f} V, "
              f"{got[state]['z']:.3f} ohm; worst {rl.rl_min_db:.3f} dB at "
              f"{rl.f_worst_hz / 1e9:.3f} GHz, {rl.rl_db[0]:.3f} dB at "
              f"{rl.freq_hz[0] / 1e6:g} MHz; block alone {got[state]['c_block'] * 1e15:.2f} fF "
              f"at {PAD_CAP_AT_HZ / 1e9:g} GHz")
    return got


def main():
    corner = spice.corner_from_env()
    z, caps = run_sweep(corner)
    pu_code, z_pu = choose_code(z["pu"])
    pd_code, z_pd = choose_code(z["pd"])
    for side, label in (("pu", "pull-up"), ("pd", "pull-down")):
        lo, hi = min(z[side]), max(z[side])
        where = "inside" if lo <= Z_TARGET_OHM <= hi else "OUTSIDE"
        print(f"{BENCH}: {label} {z[side][0]:.3f} ohm at code 0, {z[side][32]:.3f} ohm at code 32, "
              f"{z[side][-1]:.3f} ohm at code {trim.CODE_MAX}: {Z_TARGET_OHM:g} ohm lies {where} "
              f"the range")
    side_um = mim_side_for(SIZING_SIDES_UM, caps)
    print(f"{BENCH}: corner {corner.name}; kit MIM of side {side_um:.4f} um for "
          f"{PAD_F * 1e15:g} fF (sides {SIZING_SIDES_UM} um measured "
          f"{', '.join(f'{c * 1e15:.2f}' for c in caps)} fF at {SIZING_FREQ_HZ / 1e6:g} MHz); "
          f"port {Z0:g} ohm to vdd/2; {N_FREQ} points from {F_START / 1e6:g} MHz to "
          f"{F_STOP / 1e9:g} GHz")
    got = run_ac(corner, pu_code, pd_code, side_um, z)
    results = {state: got[state]["rl"] for state in STATES}
    pad_cap, pad_load = got["high"]["c_block"], got["high"]["c_mim"]
    if not abs(pad_load / PAD_F - 1) <= PAD_LOAD_TOLERANCE:
        raise ValueError(f"the pad's MIM is {pad_load * 1e15:.3f} fF at {PAD_CAP_AT_HZ / 1e9:g} "
                         f"GHz, not {PAD_F * 1e15:g} fF within {PAD_LOAD_TOLERANCE:.1%}")
    worst = rlmeasure.worst_return_loss(results.values())
    worst_state = "high" if worst is results["high"] else "low"
    figures = {"pu_code": pu_code, "pd_code": pd_code, "zout_pu_ohm": z_pu, "zout_pd_ohm": z_pd,
               "rl_high_db": results["high"].rl_min_db, "rl_low_db": results["low"].rl_min_db,
               "rl_min_db": worst.rl_min_db, "f_worst_hz": worst.f_worst_hz,
               "pad_cap_ff": pad_cap * 1e15, "pad_load_ff": pad_load * 1e15}
    lines = [figure_line(name, value) for name, value in figures.items()]
    summary = {"corner": corner.name, "figures": figures, "worst_state": worst_state,
               "zout_sweep_ohm": z, "mim_side_um": side_um, "mim_sizing_f": caps}
    (corner.folder / f"{BENCH}_result.json").write_text(json.dumps(summary, indent=1))
    print(f"{BENCH}: worst state driving {worst_state}; pad_cap_ff is Im(Y)/omega of the block "
          f"alone at {PAD_CAP_AT_HZ / 1e9:g} GHz driving high, pad_load_ff the MIM's")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    spice.bench_main(BENCH, main)
