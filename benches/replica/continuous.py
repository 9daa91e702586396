"""tx_logic's bring-up search replayed in ONE continuous transient of tx_replica (rows.md, "replica:
the comparator's reference over a search").

The co-simulation (benches/replica/comparator.py) starts every decision from an operating point, so
nothing that one decision leaves on the comparator's inputs reaches the next. Here the whole
sequence that the logic drove (its trace: every change of rpu, rpd, cal_pd and en; its decisions:
every rising cmp_clk edge) is one transient of the same deck, from the en = 0 operating point, as
on the chip:

  - the sources step through kit buffers (EDGE_S edges at their inputs) at the logic's times,
    shifted so that en rises LEAD_NS after the start of the transient;
  - cmp_clk rises at each decision's edge and falls CMP_CLK_HIGH_WCLK word clocks later (tx_cal:
    cmp_clk rises at E+2 and falls at E+5, where the next codes are applied);
  - at each rising edge (cmp_clk at the cell's pin through vdd/2) the comparator's input
    difference inp - inn at its own input nodes (xrep.inp, xrep.inn, comparator side of the
    isolation gates) is read, and cmp_out one word clock later, when the logic's synchronizer
    takes it; a decision counts only if the StrongARM resolved (comparator.py's rule).

The reference of each decision is the operating point at its codes, cal_pd and en with cmp_clk
low, in the same ngspice session before the transient (same devices, same draw), taken at the
start of a one-step transient so that the deck's hold of the comparator's SR latch applies
(initial_point()). Then

    shift_mv(n) = (inp - inn)(edge n) - (inp - inn)(operating point n),
    ref_shift_mv = max over n of |shift_mv(n)|        (the largest, whatever its sign).

The PWL vectors reach ngspice through `alter @src[pwl] = [ ... ]` (the deck's static sources and
cmp_clk are PWL sources here; everything else is the search deck, in the same order, so that a
mismatch sample draws the same devices).
"""
import re
from pathlib import Path

import numpy as np

from benches.replica import comparator as cmp
from txlane import timegrid, wave

# tx_cal: cmp_clk rises at E+2 and falls at E+5 (three word clocks high), where the next codes are
# applied; the logic's synchronizer takes cmp_out at E+3 (one word clock after the edge).
CMP_CLK_HIGH_WCLK = 3
READ_WCLK = 1
LEAD_NS = 5.0              # en rises this long after the start of the transient
EDGE_S = cmp.EDGE_S
TSTEP_S = 20e-12
# Largest time step. The row replica_ref_shift is read here to the microvolt: on the tt search's
# replay (scratch runs at commit 5fbf61f's code, the same header, netlist and logic trace), 1 ns
# and 2 ns gave 0.1961 and 0.1983 mV against 0.1936 mV at 0.5 ns (a decision's shift up to 2.8
# and 4.8 uV away): kept at 0.5 ns. (The search's decisions, which need only the sign of inputs
# of 2 mV and more, run at comparator.py's TMAX_S.)
TMAX_S = 0.5e-9
TAIL_NS = 2.0              # the transient runs this long past the last cmp_clk fall
SOURCES_STATIC = None      # filled from comparator.input_levels() (all static sources)
COLUMNS = ["v(cmp_clk)", "v(cmp_out)", "v(xrep.outm)", "v(xrep.outp)", "v(xrep.inp)",
           "v(xrep.inn)", "v(rext)", "v(xrep.pdn)", "v(xrep.ref)", "v(xrep.sel)", "v(xrep.rsel)",
           "i(vvdd)"]
OP_COLUMNS = ["v(xrep.inp)", "v(xrep.inn)", "v(rext)", "v(xrep.pdn)", "v(xrep.ref)", "i(vvdd)"]
# The operating points: transients of this length, read at t = 0 (run(), initial_point()).
OP_STEP_S = timegrid.at(TSTEP_S)
# The logic's cmp_clk edge times and its change times agree with the word clock within this (ns).
TIME_TOL_NS = 0.01
PULSE_LINE = re.compile(r"^(v\w+)(\s+\S+\s+0\s+)pulse\(0 0 1n 50p 50p 1 2\)\s*$", re.M)


class ReplayError(RuntimeError):
    """The logic's sequence cannot be replayed, or the continuous transient failed."""


def deck_text(header, netlist):
    """The search deck with its static sources and cmp_clk as PWL sources (held at 0 V until
    altered)."""
    text = cmp.deck_text(header, netlist, driver=False)
    text, n = PULSE_LINE.subn(r"\1\2pwl(0 0 1 0)", text)
    expected = len(cmp.input_levels(0, 0, 0, 0)) + 1       # every static source and vclk
    if n != expected:
        raise ReplayError(f"the replica deck has {n} pulse sources to replay, expected {expected}")
    return text


def schedule(trace, decisions, word_ns):
    """The replay from the logic's run: (t0_ns, states, edges).

    states: [(t_ns, {"pu", "pd", "cal_pd", "en"}), ...] from the trace, the first the state before
    en rises (en = 0; "en" is the replica's enable, the trace's rep_en, which tx_logic lowers
    again when the bring-up's searches end); edges: [(t_rise_ns, t_fall_ns), ...] one per decision. t0_ns is the logic
    time of the transient's t = 0."""
    if not trace or not decisions:
        raise ReplayError("the logic's run has no trace or no decisions")
    keys = ("rpu", "rpd", "cal_pd", "rep_en")
    for rec in trace:
        missing = [k for k in keys + ("t_ns",) if k not in rec]
        if missing:
            raise ReplayError(f"trace record {rec} lacks {missing}")
    states = []
    for rec in trace:
        st = {"pu": rec["rpu"], "pd": rec["rpd"], "cal_pd": rec["cal_pd"], "en": rec["rep_en"]}
        cmp.input_levels(st["pu"], st["pd"], st["cal_pd"], st["en"])   # refuses bad levels
        if states and st == states[-1][1]:
            continue
        if states and rec["t_ns"] < states[-1][0]:
            raise ReplayError(f"trace out of order at {rec['t_ns']} ns")
        states.append((float(rec["t_ns"]), st))
    if states[0][1]["en"] != 0:
        raise ReplayError("the trace does not start with en = 0 (the bring-up's first state)")
    rises = [i for i in range(1, len(states)) if states[i][1]["en"] == 1]
    t_last = float(decisions[-1]["t_ns"])
    if not rises or any(s["en"] == 0 for t, s in states[rises[0]:] if t <= t_last):
        raise ReplayError("en does not rise once and stay high over the bring-up search")
    t_en = states[rises[0]][0]
    t0 = t_en - LEAD_NS
    # Before en rises, only the en = 0 state counts (its codes are those en rises with).
    first = dict(states[rises[0]][1], en=0)
    states = [(t0, first)] + states[rises[0]:]
    edges = []
    high = CMP_CLK_HIGH_WCLK * word_ns
    for k, d in enumerate(decisions):
        t_rise = float(d["t_ns"])
        t_fall = t_rise + high
        if edges and t_rise <= edges[-1][1]:
            raise ReplayError(f"decision {k + 1}: cmp_clk rises at {t_rise} ns before its previous "
                              f"fall at {edges[-1][1]} ns")
        # The state at the edge must be the decision's inputs.
        st = [s for t, s in states if t <= t_rise][-1]
        want = {"pu": d["pu"], "pd": d["pd"], "cal_pd": d["cal_pd"], "en": d["en"]}
        if st != want:
            raise ReplayError(f"decision {k + 1}: the trace holds {st} at its edge, the decision "
                              f"{want}")
        edges.append((t_rise, t_fall))
    # The next codes are applied where cmp_clk falls (tx_cal, E+5).
    for (t_rise, t_fall) in edges:
        later = [t for t, _ in states if t_rise < t <= t_fall + TIME_TOL_NS]
        if any(abs(t - t_fall) > TIME_TOL_NS for t in later):
            raise ReplayError(f"the inputs changed at {later} ns while cmp_clk was high "
                              f"({t_rise} to {t_fall} ns)")
    return t0, states, edges


def pwl_vectors(t0, states, edges, vdd):
    """{source: [t0, v0, t1, v1, ...]} in seconds and volts from the transient's start, every time
    on the grid of txlane/timegrid.py (the logic's times are whole picoseconds), so that a code
    change and the cmp_clk fall that it coincides with by design are one time in the deck."""
    names = list(cmp.input_levels(0, 0, 0, 0))
    vec = {}
    levels = [(t - t0, cmp.input_levels(s["pu"], s["pd"], s["cal_pd"], s["en"]))
              for t, s in states]
    edge = timegrid.at(EDGE_S)
    for src in names:
        pts = [(0.0, levels[0][1][src] * vdd)]
        for t_ns, lv in levels[1:]:
            v = lv[src] * vdd
            if v != pts[-1][1]:
                t = timegrid.at(t_ns * 1e-9)
                pts += [(t, pts[-1][1]), (timegrid.at(t + edge), v)]
        vec[src] = pts
    clk = [(0.0, 0.0)]
    for t_rise, t_fall in edges:
        a, b = timegrid.at((t_rise - t0) * 1e-9), timegrid.at((t_fall - t0) * 1e-9)
        clk += [(a, 0.0), (timegrid.at(a + edge), vdd), (b, vdd), (timegrid.at(b + edge), 0.0)]
    vec["vclk"] = clk
    return {k: [x for p in v for x in p] for k, v in vec.items()}


def alter_pwl(src, values):
    """alter line of a PWL source from [t0, v0, t1, v1, ...]: times on the grid at full precision
    (timegrid.fmt, off-grid times refused), levels with 17 digits."""
    if len(values) % 2:
        raise ReplayError(f"PWL vector of {src} has an odd count of values")
    fields = [timegrid.fmt(x) if k % 2 == 0 else f"{x:.17g}" for k, x in enumerate(values)]
    return f"alter @{src}[pwl] = [ " + " ".join(fields) + " ]"


def initial_point(path):
    """{name: value} of OP_COLUMNS at t = 0 of a one-step transient's wrdata table."""
    w = wave.read_table(path, OP_COLUMNS, t_stop=OP_STEP_S)
    if w["time"][0] != 0.0:
        raise ReplayError(f"{path}: the table does not start at t = 0")
    return {name: float(w[name][0]) for name in OP_COLUMNS}


def run(header, netlist, workdir, trace, decisions, word_ns, logic_answers, extra_states=()):
    """The operating points and the continuous transient; returns a dict with one record a
    decision ("shift_mv", "diff_mv", "op_diff_mv", "cmp_out", "agrees", ...), "ref_shift_mv",
    "first_disagreement" (the first decision whose cmp_out differs from logic_answers, or None)
    and "extra_ops": the operating points at extra_states (dicts pu, pd, cal_pd, en; cmp_clk
    low), taken in the same session after the decisions' points."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = cmp.header_vdd(header)
    t0, states, edges = schedule(trace, decisions, word_ns)
    if len(logic_answers) != len(decisions):
        raise ReplayError(f"{len(logic_answers)} answers for {len(decisions)} decisions")
    deck = workdir / "continuous_deck.spice"
    deck.write_text(deck_text(header, netlist))
    session = cmp.Session(deck, workdir, "continuous")
    try:
        ops = []
        first_state = states[0][1]
        todo = [(0, first_state)] + [(k + 1, {"pu": d["pu"], "pd": d["pd"], "cal_pd": d["cal_pd"],
                                               "en": d["en"]}) for k, d in enumerate(decisions)]
        todo += [(len(decisions) + 1 + j, st) for j, st in enumerate(extra_states)]
        for n, st in todo:
            lv = cmp.input_levels(st["pu"], st["pd"], st["cal_pd"], st["en"])
            lines = [alter_pwl(src, [0.0, v * vdd, 1.0, v * vdd]) for src, v in lv.items()]
            lines.append(alter_pwl("vclk", [0.0, 0.0, 1.0, 0.0]))
            out = f"op_{n:03d}.dat"
            # The operating point of a transient of one step (OP_STEP_S), read at its start: the
            # deck's .ic holds the comparator's SR latch at a logic level there, which an `op`
            # command would not (comparator.LATCH_IC).
            lines += [f"tran {TSTEP_S:.3e} {timegrid.fmt(OP_STEP_S)} 0 {timegrid.fmt(OP_STEP_S)}",
                      f"wrdata {out} " + " ".join(OP_COLUMNS), "destroy all"]
            session.command(lines, f"operating point {n}")
            ops.append(initial_point(workdir / out))
        vec = pwl_vectors(t0, states, edges, vdd)
        t_stop = timegrid.at(timegrid.at((edges[-1][1] - t0) * 1e-9) + timegrid.at(TAIL_NS * 1e-9))
        lines = [alter_pwl(src, v) for src, v in vec.items()]
        lines += [f"tran {TSTEP_S:.3e} {timegrid.fmt(t_stop)} 0 {TMAX_S:.3e}",
                  "wrdata continuous.dat " + " ".join(COLUMNS), "destroy all"]
        session.command(lines, "continuous transient")
        work = session.work()
    finally:
        session.close()
    w = wave.read_table(workdir / "continuous.dat", COLUMNS, t_stop=t_stop)
    result = judge(w, ops[:len(decisions) + 1], t0, edges, decisions, word_ns, vdd, logic_answers)
    result["extra_ops"] = ops[len(decisions) + 1:]
    result["ngspice"] = work
    return result


def judge(w, ops, t0, edges, decisions, word_ns, vdd, logic_answers):
    """Each decision of the continuous transient against its operating point (module docstring).
    ops[0] is the en = 0 point, ops[n] decision n's."""
    t = w["time"]

    def at(name, when):
        return float(np.interp(when, t, w[name]))

    out = []
    first_bad = None
    for k, ((t_rise, _), d) in enumerate(zip(edges, decisions)):
        n = k + 1
        t_src = (t_rise - t0) * 1e-9
        edge = cmp.first_crossing(t, w["v(cmp_clk)"], vdd / 2, t_src - 0.2e-9)
        t_read = t_src + READ_WCLK * word_ns * 1e-9
        if edge is None or edge > t_read:
            raise ReplayError(f"decision {n}: cmp_clk did not rise at the replica in the "
                              f"continuous transient")
        diff = (at("v(xrep.inp)", edge) - at("v(xrep.inn)", edge)) * 1e3
        op = ops[n]
        op_diff = (op["v(xrep.inp)"] - op["v(xrep.inn)"]) * 1e3
        split = np.abs(w["v(xrep.outm)"] - w["v(xrep.outp)"])
        t_res = cmp.first_crossing(t, split, cmp.RESOLVED_FRACTION * vdd, edge)
        v_out = at("v(cmp_out)", t_read)
        if t_res is None or t_res > t_read:
            raise ReplayError(f"decision {n} of the continuous transient did not resolve: the "
                              f"StrongARM outputs were not {cmp.RESOLVED_FRACTION:g} vdd apart "
                              f"within {(t_read - edge) * 1e9:.3f} ns of the edge")
        if v_out > cmp.LOGIC_HIGH * vdd:
            bit = 1
        elif v_out < cmp.LOGIC_LOW * vdd:
            bit = 0
        else:
            raise ReplayError(f"decision {n} of the continuous transient: cmp_out = {v_out:.3f} V "
                              f"at the read time is not a logic level")
        agrees = bit == logic_answers[k]
        if not agrees and first_bad is None:
            first_bad = n
        out.append({"n": n, "pu": d["pu"], "pd": d["pd"], "cal_pd": d["cal_pd"], "en": d["en"],
                    "edge_s": edge, "diff_mv": diff, "op_diff_mv": op_diff,
                    "shift_mv": diff - op_diff, "cmp_out": bit, "logic_cmp_out": logic_answers[k],
                    "agrees": agrees, "t_resolve_ps": (t_res - edge) * 1e12,
                    "supply_ma_op": -op["i(vvdd)"] * 1e3})
    if not out:
        raise ReplayError("no decision in the continuous transient")
    worst = max(out, key=lambda r: abs(r["shift_mv"]))
    return {"decisions": out, "ref_shift_mv": abs(worst["shift_mv"]), "worst": worst["n"],
            "first_disagreement": first_bad, "ops": ops, "t0_ns": t0,
            "settling": settling(w, ops, t0, edges, decisions, word_ns)}


def settling(w, ops, t0, edges, decisions, word_ns):
    """After each change of side (cal_pd differs from the decision before): inp - inn against the
    decision's operating point at fractions of the two word clocks before its edge (mV)."""
    t = w["time"]
    rows = []
    for k in range(1, len(decisions)):
        if decisions[k]["cal_pd"] == decisions[k - 1]["cal_pd"]:
            continue
        t_change = (edges[k - 1][1] - t0) * 1e-9
        t_edge = (edges[k][0] - t0) * 1e-9
        op = ops[k + 1]
        ref = op["v(xrep.inp)"] - op["v(xrep.inn)"]
        pts = []
        for frac in (0.25, 0.5, 0.75, 1.0):
            when = t_change + frac * (t_edge - t_change)
            v = float(np.interp(when, t, w["v(xrep.inp)"]) - np.interp(when, t, w["v(xrep.inn)"]))
            pts.append(((when - t_change) * 1e9, (v - ref) * 1e3))
        rows.append({"n": k + 1, "from_cal_pd": decisions[k - 1]["cal_pd"],
                     "to_cal_pd": decisions[k]["cal_pd"], "points": pts})
    return rows
