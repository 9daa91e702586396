"""The block transient of the serializer's last stage and the driver, at one corner.

Deck: four 750 MHz phases, each from a pulse source through a kit sky130_fd_sc_hd__clkinv_4, into
four tx_clkbuf (phase k rises k UI after phase 0). Every clock net, y and yb, carries the loads
that the lane top (circuits/tx_lane.spice) puts on phase 90's nets: its route's capacitor and its
dummy gate loads (tx_clkdummy), read from that file (clock_loads()), since the lane gives every
phase those same loads; on phase 0 of the lane, tx_mux16to4's and tx_div4's clock pins stand where
the other phases have dummies, and the two blocks are left out here. The two tx_mux4to1 (main on a0..a3, post on
p0..p3) take the four clocks; each stream comes from a PWL source through a kit
sky130_fd_sc_hd__inv_2, with the 20 fF wire that tx_mux16to4 places on each of its outputs, and
changes in the middle of the window two windows before its own (so it is stable through its
window and the next). The muxes drive the two tx_predrv, which drive the two tx_sst_half wired as
in circuits/tx_lane.spice (p half: m = main y, p = post yb -> txp; n half: m = main yb,
p = post y -> txn), at the calibrated codes, every leg on the main tap (post0..31 = 0), into the
long channel (benches/channels/long.spice) and its termination (term.spice). The post path runs
(its predriver loads the legs' p inputs as in the lane) and carries the bits one UI later, as
tx_mux16to4's post streams do.

Bits: a de Bruijn sequence of order 4 (16 bits) and one more bit, 17 bits (CYCLE) that are sent
four times (REPEATS), so that every 4-bit pattern falls at least once in every one of the four
windows (17 is odd: the sequence moves one window each time round), each (key, window) of the
lookup (model/driver.py) once or twice. The four times round are sent in one transient (PARTS =
1; pattern_bits(): 79 bits, 29.5 ns): the cycle four times over after LEAD bits (the
end of the cycle, so that the first segments have their history and the deck's start from its
operating point has settled; not wholly: a longer lead still moves the pads, docs/failures/
model-driver-transient-parts.md) and before TAIL bits (the cycle's start). part_bits() also splits
it into 2 or 4 parts, each from its own operating point (part j sends the cycle 4 / parts
times, its first pattern bit in window j 4 / parts, after LEAD + j 4 / parts bits), each segment
after the same eight bits or more as in the one deck. Before ee3a073 the stage ran two parts of
45 and 47 bits (18.1 and 18.8 ns) side by side; the second part's segments were not the one
deck's (its pads follow more than the eight bits before them:
docs/failures/model-driver-transient-parts.md), and the one deck simulates 0.80 of their time
(docs/model.md, section "Cost").

Bit k of a part (k = 0 its first lead bit) goes through window k mod 4, the window of the lane's
bit k (bit j of a word is on stream j mod 4). Phase 0 rises at the clock buffer's input at
T0 + 4 m UI; window i of cycle m opens when phase i rises, T0 + (4 m + i) UI plus the buffer's
delay, and carries bit 4 m + i.

Saved: the pads v(txp), v(txn) and the far end v(rxp), v(rxn) (COLUMNS), all that the stage
reads. Every source time (the phases' pulses, the streams' PWL corners, the stop time) is on the
1/9 ps grid of txlane/timegrid.py and printed at full precision, so that corners that coincide by
design (one phase's fall and another's rise) are the same number in the deck: printed with six
digits they lay up to 10 fs apart and ngspice restarted its step at each.
"""
from pathlib import Path

import numpy as np

from model.dctables import code_bits
from txlane import spice
from txlane.timegrid import fmt

UI = 1 / 3e9
T_CK = 4 * UI
T0 = 1.0e-9              # first rising edge of phase 0 at the clock buffer's input
EDGE = 40e-12            # bench source edges (as the lane bench)
# The time step, chosen by a convergence check (model/drivertran_convergence.py, make
# convergence-driver; docs/convergence.md, "The model's driver transient"): part 0 at tt against a
# run at TMAX 2.5 ps and reltol 1e-4, the far end at the eye centres within 1 mV: 0.447 mV at 5 ps
# and the header's reltol (4 228 time points a part), where 20 ps gave 3.90 mV (1 642 points),
# 10 ps 1.86 mV and 7.5 ps 1.21 mV.
TMAX = 5e-12             # largest time step
RELTOL = None            # the deck's own reltol; None: the sign-off header's (reltol=1e-3)
CLK_DELAY = 0.2e-9       # nominal clock buffer delay, used only to place the stream changes
LEAD = 8
TAIL = 3
PARTS = 1                # one deck of the whole pattern (module docstring)
ROOT = Path(__file__).resolve().parents[1]
CHANNELS = ROOT / "benches" / "channels"
# The vectors that the stage reads: the pads (the segment lookup, model/driver.py) and the far end
# (the block check, model/bench.py block_check); nothing reads another net of this deck.
COLUMNS = ["v(txp)", "v(txn)", "v(rxp)", "v(rxn)"]
# A machine-wide slot for each part's run (txlane/spice.py machine_slot, DRIVER_POOL): the benches
# of every corner run side by side in a sign-off run, and a part holds 0.33 GB with the run's reduced
# kit model file (the pools' budget is at txlane/spice.py LANE_POOL).
MACHINE_POOL = spice.DRIVER_POOL


def de_bruijn(order):
    """The binary de Bruijn sequence B(2, order) (Lyndon-word construction), length 2^order."""
    a = [0] * (2 * order)
    seq = []

    def db(t, p):
        if t > order:
            if order % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, 2):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


CYCLE = de_bruijn(4) + [1]             # 17 bits
REPEATS = 4                            # the cycle in each of the four windows


def part_bits(j, parts=PARTS, lead=LEAD, tail=TAIL):
    """(bits, first, stop) of part j of `parts` (1, 2 or 4): bits[first:stop] is the CYCLE sent
    REPEATS / parts times, its first bit in window c (c = j REPEATS / parts, first = lead + c, so
    that the part holds the cycles c, c + 1, ... of one deck sending it REPEATS times); the lead
    is the end of the cycle, the tail its start."""
    if parts not in (1, 2, 4) or not 0 <= j < parts:
        raise ValueError(f"part {j!r} of {parts!r}: parts must be 1, 2 or 4")
    per = REPEATS // parts
    first = lead + j * per
    lead_bits = (CYCLE * (first // len(CYCLE) + 1))[-first:] if first else []
    bits = np.array(lead_bits + CYCLE * per + CYCLE[:tail], dtype=np.uint8)
    return bits, first, first + per * len(CYCLE)


def pattern_bits():
    """(bits, first, stop) of the whole pattern in one record: the cycle sent REPEATS times after
    LEAD bits (part_bits(0, parts=1)), every (key, window) once or twice."""
    return part_bits(0, parts=1)


def pattern_parts(parts=PARTS):
    """The parts' (bits, first, stop) (part_bits), part 0 first."""
    return [part_bits(j, parts) for j in range(parts)]


def _pwl(levels, times, vdd):
    pts = [(0.0, levels[0] * vdd)]
    for level, t in zip(levels[1:], times[1:]):
        pts += [(t, pts[-1][1]), (t + EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{fmt(t)} {v:.4f}" for t, v in pts) + ")"


def stream_sources(bits, vdd):
    """PWL sources and kit inverters for the main streams a0..a3 and the post streams p0..p3.

    Stream i carries bit 4 m + i in cycle m (post: bit 4 m + i - 1); it changes at the middle of
    window i + 2 of cycle m - 1, i.e. at T0 + (4 m + i - 1.5) UI + CLK_DELAY.
    """
    n = len(bits)
    cycles = (n + 3) // 4
    padded = np.concatenate([bits, np.zeros(4 * cycles - n + 1, dtype=np.uint8)])
    lines = []
    for tap, shift in (("a", 0), ("p", 1)):
        for i in range(4):
            levels, times = [], []
            for m in range(cycles):
                k = 4 * m + i - shift
                bit = int(padded[k]) if k >= 0 else int(bits[-1])
                levels.append(1 - bit)                     # the kit inverter inverts
                times.append(0.0 if m == 0 else T0 + (4 * m + i - 1.5) * UI + CLK_DELAY)
            lines += [f"vs{tap}{i} s{tap}{i} 0 {_pwl(levels, times, vdd)}",
                      f"xi{tap}{i} s{tap}{i} 0 0 vddb vddb {tap}{i} sky130_fd_sc_hd__inv_2",
                      f"xcw{tap}{i} {tap}{i} 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3"]
    return lines


def clock_loads():
    """Instance lines that load every clock net (c0..c270 and c0b..c270b) as the lane top loads
    phase 90's: its route capacitor and dummy gate loads on c90 and c90b (txlane.lanetop), repeated
    on every phase's y or yb net."""
    from txlane.lanetop import clock_load_cards
    found = {"c90": [], "c90b": []}
    for net, words in clock_load_cards(rename={"vss": "0", "vdds": "vdd"}):
        if net in found:
            found[net].append(words[2:])
    if not found["c90"] or not found["c90b"]:
        raise ValueError("the lane top has no loads on c90 or c90b")
    lines = []
    for phase in ("0", "90", "180", "270"):
        for side in ("", "b"):
            net = f"c{phase}{side}"
            lines += [f"xl{net}_{j} {net} " + " ".join(rest) for j, rest in enumerate(found["c90" + side])]
    return lines


def deck(header, netlist, vdd, pu, pd, bits, datafile, post=0):
    """The deck text and its stop time. post: legs on the post tap (0 for the model's lookup; a
    check of the model may set another)."""
    pu_bits, pd_bits = code_bits(pu), code_bits(pd)
    lines = [f"* model block transient: clocks, 4:1 muxes, predrivers, driver halves, long channel",
             f".include {header}", f".include {netlist}",
             f".include {CHANNELS / 'long.spice'}", f".include {CHANNELS / 'term.spice'}",
             "vdd vdd 0 {vdd}", "vbench vddb 0 {vdd}"]
    for k, name in enumerate(["ph0", "ph90", "ph180", "ph270"]):
        t_fall = T0 + k * UI
        lines += [f"v{name} s{name} 0 pulse({{vdd}} 0 {fmt(t_fall)} {fmt(EDGE)} {fmt(EDGE)} "
                  f"{fmt(T_CK / 2 - EDGE)} {fmt(T_CK)})",
                  f"xi{name} s{name} 0 0 vddb vddb {name} sky130_fd_sc_hd__clkinv_4"]
    lines += ["xcb0 ph0 c0 c0b vdd 0 tx_clkbuf", "xcb90 ph90 c90 c90b vdd 0 tx_clkbuf",
              "xcb180 ph180 c180 c180b vdd 0 tx_clkbuf", "xcb270 ph270 c270 c270b vdd 0 tx_clkbuf"]
    lines += clock_loads()
    lines += stream_sources(bits, vdd)
    lines += ["xmuxm a0 a1 a2 a3 c0 c90 c180 c270 ms ms_b vdd 0 tx_mux4to1",
              "xmuxp p0 p1 p2 p3 c0 c90 c180 c270 ps ps_b vdd 0 tx_mux4to1",
              "xpdm ms mainy mainyb vdd 0 tx_predrv", "xpdp ps posty postyb vdd 0 tx_predrv"]
    # static levels: one kit inverter holds each level
    lines += ["vs_lo ns_lo 0 {vdd}", "xs_lo ns_lo 0 0 vddb vddb s_lo sky130_fd_sc_hd__inv_2",
              "vs_hi ns_hi 0 0", "xs_hi ns_hi 0 0 vddb vddb s_hi sky130_fd_sc_hd__inv_2"]
    lvl = lambda b: "s_hi" if b else "s_lo"
    codes = " ".join(lvl(b) for b in pu_bits) + " " + " ".join(lvl(b) for b in pd_bits)
    posts = " ".join(["s_hi"] * post + ["s_lo"] * (32 - post))
    lines += [f"xhp mainy postyb {codes} {posts} s_hi txp vdd 0 tx_sst_half",
              f"xhn mainyb posty {codes} {posts} s_hi txn vdd 0 tx_sst_half",
              "xch txp txn rxp rxn chan_long", "xterm rxp rxn chan_term"]
    tstop = T0 + (len(bits) + 4) * UI + 0.8e-9
    lines += [".options klu" + (f" reltol={RELTOL:g}" if RELTOL is not None else ""),
              f".tran 5p {fmt(tstop)} 0 {TMAX:.1e}", ".save " + " ".join(COLUMNS),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "run", "rusage all",
              f"wrdata {datafile} " + " ".join(COLUMNS),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tstop


def simulate(header, netlist, vdd, pu, pd, workdir, priority=0, queued=None):
    """Run the PARTS block transients side by side in workdir/part0, part1, ... (model/decks.py,
    each also holding one of the machine-wide MACHINE_POOL slots); return a
    list of (record, bits, first, stop) a part: the record is the table of COLUMNS over time
    (txlane.wave.read_table), bits the bits sent, bits[first:stop] the pattern. queued: a
    threading.Event set once every part holds its place in the bench's queue (decks.run)."""
    from model import decks
    from txlane import wave
    workdir = Path(workdir)
    runs = []
    for j, (bits, first, stop) in enumerate(pattern_parts()):
        folder = workdir / f"part{j}"
        folder.mkdir(parents=True, exist_ok=True)
        datafile = folder / "tran.dat"
        if datafile.exists():
            datafile.unlink()
        text, tstop = deck(header, netlist, vdd, pu, pd, bits, datafile.name)
        (folder / "tran.sp").write_text(text)
        runs.append((folder, datafile, tstop, bits, first, stop))
    decks.run([(folder / "tran.sp", folder) for folder, *_ in runs], priority, MACHINE_POOL, queued)
    return [(wave.read_table(datafile, COLUMNS, t_stop=tstop), bits, first, stop)
            for _, datafile, tstop, bits, first, stop in runs]


def read_parts(workdir):
    """The records of a finished simulate() in workdir, as simulate() returns them."""
    from txlane import wave
    return [(wave.read_table(Path(workdir) / f"part{j}" / "tran.dat", COLUMNS), bits, first, stop)
            for j, (bits, first, stop) in enumerate(pattern_parts())]
