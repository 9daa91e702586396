"""DC block simulations of the driver half and the replica, at one corner and its drift conditions.

Two kinds of deck, each swept with `alter` inside one ngspice process (one thread). Each condition
has its own half deck and its own replica decks (plan()), so that they run side by side
(model/decks.py: at most its jobs() at once in the bench); a deck's load and the models'
expansion cost a few seconds, against a minute or more of sweeps in a deck that held them all:

half deck: one tx_sst_half, all legs on the main tap (post0..31 = 0), en = 1, m = p = the data
  level, pu = pd = the code (one kit buffer a bit drives both); its pad into 50 ohm to vdd/2 (the
  specification's notes: a 50 ohm load to vdd/2). For each pair of codes (2 n, 2 n + 1) one
  nested DC sweep of the data level (0, vdd) inside code bit 0 (0, vdd) gives both sides of both
  codes at that operating point: the rows' impedances

      zout_pu = (vdd - v_pad) / i_pad  (driving high),   zout_pd = v_pad / i_pad  (driving low).

  (Each DC command starts from no solution and costs about as much as four points of a sweep,
  so the tables are taken in as few commands as the points allow.)

replica deck: one tx_replica (en = 1, cmp_clk low) with the external 422 ohm
  resistor from rext to a source vrx and 1 pF at rext, as in the replica bench's deck. For each
  code c (pu = pd = c; one nested sweep covers codes 2 n and 2 n + 1), vrx at -0.3, 0, +0.3
  and +0.6 V: at vrx = 0 the pin sits at its real level; the
  four points give the four pull-up legs' current i(vrx) against the voltage across them
  (vdd - v_rext), so that another resistor can be modelled, and the divider's reference ref;
  these sweeps run with cal_pd = 0. tx_replica turns off the side that cal_pd does not select
  (with cal_pd = 0 the pair's pull-down is off and pdn sits at vdd), so each block is swept again
  with cal_pd = 1 for the pull-down pair's node pdn at pu = pd = c (sweeps_of(), merge_sweeps());
  the other blocks give pdn alone and are swept with cal_pd = 1 only. A cal_pd = 1 sweep takes
  code bit 0 alone, at vrx = 0: with the rext legs off, vrx moves rext only (pdn the same within
  1e-13 V as at the vrx = 0 point of the whole sweep, on the tt corner's shift deck, in 46 s
  instead of 84 s). A second block for each pd
  code puts the pull-up PAIR_SHIFT codes away (pdn2), so that the pull-down's resistance is
  known at three voltages with the half's. At the corner condition alone, pdn at off-diagonal
  codes (CHECK_PU x CHECK_PD) checks the level computed from the curves (model/bench.py).

Every static level (code bits, data, en, cal_pd, cmp_clk, post) comes from a DC source through a
kit sky130_fd_sc_hd__buf_2 on its own bench supply, as in the replica bench.

Conditions: the corner itself, its supply -5 % and +5 % at its temperature, and 0 C and 100 C at
its supply (the drift runs). The supply is changed with `alter` on every source that the deck
writes with {vdd}, the temperature with `option temp`.

The decks of a corner (plan()): for each condition a half deck (32 sweeps) and two replica
decks, "diag" (pu = pd, 32 sweeps) and "shift" (the pdn2 levels, 32 sweeps, and at the corner
with checks the 19 off-diagonal levels after them). Every deck is its own fresh load and holds
one condition, so a block's commands and their numbers are the same whichever other decks a
bench runs.

simulate(..., drift=False) takes the corner's own condition alone, for the benches that need only
figures at the corner itself (the codes of tx_logic on the model, the model's impedance there and
its link at the corner); add_drift() then adds the drift conditions' decks to those tables (the
model bench runs them beside its driver transient). checks=False leaves out the off-diagonal
check deck, for tables that only give codes (codes_on_model does not check pdn). Corner-only
tables serve corner_model() and corner_comparator() below, which answer at the corner's own
supply and temperature only, where model/replica.py's interpolation between the five conditions
weighs the corner's own values by exactly 1 and the others by exactly 0.
"""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import decks, replica
from txlane import codes as txcodes
from txlane import spice

NCODES = txcodes.NCODES          # codes 0..63 on six bits, bit 0 the half unit (txlane/codes.py)
CODE_BITS = txcodes.CODE_BITS
R_LOAD = 50.0            # the driver's load, to vterm (the rows' operating point)
REXT_OHM = 422.0         # the external resistor of the replica deck (benches/replica/replica_deck.spice)
CREXT = 1e-12            # its pin and board capacitance
VRX_POINTS = (-0.3, 0.0, 0.3, 0.6)
CHECK_PU = (0, 20, 40, 60)       # even: the two codes of a block share bit 0 (the half unit)
CHECK_PD = (4, 16, 28, 40, 52)
PAIR_SHIFT = 12           # even, so that the two codes of a block share bit 0; 6 units
SUPPLY_STEP = 0.05
DRIFT_TEMPS = (0.0, 100.0)
CONDITIONS = ("corner", "vdd_lo", "vdd_hi", "t_lo", "t_hi")


class TableError(RuntimeError):
    """A block simulation failed or its output is missing, truncated or garbled."""


def conditions(vdd, temp):
    """The conditions of one corner (five, four at a corner at 0 or 100 C): name -> (vdd, temp)."""
    out = {"corner": (vdd, temp), "vdd_lo": (vdd * (1 - SUPPLY_STEP), temp),
           "vdd_hi": (vdd * (1 + SUPPLY_STEP), temp)}
    # a corner at 0 or 100 C is itself that end of the range (model/replica.py Conditions)
    for name, t in (("t_lo", DRIFT_TEMPS[0]), ("t_hi", DRIFT_TEMPS[1])):
        if t != temp:
            out[name] = (vdd, t)
    return out


def code_bits(code):
    """[bit 0, ..., bit 5] of a code (txlane/codes.py; a CodeError, a ValueError, outside 0..63)."""
    return txcodes.bits(code)


def _static_sources(names):
    """DC sources (0 V until altered) and the kit buffers that drive the nets of these names."""
    lines = []
    for name in names:
        lines += [f"vs_{name} s_{name} 0 0",
                  f"xb_{name} s_{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__buf_2"]
    return lines


def _head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}",
            "vvdd vdd 0 {vdd}", "vbench vddb 0 {vdd}"]


def _set_levels(levels, vdd):
    return [f"alter vs_{name} dc = {vdd * bit:.6g}" for name, bit in levels.items()]


def _set_condition(vdd, temp):
    return [f"alter vvdd dc = {vdd:.6g}", f"alter vbench dc = {vdd:.6g}", f"option temp = {temp:.6g}"]


def _code_levels(pu, pd):
    levels = {f"pu{k}": b for k, b in enumerate(code_bits(pu))}
    levels.update({f"pd{k}": b for k, b in enumerate(code_bits(pd))})
    return levels


def half_deck(header, netlist, conds, datafile):
    """The half deck and the list of blocks (condition, code pair n) it writes, in order; each
    block has four rows: (data 0, code 2n), (data 1, code 2n), (data 0, code 2n+1), (data 1, 2n+1)."""
    static = [f"c{k}" for k in range(CODE_BITS)] + ["dat", "en", "postlo"]
    lines = _head("model DC tables: one tx_sst_half into 50 ohm to vdd/2", header, netlist)
    lines += _static_sources(static)
    posts = " ".join(["postlo"] * 32)
    code = " ".join(f"c{k}" for k in range(CODE_BITS))
    lines += [f"xdrv dat dat {code} {code} {posts} en pad vdd 0 tx_sst_half",
              f"rload pad term {R_LOAD:g}", "vterm term 0 {vdd/2}",
              # No KLU here either (as the replica deck): with KLU and the kit's ngbehavior=hsa
              # 126 of the 128 points of the tt corner's deck fell back to dynamic gmin stepping
              # (20 338 Newton iterations, 34.9 s of analysis); on ngspice's own sparse solver
              # none did (2 816 iterations, 12.2 s), every v(pad) the same within 8e-10 V and
              # every i(vterm) within 2.2e-9 of its value (docs/model.md, section "Cost").
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12", "set appendwrite"]
    blocks = []
    for cname, (vdd, temp) in conds.items():
        lines += _set_condition(vdd, temp) + _set_levels({"en": 1, "postlo": 0}, vdd)
        lines += [f"alter vterm dc = {vdd / 2:.6g}"]
        for pair in range(NCODES // 2):
            bits = code_bits(2 * pair)
            lines += _set_levels({f"c{k}": bits[k] for k in range(1, CODE_BITS)}, vdd)
            lines += [f"dc vs_dat 0 {vdd:.6g} {vdd:.6g} vs_c0 0 {vdd:.6g} {vdd:.6g}",
                      f"wrdata {datafile} v(pad) i(vterm) v(vdd)", "destroy all"]
            blocks.append((cname, pair))
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", blocks


REPLICA_GROUPS = ("diag", "shift", "checks")


def replica_pairs(cname, group):
    """The (pu, pd) of one group of replica blocks at condition cname, all even: "diag" pu = pd;
    "shift" a second level of the pull-down pair for each pd code, against a pull-up PAIR_SHIFT
    codes stronger (weaker near the top of the range), so that the pull-down's resistance is
    known at three voltages across it (with the half's operating point); "checks" the
    off-diagonal check blocks CHECK_PU x CHECK_PD, at the corner only."""
    if group == "diag":
        return [(c, c) for c in range(0, NCODES, 2)]
    if group == "shift":
        return [(c + PAIR_SHIFT if c + PAIR_SHIFT < NCODES else c - PAIR_SHIFT, c)
                for c in range(0, NCODES, 2)]
    if group == "checks":
        if cname != "corner":
            raise TableError(f"check blocks are taken at the corner only, not at {cname}")
        return [(pu, pd) for pu in CHECK_PU for pd in CHECK_PD if pu != pd]
    raise TableError(f"unknown group of replica blocks {group!r}")


def sweeps_of(pu, pd):
    """The cal_pd values a replica block is swept at, in order: a diagonal block (pu = pd) gives
    the rext levels (cal_pd = 0) and pdn (cal_pd = 1), the others pdn alone (cal_pd = 1)."""
    return (0, 1) if pu == pd else (1,)


def sweep_rows(cal_pd):
    """The rows that one replica sweep writes: with cal_pd = 0 vrx (VRX_POINTS) inside code bit 0
    (0, vdd); with cal_pd = 1 code bit 0 alone, at vrx = 0 (module docstring)."""
    return 2 * len(VRX_POINTS) if cal_pd == 0 else 2


def merge_sweeps(blocks, raw):
    """One array of the blocks' rows (the REPLICA_COLUMNS after the sweep, 2 x len(VRX_POINTS)
    rows: vrx inside code bit 0) from the raw sweeps of the deck (a list, sweeps_of() for each
    block, in order; sweep_rows() rows each): v(rext), i(vrx), ref and vdd from the cal_pd = 0
    sweep, v(xrep.pdn) at vrx = 0 from the cal_pd = 1 sweep. What no sweep gave is NaN: pdn at
    vrx other than 0, and every column but vrx and pdn of a block swept at cal_pd = 1 alone (the
    rext legs are off there; those are not read)."""
    raw = list(raw)
    want = sum(len(sweeps_of(pu, pd)) for _, pu, pd in blocks)
    if len(raw) != want:
        raise TableError(f"replica deck: {len(raw)} sweeps where {want} were expected")
    npts, real = len(VRX_POINTS), VRX_POINTS.index(0.0)
    pdn = 1 + REPLICA_COLUMNS.index("v(xrep.pdn)")
    vdd_col = 1 + REPLICA_COLUMNS.index("v(vdd)")
    out, k = [], 0
    for _, pu, pd in blocks:
        sw = sweeps_of(pu, pd)
        side = np.asarray(raw[k + sw.index(1)])
        if side.shape != (sweep_rows(1), 1 + len(REPLICA_COLUMNS)):
            raise TableError(f"replica deck: a cal_pd = 1 sweep of shape {side.shape} at ({pu}, {pd})")
        vdd = side[0, vdd_col]
        if not (abs(side[0, 0]) < 1e-6 and abs(side[1, 0] - vdd) < 1e-6):
            raise TableError(f"replica deck: the cal_pd = 1 sweep at ({pu}, {pd}) is not code bit 0 "
                             f"from 0 to vdd (swept {side[:, 0].tolist()})")
        if 0 in sw:
            blk = np.asarray(raw[k + sw.index(0)], dtype=float).copy()
            if blk.shape != (sweep_rows(0), 1 + len(REPLICA_COLUMNS)):
                raise TableError(f"replica deck: a cal_pd = 0 sweep of shape {blk.shape} at ({pu}, {pd})")
        else:
            blk = np.full((sweep_rows(0), 1 + len(REPLICA_COLUMNS)), np.nan)
            blk[:, 0] = np.tile(VRX_POINTS, 2)
        blk[:, pdn] = np.nan
        blk[real, pdn], blk[npts + real, pdn] = side[0, pdn], side[1, pdn]
        out.append(blk)
        k += len(sw)
    return np.stack(out)


def replica_deck(header, netlist, conds, datafile, checks=True, groups=None):
    """The replica deck and the list of blocks (condition, pu, pd) it writes, in order. Code bit 0
    of pu and pd comes from one source; each block is swept at each cal_pd of sweeps_of(): with
    cal_pd = 0 a nested sweep of vrx (VRX_POINTS) inside that bit (0, vdd), rows 0..3 at codes
    (pu, pd) and rows 4..7 at (pu + 1, pd + 1); with cal_pd = 1 that bit alone at vrx = 0
    (sweep_rows()); pu and pd even.
    groups: which groups of replica_pairs() each condition holds, in the order diag, shift,
    checks (default all three; checks at the corner only, and only with checks)."""
    upper = lambda side: [f"{side}{k}" for k in range(1, CODE_BITS)]
    static = ["c0"] + upper("pu") + upper("pd") + ["cal_pd", "cmp_clk", "en"]
    lines = _head("model DC tables: tx_replica with the external resistor", header, netlist)
    lines += _static_sources(static)
    lines += ["xrep c0 " + " ".join(upper("pu")) + " c0 " + " ".join(upper("pd"))
              + " cal_pd cmp_clk rext cmp_out en vdd 0 tx_replica",
              f"rrext rext rx {REXT_OHM:g}", "vrx rx 0 0", f"crext rext 0 {CREXT:g}",
              "xlcmp cmp_out 0 0 vddb vddb cmp_load sky130_fd_sc_hd__inv_2",
              # No KLU here: with KLU (and the kit's ngbehavior=hsa) the Newton step from the
              # last point failed at nearly every point of the sweep, even 0.1 mV away, and
              # every point fell back to gmin stepping (about 150 iterations a point); ngspice's
              # own sparse solver takes each point from the last one, at a quarter of the
              # iterations, to the same levels within 2e-12 (docs/failures/ci-time-six-bit-tables.md).
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12", "set appendwrite"]
    blocks = []
    step = VRX_POINTS[1] - VRX_POINTS[0]
    vectors = "v(rext) i(vrx) v(xrep.pdn) v(xrep.ref) v(vdd)"
    groups = REPLICA_GROUPS if groups is None else tuple(groups)
    unknown = [g for g in groups if g not in REPLICA_GROUPS]
    if unknown:
        raise TableError(f"unknown group(s) of replica blocks {unknown}")
    for cname, (vdd, temp) in conds.items():
        lines += _set_condition(vdd, temp) + _set_levels({"en": 1, "cal_pd": 0, "cmp_clk": 0}, vdd)
        pairs = []
        for group in REPLICA_GROUPS:
            if group in groups and (group != "checks" or (cname == "corner" and checks)):
                pairs += replica_pairs(cname, group)
        for pu, pd in pairs:
            bits_u, bits_d = code_bits(pu), code_bits(pd)
            if bits_u[0] or bits_d[0]:
                raise TableError(f"replica deck: codes ({pu}, {pd}) must be even")
            levels = {f"pu{k}": bits_u[k] for k in range(1, CODE_BITS)}
            levels.update({f"pd{k}": bits_d[k] for k in range(1, CODE_BITS)})
            lines += _set_levels(levels, vdd)
            # Only the side that cal_pd selects conducts (tx_replica): the rext levels with
            # cal_pd = 0 (diagonal blocks only), the pull-down pair's pdn with cal_pd = 1.
            for cal_pd in sweeps_of(pu, pd):
                lines += _set_levels({"cal_pd": cal_pd}, vdd)
                if cal_pd == 0:
                    lines.append(f"dc vrx {VRX_POINTS[0]:.6g} {VRX_POINTS[-1]:.6g} {step:.6g} "
                                 f"vs_c0 0 {vdd:.6g} {vdd:.6g}")
                else:   # pdn alone: code bit 0 at vrx = 0 (sweep_rows())
                    lines.append(f"dc vs_c0 0 {vdd:.6g} {vdd:.6g}")
                lines += [f"wrdata {datafile} {vectors}", "destroy all"]
            blocks.append((cname, pu, pd))
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", blocks


AC_POINTS_PER_DECADE = 10
NOISE_FSTOP = 3e9         # noise integrated to twice the Nyquist frequency of 3 Gb/s


def smallsignal_deck(header, netlist, vdd, temp, code):
    """One tx_sst_half at the code (simulate() takes the one nearest 50 ohm), all legs on the main tap, pad into 50 ohm to vdd/2, driving
    high and then low: the pad's impedance with an AC current into the pad, Z = Z_s || 50 ohm,
    and the pad's output noise (devices and the load) integrated from 10 MHz to NOISE_FSTOP.
    No KLU (it breaks .noise)."""
    static = [f"pu{k}" for k in range(CODE_BITS)] + [f"pd{k}" for k in range(CODE_BITS)] + ["dat", "en", "postlo"]
    lines = _head("model small-signal: one tx_sst_half, output impedance and noise", header, netlist)
    lines += _static_sources(static)
    posts = " ".join(["postlo"] * 32)
    lines += ["xdrv dat dat " + " ".join(f"pu{k}" for k in range(CODE_BITS)) + " "
              + " ".join(f"pd{k}" for k in range(CODE_BITS)) + f" {posts} en pad vdd 0 tx_sst_half",
              f"rload pad term {R_LOAD:g}", "vterm term 0 {vdd/2}", "iac 0 pad dc 0 ac 1",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += _set_condition(vdd, temp) + _set_levels({"en": 1, "postlo": 0}, vdd)
    lines += _set_levels(_code_levels(code, code), vdd)
    for name, data in (("hi", 1), ("lo", 0)):
        lines += _set_levels({"dat": data}, vdd)
        lines += [f"ac dec {AC_POINTS_PER_DECADE} 10meg 48g", f"wrdata zs_{name}.dat v(pad)",
                  f"noise v(pad) iac dec 20 10meg {NOISE_FSTOP:g}", "setplot noise2",
                  f"wrdata noise_{name}.dat onoise_total", "destroy all"]
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_smallsignal(workdir, code):
    """Z_s (single-ended, both states) on the AC grid, the differential Z_s = Z_hi + Z_lo, and the
    differential pad noise sqrt(n_hi^2 + n_lo^2) (V rms)."""
    out = {}
    for name in ("hi", "lo"):
        path = Path(workdir) / f"zs_{name}.dat"
        if not path.is_file():
            raise TableError(f"{path}: no small-signal table")
        rows = [ln.split() for ln in path.read_text().splitlines()[1:]]
        try:
            data = np.array(rows, dtype=float)
        except ValueError:
            raise TableError(f"{path}: garbled") from None
        if data.ndim != 2 or data.shape[1] != 3 or len(data) < 20:
            raise TableError(f"{path}: not a table of f, re, im")
        z = data[:, 1] + 1j * data[:, 2]
        zs = 1.0 / (1.0 / z - 1.0 / R_LOAD)
        out[f"f"] = data[:, 0]
        out[f"zs_{name}"] = zs
        npath = Path(workdir) / f"noise_{name}.dat"
        if not npath.is_file():
            raise TableError(f"{npath}: no noise figure")
        fields = npath.read_text().split()
        try:
            out[f"noise_{name}"] = float(fields[-1])
        except (ValueError, IndexError):
            raise TableError(f"{npath}: garbled") from None
        if not 0 < out[f"noise_{name}"] < 1e-2:
            raise TableError(f"{npath}: noise {out[f'noise_{name}']} V is not a pad's")
    zd = out["zs_hi"] + out["zs_lo"]
    if not (70 < zd[0].real < 140):
        raise TableError(f"differential source resistance {zd[0].real:.1f} ohm at the lowest frequency is not a driver's")
    return {"f": out["f"].tolist(), "zs_diff_re": zd.real.tolist(), "zs_diff_im": zd.imag.tolist(),
            "noise_v_rms_hi": out["noise_hi"], "noise_v_rms_lo": out["noise_lo"],
            "noise_v_rms_diff": float(np.hypot(out["noise_hi"], out["noise_lo"])),
            "code": int(code)}


def read_blocks(path, columns, rows_per_block, nblocks):
    """Blocks of an appended wrdata file: each a header line naming the sweep and `columns`, then
    rows_per_block rows of numbers. Raises TableError on any difference from that."""
    return np.stack(read_sized_blocks(path, columns, [rows_per_block] * nblocks))


def read_sized_blocks(path, columns, sizes):
    """Blocks of an appended wrdata file, block b a header line naming the sweep and `columns`,
    then sizes[b] rows of numbers; a list of arrays. Raises TableError on any difference."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise TableError(f"{path}: last line has no end of line (truncated)")
    lines = text.splitlines()
    want = sum(1 + n for n in sizes)
    if len(lines) != want:
        raise TableError(f"{path}: {len(lines)} lines where {len(sizes)} blocks of {want} lines "
                         "in all were expected")
    number = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
    out, at = [], 0
    for n in sizes:
        head = lines[at].split()
        if [h.lower() for h in head[1:]] != [c.lower() for c in columns]:
            raise TableError(f"{path}:{at + 1}: header {head} does not name {columns}")
        blk = np.empty((n, len(columns) + 1))
        for r in range(n):
            fields = lines[at + 1 + r].split()
            if len(fields) != len(columns) + 1 or not all(number.match(f) for f in fields):
                raise TableError(f"{path}:{at + 2 + r}: garbled row {fields}")
            blk[r] = [float(f) for f in fields]
        out.append(blk)
        at += 1 + n
    return out


HALF_COLUMNS = ["v(pad)", "i(vterm)", "v(vdd)"]
REPLICA_COLUMNS = ["v(rext)", "i(vrx)", "v(xrep.pdn)", "v(xrep.ref)", "v(vdd)"]
# Priorities of the decks in the bench's slots (model/decks.py, lower first): the corner's decks
# (the codes wait for them) before the drift conditions' (only the drift runs need them).
PRIORITY_CORNER = 0
PRIORITY_DRIFT = 2


def corner_conditions(vdd, temp):
    """The corner's own condition alone: {"corner": (vdd, temp)}."""
    return {"corner": conditions(vdd, temp)["corner"]}


# The replica decks of one condition: the check blocks (at the corner) stay in the deck of the
# shift blocks, after them. The replica's DC levels depend a little on what the deck solved
# before (the check levels taken in a deck of their own came out up to 2.3 mV lower than after
# the shift blocks, docs/failures/model-dc-deck-history.md); after the shift blocks they are the
# very numbers of one deck holding every block, as are the diag and shift blocks each from a
# fresh load.
REPLICA_DECKS = (("diag",), ("shift", "checks"))


def plan(header, netlist, conds, checks=True):
    """The DC decks of these conditions, each its own ngspice run: for each condition one half
    deck and two replica decks, "diag" and "shift" (with the check blocks after the shift
    blocks at the corner, with checks); the corner's first. A list of (name, kind, text,
    blocks) with kind "half" or "replica"."""
    out = []
    names = sorted(conds, key=lambda c: c != "corner")
    for cname in names:
        one = {cname: conds[cname]}
        name = f"dc_half_{cname}"
        out.append((name, "half", *half_deck(header, netlist, one, name + ".dat")))
        for groups in REPLICA_DECKS:
            name = f"dc_replica_{cname}_{groups[0]}"
            out.append((name, "replica", *replica_deck(header, netlist, one, name + ".dat",
                                                       checks=checks, groups=groups)))
    return out


def _run_plan(decks_of_plan, workdir, priority, after_half_corner=None):
    """Write and run the decks of a plan side by side (model/decks.py); return the parsed blocks
    (half_blocks, half, rep_blocks, rep) in the plan's order. after_half_corner(half_blocks,
    half): run once the corner's half deck has been read, while the others still run (the
    small-signal deck needs its code)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for name, _, text, _ in decks_of_plan:
        dat = workdir / f"{name}.dat"
        if dat.exists():
            dat.unlink()
        (workdir / f"{name}.sp").write_text(text)

    def read(name, kind, blocks):
        if kind == "half":
            return read_blocks(workdir / f"{name}.dat", HALF_COLUMNS, 4, len(blocks))
        sizes = [sweep_rows(cal_pd) for _, pu, pd in blocks for cal_pd in sweeps_of(pu, pd)]
        raw = read_sized_blocks(workdir / f"{name}.dat", REPLICA_COLUMNS, sizes)
        return merge_sweeps(blocks, raw)

    parsed = {}
    failures = []
    with ThreadPoolExecutor(max_workers=len(decks_of_plan)) as pool:
        def job(name, kind, blocks):
            decks.run_one(workdir / f"{name}.sp", workdir, priority, spice.DC_POOL)
            parsed[name] = read(name, kind, blocks)
            if kind == "half" and name == "dc_half_corner" and after_half_corner is not None:
                after_half_corner(blocks, parsed[name])
        futures = [pool.submit(job, name, kind, blocks) for name, kind, _, blocks in decks_of_plan]
        for future in futures:
            try:
                future.result()
            except (decks.DeckError, TableError) as error:
                failures.append(str(error))
    if failures:
        raise TableError("; ".join(failures))
    out = {}
    for kind in ("half", "replica"):
        names = [(name, blocks) for name, k, _, blocks in decks_of_plan if k == kind]
        out[kind] = ([b for _, blocks in names for b in blocks],
                     np.concatenate([parsed[name] for name, _ in names], axis=0))
    return out["half"][0], out["half"][1], out["replica"][0], out["replica"][1]


def simulate(header, netlist, vdd, temp, workdir, drift=True, checks=True, priority=PRIORITY_CORNER):
    """Run the DC decks at the corner (vdd, temp) and, with drift, its drift conditions, side by
    side, and the small-signal deck once the corner's half deck has given its code; return the
    tables. drift=False: the corner's own condition alone (module docstring). checks=False: no
    off-diagonal check blocks (pdn_check empty), for tables that serve codes_on_model alone,
    which does not check the computed pdn (model/bench.py pdn_check does, in the stage).

    Result: {"conditions": {name: [vdd, temp]}, "half": {name: {"pu"|"pd": {"v_pad", "i_pad",
    "drop", "zout"}}}, "replica": {name: {"v_rext", "i_rext", "vrx", "pdn_diag", "ref"}},
    "pdn_check": [[pu, pd, v_pdn], ...], "smallsignal": {...}} with arrays as lists (JSON), codes
    along the first axis.
    """
    workdir = Path(workdir)
    conds = conditions(vdd, temp) if drift else corner_conditions(vdd, temp)
    small = {}

    def smallsignal(blocks, half):
        # the small-signal deck at the code nearest 50 ohm on both sides at the corner
        corner = assemble_half(corner_conditions(vdd, temp), blocks, half)["corner"]
        zpu, zpd = np.asarray(corner["pu"]["zout"]), np.asarray(corner["pd"]["zout"])
        code = int(np.argmin(np.abs(zpu - R_LOAD) + np.abs(zpd - R_LOAD)))
        (workdir / "smallsignal.sp").write_text(smallsignal_deck(header, netlist, vdd, temp, code))
        decks.run_one(workdir / "smallsignal.sp", workdir, priority, spice.DC_POOL)
        small["tables"] = read_smallsignal(workdir, code)

    half_blocks, half, rep_blocks, rep = _run_plan(plan(header, netlist, conds, checks), workdir,
                                                   priority, smallsignal)
    tables = assemble(conds, half_blocks, half, rep_blocks, rep)
    tables["smallsignal"] = small["tables"]
    return tables


def add_drift(tables, header, netlist, vdd, temp, workdir, priority=PRIORITY_DRIFT):
    """Corner-only tables of this corner (simulate(drift=False)) with the drift conditions added:
    their decks run (side by side) and the result is the tables that simulate(drift=True) gives,
    the corner's blocks and the small-signal figures taken from the tables given."""
    if not corner_only(tables):
        raise TableError(f"tables at {sorted(tables['conditions'])}: drift conditions are added to "
                         "corner-only tables")
    if [float(x) for x in tables["conditions"]["corner"]] != [float(vdd), float(temp)]:
        raise TableError(f"tables of the corner {tables['conditions']['corner']}, not of "
                         f"({vdd}, {temp})")
    conds = conditions(vdd, temp)
    others = {k: v for k, v in conds.items() if k != "corner"}
    part = assemble(others, *_run_plan(plan(header, netlist, others, checks=False), workdir, priority))
    out = {"conditions": {k: list(v) for k, v in conds.items()},
           "half": {k: (tables if k == "corner" else part)["half"][k] for k in conds},
           "replica": {k: (tables if k == "corner" else part)["replica"][k] for k in conds},
           "pdn_check": tables["pdn_check"], "smallsignal": tables["smallsignal"]}
    return out


def assemble_half(conds, half_blocks, half):
    """The half's tables of these conditions from its parsed blocks: {condition: {"pu"|"pd":
    {"v_pad", "i_pad", "drop", "zout"}}}; checks supplies and signs."""
    out = {}
    for cname, (vdd, temp) in conds.items():
        sides = {}
        idx = [i for i, (c, pair) in enumerate(half_blocks) if c == cname]
        if len(idx) != NCODES // 2:
            raise TableError(f"half table at {cname}: {len(idx)} code pairs")
        blk = half[idx]                          # pair, row, (data, v_pad, i(vterm), v_vdd)
        if np.any(np.abs(blk[:, :, 3] - vdd) > 1e-6):
            raise TableError(f"half table at {cname}: supply is not {vdd} V")
        if not (np.allclose(blk[:, 0::2, 0], 0.0, atol=1e-6) and np.allclose(blk[:, 1::2, 0], vdd, atol=1e-6)):
            raise TableError(f"half table at {cname}: data sweep misplaced")
        for side, rows in (("pu", (1, 3)), ("pd", (0, 2))):
            # codes 2n and 2n + 1 of each pair, in code order
            v_pad = blk[:, list(rows), 1].reshape(-1)
            i_term = blk[:, list(rows), 2].reshape(-1)
            i_pad = i_term if side == "pu" else -i_term          # out of the pad when high
            drop = (vdd - v_pad) if side == "pu" else v_pad
            if np.any(i_pad <= 0) or np.any(drop <= 0):
                raise TableError(f"half table at {cname} {side}: current or drop not positive "
                                 "(a swapped side or sign)")
            sides[side] = {"v_pad": v_pad.tolist(), "i_pad": i_pad.tolist(), "drop": drop.tolist(),
                           "zout": (drop / i_pad).tolist()}
        out[cname] = sides
    return out


def assemble(conds, half_blocks, half, rep_blocks, rep):
    """Arrange the parsed blocks into the tables of simulate(); checks supplies and signs."""
    tables = {"conditions": {k: list(v) for k, v in conds.items()},
              "half": assemble_half(conds, half_blocks, half), "replica": {}, "pdn_check": []}
    for cname, (vdd, temp) in conds.items():
        idx = [i for i, (c, pu, pd) in enumerate(rep_blocks) if c == cname and pu == pd]
        if len(idx) != NCODES // 2:
            raise TableError(f"replica table at {cname}: {len(idx)} code pairs")
        npts = len(VRX_POINTS)
        # codes 2n (rows 0..3) and 2n + 1 (rows 4..7) of each block, in code order
        blk = rep[idx].reshape(NCODES // 2, 2, npts, -1).reshape(NCODES, npts, -1)
        if np.any(np.abs(blk[:, :, 5] - vdd) > 1e-6):
            raise TableError(f"replica table at {cname}: supply is not {vdd} V")
        if not np.allclose(blk[:, :, 0], np.array(VRX_POINTS)[None, :], atol=1e-6):
            raise TableError(f"replica table at {cname}: vrx sweep misplaced")
        real = VRX_POINTS.index(0.0)
        if np.any(blk[:, :, 2] <= 0):
            raise TableError(f"replica table at {cname}: pull-up current not positive")
        tables["replica"][cname] = {
            "vrx": blk[:, :, 0].tolist(), "v_rext": blk[:, :, 1].tolist(), "i_rext": blk[:, :, 2].tolist(),
            "v_rext_422": blk[:, real, 1].tolist(), "pdn_diag": blk[:, real, 3].tolist(),
            "ref": float(np.mean(blk[:, real, 4])), "ref_spread": float(np.ptp(blk[:, real, 4]))}
        # the second pdn level of each pd code (pu PAIR_SHIFT away)
        shifted = {}
        for i, (c, pu, pd) in enumerate(rep_blocks):
            if c == cname and abs(pu - pd) == PAIR_SHIFT and i not in shifted.values():
                shifted.setdefault(pd, i)
        if sorted(shifted) != list(range(0, NCODES, 2)):
            raise TableError(f"replica table at {cname}: second pdn levels missing")
        pu2, v2 = [], []
        for pd in range(0, NCODES, 2):
            i = shifted[pd]
            for b in (0, 1):
                pu2.append(rep_blocks[i][1] + b)
                v2.append(float(rep[i, b * npts + real, 3]))
        tables["replica"][cname]["pdn2_pu"] = pu2
        tables["replica"][cname]["pdn2"] = v2
    real = VRX_POINTS.index(0.0)
    seen = set()
    for i, (cname, pu, pd) in enumerate(rep_blocks):
        if cname == "corner" and pu != pd and (pu, pd) not in seen and abs(pu - pd) != PAIR_SHIFT:
            seen.add((pu, pd))
            tables["pdn_check"].append([pu, pd, float(rep[i, real, 3])])
            tables["pdn_check"].append([pu + 1, pd + 1, float(rep[i, len(VRX_POINTS) + real, 3])])
    return tables


def corner_only(tables):
    """True when the tables hold the corner's own condition alone (simulate(drift=False))."""
    return set(tables["conditions"]) == {"corner"}


class CornerConditions(replica.Conditions):
    """The corner's own condition alone, in place of model/replica.py's five: weights() gives
    {"corner": 1.0} at exactly the corner's supply and temperature, which is what the five-condition
    interpolation gives there (x_c + [x_v(vdd_c) - x_c] + [x_T(T_c) - x_c], each bracket exactly
    0), and refuses any other supply or temperature: the drift conditions were not simulated."""

    def __init__(self, conds):
        if set(conds) != {"corner"}:
            raise replica.ReplicaError(f"corner-only conditions hold {sorted(conds)}, not the corner alone")
        vdd, temp = conds["corner"]
        self.conds = {"corner": (float(vdd), float(temp))}
        self.vdd_c, self.temp_c = self.conds["corner"]
        self.v_axis = [(self.vdd_c, "corner")]
        self.t_axis = [(self.temp_c, "corner")]

    def weights(self, vdd, temp):
        if float(vdd) != self.vdd_c or float(temp) != self.temp_c:
            raise replica.ReplicaError(
                f"the tables hold the corner's own condition alone ({self.vdd_c} V, {self.temp_c} C): "
                f"no figure at {vdd} V, {temp} C (simulate the drift conditions for that)")
        return {"corner": 1.0}


class CornerModel(replica.ReplicaModel):
    """model/replica.py's ReplicaModel on tables of the corner's own condition alone."""

    def __init__(self, conds, r4, ref_ratio, zout=None, source=""):
        self.conditions = CornerConditions(conds)
        self.r4 = r4
        self.ref_ratio = ref_ratio
        self.zout_tables = zout
        self.source = source + " (the corner's own condition alone)"
        for side in ("pu", "pd"):
            if "corner" not in r4[side] or "corner" not in ref_ratio:
                raise replica.ReplicaError(f"no {side} data at the corner")


def _tables(tables):
    """tables as a dict: the dict itself, or the tables read from the path of their JSON file."""
    return load(tables) if isinstance(tables, (str, Path)) else tables


def corner_model(tables):
    """The replica model of corner-only tables (a dict or the path of their JSON file)."""
    return CornerModel.from_tables(_tables(tables))


def model_of(tables):
    """The replica model of these tables: CornerModel for corner-only tables, otherwise
    model/replica.py's ReplicaModel over the five conditions."""
    return CornerModel.from_tables(tables) if corner_only(tables) else replica.ReplicaModel.from_tables(tables)


def table_comparator(tables, *, rext_ohm, offset_v, noise_v, seed, vdd, temp):
    """model/replica.py's table_comparator on the tables of one corner at its five conditions (a
    dict or the path of their JSON file): the comparator factory for tx_logic on the model in the
    drift runs."""
    return replica.table_comparator(_tables(tables), rext_ohm=rext_ohm, offset_v=offset_v,
                                    noise_v=noise_v, seed=seed, vdd=vdd, temp=temp)


def corner_comparator(tables, *, rext_ohm, offset_v, noise_v, seed, vdd, temp):
    """model/replica.py's table_comparator on corner-only tables (a dict or the path of their
    JSON file): the comparator factory for tx_logic on the model at the corner's own supply and
    temperature (the power-up calibration)."""
    return replica.Comparator(corner_model(tables), rext_ohm=rext_ohm, offset_v=offset_v,
                              noise_v=noise_v, seed=seed, vdd=vdd, temp=temp)


def save(tables, path):
    Path(path).write_text(json.dumps(tables))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table file")
    try:
        tables = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not a table file ({error})") from None
    for key in ("conditions", "half", "replica", "pdn_check", "smallsignal"):
        if key not in tables:
            raise TableError(f"{path}: no '{key}' section")
    return tables
