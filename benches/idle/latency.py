"""Pipeline latency of the transistor lane, from tx_logic's pins to the driver's legs: the deck and
its measurement, run by the idle bench (benches/idle/idle.py) in its own run at its corner, before
its main transient, in the subfolder `latency` of its run folder.

Electrical idle is constant words on d and post = 16 of 32. The post thermometer goes from tx_logic
straight to the legs of both tx_sst_half; the data goes d -> tx_mux16to4 -> tx_mux4to1 -> tx_predrv
-> the legs. tx_logic delays its post override by IDLE_POST_DELAY_LD ld periods; this deck measures
the two paths on transistors so that the idle bench places its post pins from them and checks the
RTL's delay against the rule (txlane/pipeline.py holds the rule and the arithmetic).

The deck is the lane deck of benches/lane/lane.py (every tx_ cell of circuits/tx_lane.spice, the
long channel with its pads and the 100 ohm far end, the four phases through kit clkinv_4, static
levels on kit inverters, the divider's power-up state by .ic, the pads and far end at the common
mode at the operating point), with one change: post0..post15 are launched, like d0..d15, by kit
flops (sky130_fd_sc_hd__dfxtp_1, the logic's flop type) clocked on the falling edge of the lane's
own ld through one kit inv_2, so that post leaves the logic's place with the same clock-to-q as d.
post16..post31 stay low. Codes: the idle bench's (tx_logic on the model at this corner).

Words (16-bit halves, d0 first): HALVES below; half 0 is held by the flops from t = 0 and half
n + 1 launched on ld's falling edge n (as the lane bench). Half n reaches the legs about 0.14 ns
after falling edge n (one ld period and a little after its launch). The pattern is as short as
the measurement allows: one all-ones stretch, so that half 1's first bit is a rising edge at the
legs and half 4's a falling one (the only edges of the main stream: each half's first bit is its
crossing at the legs' m input, the main predriver's y at vdd/2), and post0..post15 rise on falling
edge POST_RISE_EDGE and fall on POST_FALL_EDGE, where halves 1 to 3 are all ones (at the legs
about 0.5 ns after those edges the data is constant for more than 4 UI each way). The record
stops at T0 + len(HALVES) ld periods, past the search window of half 4's first bit.

Figures (measure()): per edge, in ns:
- d launch: falling ld edge (v(ld) at vdd/2) to d0 at vdd/2 (the bench flop's clock-to-q);
- d to legs: falling ld edge that launches a half to that half's first bit at v(mainy) (vdd/2);
- m to gate: v(mainy) to the tap select's output g of main leg 31 of the p half (the leg's own select);
- post launch: falling ld edge to post0 at vdd/2; post pin to gate: post0 at vdd/2 to g of leg 0
  of the p half (through the leg's post inverter and its tap select).
latencies() turns them into a txlane.pipeline.Latencies. Every function raises ValueError or
BenchError when the record is missing, truncated or garbled, or an edge is not where the pattern
puts it.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
for _p in (ROOT, ROOT / "benches" / "lane"):
    if str(_p) not in sys.path:
        sys.path.insert(0, str(_p))

import lane  # noqa: E402  (benches/lane/lane.py: the lane deck's parts)
from txlane import pipeline, spice, timegrid, wave  # noqa: E402

UI = lane.UI
T_WORD = lane.T_WORD            # one ld period, 16 UI
T0 = lane.T0
# The latency deck's own largest step, chosen by its own convergence check (docs/convergence-
# driver-benches.md, section "The latency deck": at 20 ps every latency within 2.0 ps of a run at
# 5 ps and reltol 1e-4, the rule's residue within 0.003 UI). Not the lane deck's TMAX, which the
# lane's eye at the far end sets (docs/convergence.md); tied to it, this deck ran at 7.5 ps with
# 2.2 times the time points for the same latencies (docs/failures/idle-latency-step-of-the-lane.md).
TMAX = 20e-12
HALVES = [0x0000, 0xFFFF, 0xFFFF, 0xFFFF, 0x0000]
POST_RISE_EDGE = 2              # post0..15 launched high on falling ld edge 2
POST_FALL_EDGE = 3              # and low again on falling edge 3
POST_LEGS = 16
FOLDER = "latency"              # the subfolder of the idle bench's run folder
# The cells that the lane deck instantiates (circuits/tx_lane.spice and the deck's sources): the
# bench's cell list in signoff/tx.toml must hold them all.
LANE_CELLS = ("tx_clkbuf", "tx_div4", "tx_mux16to4", "tx_mux4to1", "tx_predrv", "tx_sst_half",
              "tx_replica", "tx_clkdummy", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_4",
              "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxtp_1")


def check_cells(netlist):
    """BenchError naming the lane's cells that the sign-off netlist does not define."""
    text = Path(netlist).read_text(errors="replace")
    have = {m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    missing = [cell for cell in LANE_CELLS if cell.lower() not in have]
    if missing:
        raise spice.BenchError(f"the sign-off netlist {netlist} lacks {', '.join(missing)}: the "
                               "latency deck is the whole lane, so the bench's cells in "
                               "signoff/tx.toml must list every cell of LANE_CELLS")


def deck_text(corner, codes, halves=HALVES, tmax=TMAX, reltol=None):
    """The lane deck with post0..15 on kit flops; returns (text, t_stop, saved vectors, the
    vectors of main leg 31's and post leg 0's g). reltol: the deck's own (None: the sign-off
    header's)."""
    vdd = corner.vdd
    text, _, _ = lane.lane_deck(corner, codes, 0, halves, 16 * len(halves))
    # lane_deck ties every post leg to its static low level; legs 0..15 get flops here.
    ports = lane.lane_ports()
    xline = next(line for line in text.splitlines() if line.startswith("xlane "))
    nets = xline.split()[1:-1]
    if len(nets) != len(ports):
        raise spice.BenchError("the lane deck's xlane line does not match tx_lane's ports")
    for leg in range(POST_LEGS):
        nets[ports.index(f"post{leg}")] = f"post{leg}"
    new_x = "xlane " + " ".join(nets) + " tx_lane"
    n_edges = len(halves) - 1
    t_change = [0.0] + [T0 + n * T_WORD for n in range(1, n_edges)]
    # D of the post flops: changes at rising ld edge n are launched at falling edge n.
    levels = [int(POST_RISE_EDGE <= n < POST_FALL_EDGE) for n in range(n_edges)]
    flops = []
    for leg in range(POST_LEGS):
        flops += [f"vp{leg} sp{leg} 0 {lane.pwl(levels, t_change, vdd)}",
                  f"xfp{leg} ldn sp{leg} 0 0 vddb vddb post{leg} {lane.FLOP}",
                  ".ic " + " ".join(f"v(xfp{leg}.{node})={'{vdd}' if (1 - is_q) else '0'}"
                                    for node, is_q in lane.FLOP_NODES.items())]
    half = "xhp"
    g_main, g_post = gate_vector(corner.netlist, half, 31), gate_vector(corner.netlist, half, 0)
    vectors = ["v(ld)", "v(d0)", "v(post0)", "v(xlane.mainy)", g_main, g_post]
    t_stop = T0 + len(halves) * T_WORD
    out = []
    seen = set()
    for line in text.splitlines():
        if line.startswith("xlane "):
            out += flops + [new_x]
        elif line.startswith(".options "):
            out.append(".options klu" + ("" if reltol is None else f" reltol={reltol:g}"))
        elif line.startswith(".tran "):
            out.append(f".tran 10p {timegrid.fmt(t_stop)} 0 {tmax:.6g}")
        elif line.startswith(".save "):
            out.append(".save " + " ".join(vectors))
        elif line.startswith("wrdata "):
            out.append("wrdata latency.dat " + " ".join(vectors))
        else:
            out.append(line)
            continue
        seen.add(line.split()[0])
    if seen != {"xlane", ".options", ".tran", ".save", "wrdata"}:
        raise spice.BenchError(f"the lane deck lacks lines the latency deck replaces: it has "
                               f"{sorted(seen)}")
    return "\n".join(out) + "\n", t_stop, vectors, (g_main, g_post)


def gate_vector(netlist, half, leg):
    """The vector of leg `leg`'s tap-select output g in half `half` of the lane: xleg<k>.g in the
    schematic, xleg<k>_g in the extracted layout (the sign-off netlist says which)."""
    extracted = "tx_sst_half" in spice.netlist_kind(netlist).split("schematic", 1)[1]
    return f"v(xlane.{half}.xleg{leg}{'_' if extracted else '.'}g)"


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, linearly interpolated."""
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    out = []
    for i in index:
        if above[i] == rising:
            f = (level - v[i - 1]) / (v[i] - v[i - 1])
            out.append(t[i - 1] + f * (t[i] - t[i - 1]))
    return np.array(out)


def all_crossings(t, v, level):
    return np.sort(np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)]))


def one_after(times, t_from, t_to, what):
    """The single crossing in (t_from, t_to); ValueError if there is none or more than one."""
    inside = times[(times > t_from) & (times < t_to)]
    if inside.size != 1:
        raise ValueError(f"{what}: {inside.size} crossings between {t_from * 1e9:.3f} and "
                         f"{t_to * 1e9:.3f} ns where the pattern puts exactly one")
    return float(inside[0])


def measure(table, vdd, gates, halves=HALVES):
    """Every figure of the module docstring from the record (a dict of arrays); gates: the
    vectors of main leg 31's and post leg 0's g."""
    t = table["time"]
    mid = vdd / 2
    ld_falls = crossings(t, table["v(ld)"], mid, rising=False)
    n_edges = len(halves) - 1
    if ld_falls.size < n_edges:
        raise ValueError(f"{ld_falls.size} falling ld edges in the record, the pattern needs {n_edges}")
    d0 = all_crossings(t, table["v(d0)"], mid)
    mainy = all_crossings(t, table["v(xlane.mainy)"], mid)
    post0 = all_crossings(t, table["v(post0)"], mid)
    g_main = all_crossings(t, table[gates[0]], mid)
    g_post = all_crossings(t, table[gates[1]], mid)

    launch, to_legs, m_to_gate = [], [], []
    for n in range(n_edges):                       # half n + 1 launched on falling edge n
        if ((halves[n + 1] ^ halves[n]) & 1) == 0:
            continue                               # no edge at this half boundary
        tf = ld_falls[n]
        t_d0 = one_after(d0, tf, tf + T_WORD / 2, f"d0 after falling ld edge {n}")
        t_m = one_after(mainy, tf + 0.5 * T_WORD, tf + 1.5 * T_WORD,
                        f"main stream at the legs, first bit of half {n + 1}")
        t_g = one_after(g_main, t_m, t_m + 0.5 * UI * 4, f"gate of main leg 31, half {n + 1}")
        launch.append(t_d0 - tf)
        to_legs.append(t_m - tf)
        m_to_gate.append(t_g - t_m)
    if not to_legs:
        raise ValueError("the pattern has no half that starts with an edge")

    post_launch, post_to_gate = [], []
    for n in (POST_RISE_EDGE, POST_FALL_EDGE):
        tf = ld_falls[n]
        t_p = one_after(post0, tf, tf + T_WORD / 2, f"post0 after falling ld edge {n}")
        t_g = one_after(g_post, t_p, t_p + 4 * UI, f"gate of post leg 0 after post0 edge {n}")
        post_launch.append(t_p - tf)
        post_to_gate.append(t_g - t_p)
    # The post change must not move the main legs' gates (the data is constant there).
    for t_p in post0:
        near = g_main[(g_main > t_p - 2 * UI) & (g_main < t_p + 4 * UI)]
        if near.size:
            raise ValueError("a main leg's gate moved within 4 UI of a post change: the pattern's "
                             "data is not constant there")
    t_ld = float(np.mean(np.diff(ld_falls)))
    return {"ld_period_ns": t_ld * 1e9,
            "d_launch_ns": [x * 1e9 for x in launch],
            "d_to_legs_ns": [x * 1e9 for x in to_legs],
            "m_to_gate_ns": [x * 1e9 for x in m_to_gate],
            "post_launch_ns": [x * 1e9 for x in post_launch],
            "post_pin_to_gate_ns": [x * 1e9 for x in post_to_gate]}


def run(corner, codes, tmax=TMAX, reltol=None):
    """The latency deck at this corner in corner.folder/FOLDER: (Latencies, the edges, analysis
    seconds or None, the deck's time points or None)."""
    check_cells(corner.netlist)
    lane.check_netlist(corner.netlist)
    folder = corner.folder / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    text, t_stop, vectors, gates = deck_text(corner, codes, tmax=tmax, reltol=reltol)
    deck = folder / "latency.sp"
    deck.write_text(text)
    log = spice.run_in_pool(deck, folder, spice.LANE_POOL)
    table = wave.read_table(folder / "latency.dat", vectors, t_stop=t_stop)
    edges = measure(table, corner.vdd, gates)
    lat = pipeline.Latencies(corner.name, edges["d_launch_ns"], edges["d_to_legs_ns"],
                             edges["m_to_gate_ns"], edges["post_launch_ns"],
                             edges["post_pin_to_gate_ns"])
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    return (lat, edges, float(cpu.group(1)) if cpu else None,
            int(points.group(1)) if points else None)
