#!/usr/bin/env python3
"""Bench `replica`: calibration on transistors, tx_logic's own search, the comparator's reference
over that search in one continuous transient, then the driver's impedance.

1. The search: tx_logic (rtl/, in Icarus under cocotb: model/calloop.py run()) runs its bring-up
   and its pull-up and pull-down searches by itself after the reset; each decision it asks for is
   answered by the transistor comparator (benches/replica/comparator.py): one transient of
   tx_replica and its kit-cell sources in one persistent ngspice session, from the previous
   decision's operating point, with the inputs changed when the logic changed them and cmp_clk
   raised when the logic raised it. A decision counts only if the comparator resolved.
2. The continuous transient (benches/replica/continuous.py): the whole sequence that the logic
   drove in step 1 (its trace of rpu, rpd, cal_pd and en, and its cmp_clk edges) replayed in ONE
   transient of the same deck from the en = 0 operating point, so that what each decision leaves
   on the replica carries over to the next, as on the chip. At each rising cmp_clk edge the
   comparator's input difference (xrep.inp - xrep.inn, at its own input nodes) is read against
   the same difference at the operating point with that decision's codes, cal_pd and en and
   cmp_clk low (rows.md, "replica: the comparator's reference over a search"):

       ref_shift_mv = max over the decisions of |(inp - inn)(edge) - (inp - inn)(operating point)|

   Every decision of the continuous transient must resolve and give the cmp_out that the logic
   got in step 1; where one differs, the chip would have gone another way: step 1 is rerun with
   the continuous answers forced up to that decision (the comparator still simulates them) and
   the whole is replayed again, MAX_SEARCHES co-simulations at most, or the bench fails.
   Why a replay and not one ngspice transient that the comparator extends decision by decision
   (stop / alter / resume): the co-simulation keeps its tested decision-by-decision interface to
   the logic, the replay is one plain transient with PWL sources (no resumed analysis whose time
   step control restarts at every stop), and the check of every answer against the logic's shows
   where the co-simulation's operating-point start would have misled the search. It costs one
   extra transient of the whole search (at tt 148 s wall against 81 s for the co-simulated
   search, in the runs of the figures below). It runs at the corners alone (SIGNOFF_SEED empty), where
   the row replica_ref_shift stands; a mismatch sample (SIGNOFF_SEED set: the rows zout_*_mismatch
   and zout_*_5pct) runs the co-simulated search and the driver alone, so that the 30 samples of
   a sign-off run do not take the replay's time again. Its codes are then those of the
   decision-by-decision search, without the check that a continuous transient answers the same;
   the bench says so on a line of its output.
3. The driver: tx_sst_half (all post = 0, en = 1, m = p) at the codes found, into 50 ohm to vdd/2,
   by two operating points (.op), driving high and low, in a second ngspice session whose deck is
   the search's deck with the driver section after it (benches/replica/replica_deck.spice), so
   that the replica draws the same mismatch there: the bench checks that the replica's operating
   point at the inputs that the search's last decision started from equals that decision's first
   point (within SAME_DRAW_V). Then (rows.md, replica)

       zout_pu_ohm = (vdd - v_pad) / i_pad driving high,  zout_pd_ohm = v_pad / i_pad driving low

   by txlane.measure.zout_ohm.

The decks and the mismatch draw. A decision's transient holds the replica's circuit alone
(tx_replica, rext, the fifteen kit buffers of its code, cal_pd, en and cmp_clk inputs, the kit
inverter that cmp_out drives): the driver section (the extracted tx_sst_half, 896 instances, with
the buffers of its data and post inputs) is in none of the search's or the replay's decks, only in
the driver's, whose session runs once a search (its parse and three operating points). ngspice
draws a device's mismatch as it expands the deck, in the deck's order, from the header's seed;
the bench sets no seed. The replica is the first device of every deck (replica_deck.spice), so
it draws the same numbers in the search, the replay and the driver's deck (checked, SAME_DRAW_V),
whatever the sources after it; the driver, last, draws the numbers that follow, which no device
of the replica drew. (Checked on the ss sample-1 header in a scratch run: a kit buffer added after
the replica left its operating point the same to 9 digits, one added before it moved v(rext) by
2.7 mV.) A driver deck of its own, without the replica before it, would give the driver's first
devices the very numbers that the replica's devices drew, a driver whose mismatch repeats the
replica's; another seed for it is not the bench's to set. So the driver's deck keeps the
replica, at the cost of its parse once a search.

Where a decision's time went, and what was cut (docs/failures/replica-decision-cost.md): the
devices' evaluation is about three quarters of ngspice's analysis time, so the cuts are in Newton
iterations and time points: the operating points skip the direct Newton iteration that always
failed (.options noopiter), each decision ends WINDOW_NS after its cmp_clk edge (comparator.py;
simulated again to the logic's read time only if unresolved), a 0.25 ns lead (now none, below),
TMAX 1 ns in the decisions, two kit buffers fewer in the search's and the replay's decks, and source times on the
1/9 ps grid at full precision (txlane/timegrid.py; in the replay a code change and the cmp_clk
fall that it coincides with are one time). Kept: the replay's TMAX of 0.5 ns (continuous.py),
KLU, the one persistent session a search, every decision, sample and corner.

Figures before and after, `signoff sim signoff/tx.toml replica --corner C --samples N -j 1`
(schematic of tx_replica, tx_sst_half extracted; CPU = user + sys of all processes of the command,
/usr/bin/time -v) at 5fbf61f (before) and at da67781 (after: this bench's changes with txlane/
kitmodels.py's reduced model file and merged kit-cell fingers, from the kit models' branch):
  - tt, --samples 0, the two runs side by side on the same loaded machine: pu_code 20, pd_code 17,
    zout_pu_ohm 50.1098, zout_pd_ohm 51.0034, ref_shift_mv 0.1936, all the same before and after;
    298.6 CPU s before, 185.4 after; the co-simulated search 145 s wall before (29 decisions, 5.0 s
    a decision with the logic's own time), 81 s after (2.8 s); the replay 195 s and 148 s, the
    driver's deck 39 s and 22 s. ngspice's counts after: a decision after the first 413 Newton
    iterations and 90 time points (a decision of the deck before, in a scratch copy: 638 and 121).
  - ss, --samples 2 (the corner run and samples 1 and 2), the two runs side by side: 547.1 CPU s
    before, 368.7 after; the bench's own count (process and children) 256 and 194 CPU s for the
    corner run, 136 and 139 before against 77 and 83 after for the two samples. The corner run: pu_code 50, pd_code 51, zout_pu_ohm 50.8688,
    zout_pd_ohm 51.2863 before and after; ref_shift_mv 0.2353 before, 0.2421 after. Every edge's
    input is the same to 1 uV; the operating points of the pull-down decisions moved by 7 to 15 uV:
    the deck before converged them short of the point (decision 21's operating point: 66.5125 mV
    before, 66.5192 mV after, 66.5192 mV in either deck with reltol 1e-6, vntol 1e-9, scratch
    runs), so the figure after is the converged one. The samples draw otherwise after than before
    (the replica is now first in its deck, and the kit cells' fingers are merged), so they compare
    as samples: before pu/pd 50/51 and 48/53, zout_pu_ohm 50.814 and 51.371, zout_pd_ohm 51.224 and
    50.853; after 48/52 and 52/51, 51.171 and 50.409, 50.959 and 51.238.
  - The first of these changes alone, with the deck's order and the kit's files as before
    (acdbb7a: the read window, the lead, noopiter, the grid), ss --samples 2: samples 1 and 2 the
    same as before to the printed digit (pu/pd 50/51, 50.8137 and 51.2235 ohm; 48/53, 51.3712 and
    50.8532 ohm), the corner run's figures as after (ref_shift_mv 0.2421); tt --samples 0 the same
    as before in every figure.

Profile at 73bf06a, and what was cut after it (`/usr/bin/time -v signoff sim signoff/tx.toml
replica --corner tt` with its 10 mismatch samples; ngspice's rusage in each run's record; schematic
of tx_replica, tx_sst_half extracted; a shared machine). The corner run 49 to 52 CPU s (the bench's
own count), a sample 21 to 26 CPU s:
  - the search, about 70 % of a sample (16.6 CPU s, the tt search's session rerun alone): 28 to 30 decisions, 12 347 to 13 429 Newton
    iterations and 2 829 to 3 025 time points (tt: 12 959 and 2 931, 220 of them rejected); 15.3 s
    of analysis, of which 10.7 s loading the devices (their evaluation), 2.1 s factoring; the 29
    operating points 2 233 iterations (gmin stepping from the start, 73 to 79 each, 111 the first),
    the bring-up's decision (704 ns from en rising, at TMAX 2 ns) 1 457 iterations and 423 points,
    each later one about 400 and 86 (of its points about 12 in the 0.25 ns lead, before anything
    changed). No source stepping anywhere; no operating point failed.
  - the driver's deck, about 20 % (4.8 CPU s rerun alone): its parse 2.6 to 3.0 s and three operating points of 90 to
    133 iterations on the sparse solver (2.4 to 2.9 s; about 20 ms an iteration on this deck).
  - the rest, about 2 s: tx_logic in Icarus under cocotb and the bench's Python.
  - the replay, in the corner run alone: 22 956 iterations, 6 167 points, 31 s of analysis.
Cut (commit 39ebdb4; comparator.py): the inputs change at t = 0 instead of 0.25 ns (LEAD_NS), the
bring-up's decision at TMAX 4 ns (TMAX_LONG_S, TMAX_GAP_STEPS), gmin stepping from a factor of 100
(.options gminfactor=100: 54 iterations an operating point at tt). Together with the fault fix
before it (the comparator's SR latch held at a logic level in the operating points,
docs/failures/replica-latch-metastable-start.md, commit cb81e33; its replay operating points are
one-step transients, about 500 time points more in the corner run) the search is 12.4 % fewer
iterations and 11.6 % fewer time points at tt (11 348 and 2 590), 8.8 to 11.4 % fewer
iterations in the samples. The same command at 73bf06a and at 39ebdb4, -j 1 each, side by side on
the shared machine: 304.3 against 294.6 CPU s (user + sys, /usr/bin/time -v; the samples 241
against 228 CPU s by the bench's own counts, the corner run 49 against 54); every figure the same
in the corner run and in each of the 10 samples: pu_code, pd_code, zout_pu_ohm and zout_pd_ohm to
the printed digit (20 / 17, 50.1098 / 51.0034 ohm at tt), ref_shift_mv 0.1934 (every decision's
shift within 0.011 uV), every decision's answer; every decision's input at its edge within 6.0 uV and 9.1e-5
of its value, within 0.06 uV where it is below 10 mV (the smallest is 0.41 mV). The printed
supply currents at the codes found are 2.1709 / 2.1529 mA after and were 2.3077 / 2.2898 mA
before: the metastable latch's current (the failure note).
Tried and not taken (scratch runs of the tt search's and the driver's decks at 73bf06a): gmin
stepping from a factor of 1000 (its stepping failed at 11 of 29 points and went on to source
stepping: five times the iterations, an input 41 uV off); source stepping alone (gminsteps=0:
149 to 193 iterations at each of 8 points); the direct Newton iteration with the latch held (4 of 29 points
still fell back to gmin stepping, 1 % fewer iterations); TSTEP 0.2 ns in the decisions (0.6 %
fewer iterations); the bring-up's decision at 8 ns (an input 3.8 uV off); KLU in the driver's deck
(1.4 s instead of 2.6 s of analysis, but its direct iteration failed at all three points and gmin
stepping then left the latch metastable in the corner run; held there by one-step transients it
cost 1.9 to 2.6 s, no less than the sparse deck); a `.nodeset` on the latch (gmin stepping does
not keep it).

Inputs (environment): SIGNOFF_HEADER (models, .temp, .param vdd, seed), SIGNOFF_NETLIST (tx_replica,
tx_sst_half and the kit standard cells of the sources), SIGNOFF_DIR, read through txlane/spice.py
corner_from_env(), whose Corner names the run's own copies (txlane/kitmodels.py: the kit's FET
model file reduced to the bins that the devices reach, the kit cells' fingers merged); every deck
of the bench, the comparator's in the logic's process too, includes those. Prints ref_shift_mv, pu_code,
pd_code, zout_pu_ohm and zout_pd_ohm, and lines without '=' on the search (each decision's shift,
the settling after each change of side, the replica's supply current at the codes found with
cal_pd 0 and 1); writes $SIGNOFF_DIR/replica_result.json. Exits non-zero when a simulation fails,
the comparator does not resolve (in the co-simulation or the continuous transient), the logic
does not finish its calibration, the replay does not agree with the logic, or an output can't be
parsed.
"""
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.replica import comparator as cmp  # noqa: E402
from benches.replica import continuous  # noqa: E402
from txlane import measure, spice, wave  # noqa: E402

FACTORY = "benches.replica.comparator:make"
NEEDED_CELLS = ("tx_replica", "tx_sst_half", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")
# Word clocks after the reset: the bring-up wait and both searches end well inside this (a search
# that times out takes 256 word clocks), and the first watchdog check (512 word clocks after
# cal_done) lies beyond it.
WORD_CLOCKS = 600
# The replica's operating point in the driver's deck and in the search agree within this (V) at
# the same inputs (two operating points of the same devices). Another mismatch draw moves rext by
# about a millivolt (sigma over ten samples at tt, pu = 10).
SAME_DRAW_V = 1e-6
OP_COLUMNS = ["v(vdd)", "v(pad)", "i(vterm)", "v(rext)", "v(xrep.pdn)", "v(xrep.ref)"]
# Co-simulations at most (the first, and one more each time the continuous transient answers a
# decision otherwise than the logic was answered; each rerun forces one more decision at least).
MAX_SEARCHES = 4


def check_netlist(path):
    text = Path(path).read_text().lower()
    missing = [c for c in NEEDED_CELLS
               if not re.search(r"^\s*\.subckt\s+" + re.escape(c.lower()) + r"\s", text, re.M)]
    if missing:
        raise spice.BenchError(f"netlist {path} does not define: {', '.join(missing)}")


def word_ns():
    from model import calloop
    return 2 * calloop.LD_PERIOD_PS / 1000.0


def search(corner, workdir, forced=()):
    """tx_logic's calibration against the transistor comparator, the first len(forced) decisions
    answered by `forced` (the continuous transient's answers); returns (result, decisions)."""
    from model import calloop
    comparator = {"factory": FACTORY,
                  "args": {"header": str(corner.header), "netlist": str(corner.netlist),
                           "workdir": str(workdir), "high_ns": word_ns(),
                           "forced": list(forced)}}
    result = calloop.run(workdir, comparator, {"word_clocks": WORD_CLOCKS})
    decisions = cmp.read_decisions(workdir)
    logic = result["decisions"]
    if len(decisions) != len(logic):
        raise spice.BenchError(f"the logic made {len(logic)} decisions, the comparator recorded "
                               f"{len(decisions)}")
    for mine, theirs in zip(decisions, logic):
        for key in ("pu", "pd", "cal_pd", "en", "cmp_out"):
            if mine[key] != theirs[key]:
                raise spice.BenchError(f"decision {mine['n']}: comparator {key} = {mine[key]}, "
                                       f"logic {key} = {theirs[key]}")
        if not mine["resolved"]:
            raise spice.BenchError(f"decision {mine['n']} did not resolve: {mine['why']}")
    flags = result["flags"]
    if flags["cal_done"] is None:
        raise spice.BenchError(f"the logic did not finish its calibration in {WORD_CLOCKS} word "
                               f"clocks (flags {flags}, final {result['final']})")
    return result, decisions


def same_draw(decisions, cont):
    """The continuous transient's session draws the replica as the search did: its operating point
    at decision n's inputs equals the first point of the search's decision n + 1 (which starts from
    decision n's inputs), within SAME_DRAW_V."""
    ops = cont["ops"]
    for n in range(1, len(decisions)):
        first = decisions[n]["levels_t0"]
        for node in ("rext", "xrep.pdn", "xrep.ref"):
            a, b = ops[n][f"v({node})"], first[node]
            if abs(a - b) > SAME_DRAW_V:
                raise spice.BenchError(f"v({node}) at the inputs of decision {n} is {a:.7f} V in "
                                       f"the continuous transient's session and {b:.7f} V at the "
                                       f"start of decision {n + 1} of the search: the replica has "
                                       f"not the same mismatch draw")


def search_and_replay(corner):
    """The co-simulated search, then the same sequence in one continuous transient; the search is
    rerun with the continuous answers up to the first decision where they differ, until they
    agree (MAX_SEARCHES in all). Returns (result, decisions, continuous result, searches)."""
    forced = []
    for k in range(1, MAX_SEARCHES + 1):
        result, decisions = search(corner, corner.folder / "search", forced)
        pu, pd = result["final"]["pu"], result["final"]["pd"]
        extra = [{"pu": pu, "pd": pd, "cal_pd": side, "en": 1} for side in (0, 1)]
        cont = continuous.run(corner.header, corner.netlist, corner.folder / "continuous",
                              result["trace"], decisions, word_ns(),
                              [d["cmp_out"] for d in decisions], extra_states=extra)
        same_draw(decisions, cont)
        bad = cont["first_disagreement"]
        if bad is None:
            return result, decisions, cont, k
        if bad <= len(forced):
            raise spice.BenchError(f"decision {bad} of the continuous transient differs from its "
                                   f"forced answer: the replay does not converge")
        print(f"replica: search {k}: decision {bad} answers {cont['decisions'][bad - 1]['cmp_out']} "
              f"in the continuous transient and {decisions[bad - 1]['cmp_out']} in the "
              f"co-simulation; the search is rerun with the continuous answers up to it")
        forced = [r["cmp_out"] for r in cont["decisions"][:bad]]
    raise spice.BenchError(f"the continuous transient and the co-simulation still disagree after "
                           f"{MAX_SEARCHES} searches (decision {bad})")


def driver_points(corner, workdir, pu, pd, check):
    """Operating points in the driver's deck: first at the inputs `check` (a dict pu, pd, cal_pd,
    en) with the data high, for the same-draw check; then the driver half at the found codes,
    driving high and low. Returns (check point, {"high": point, "low": point})."""
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "driver_deck.spice"
    deck.write_text(cmp.deck_text(corner.header, corner.netlist, driver=True))
    session = cmp.Session(deck, workdir, "driver")
    vdd = cmp.header_vdd(corner.header)

    def op(levels, name):
        lines = [cmp.pulse_alter(src, lv * vdd, lv * vdd, 1e-9) for src, lv in levels.items()]
        lines.append(cmp.pulse_alter("vclk", 0.0, 0.0, 1e-9))
        out = f"op_{name}.dat"
        lines += ["op", f"wrdata {out} " + " ".join(OP_COLUMNS), "destroy all"]
        session.command(lines, f"op {name}")
        return wave.read_op(workdir / out, OP_COLUMNS)

    try:
        checked = op(cmp.input_levels(check["pu"], check["pd"], check["cal_pd"], check["en"]),
                     "check")
        points = {name: op(cmp.input_levels(pu, pd, 0, 1, data=data), f"driving_{name}")
                  for data, name in ((1, "high"), (0, "low"))}
        points["ngspice"] = session.work()
    finally:
        session.close()
    return checked, points


def print_continuous(cont, searches, pu, pd):
    """The continuous transient's lines (each decision's shift, the settling after each change of
    side, the replica's supply current at the codes found)."""
    print(f"replica: the same search in one continuous transient from the en = 0 operating point "
          f"({searches} co-simulation(s)); shift = (inp - inn) at the edge minus its value at the "
          f"operating point with the same inputs and cmp_clk low:")
    for r in cont["decisions"]:
        print(f"replica: continuous decision {r['n']:2d} pu {r['pu']:2d} pd {r['pd']:2d} cal_pd "
              f"{r['cal_pd']} -> cmp_out {r['cmp_out']} (logic got {r['logic_cmp_out']}): input "
              f"{r['diff_mv']:+8.3f} mV, operating point {r['op_diff_mv']:+8.3f} mV, shift "
              f"{r['shift_mv']:+7.3f} mV, resolved in {r['t_resolve_ps']:4.0f} ps")
    for s in cont["settling"]:
        pts = ", ".join(f"{dv:+.3f} mV at {dt:.2f} ns" for dt, dv in s["points"])
        print(f"replica: settling after the change of side before decision {s['n']} (cal_pd "
              f"{s['from_cal_pd']} to {s['to_cal_pd']}), inp - inn against its operating point: "
              f"{pts}")
    for st, op in zip((0, 1), cont["extra_ops"]):
        print(f"replica: supply current at pu {pu} pd {pd}, en 1, cal_pd {st}, cmp_clk low "
              f"(operating point): {-op['i(vvdd)'] * 1e3:.3f} mA")


def main():
    corner = spice.corner_from_env()
    check_netlist(corner.netlist)
    seed = os.environ.get("SIGNOFF_SEED", "")
    t0 = time.monotonic()
    if seed:
        result, decisions = search(corner, corner.folder / "search")
        cont, searches = None, 1
    else:
        result, decisions, cont, searches = search_and_replay(corner)
    t_search = time.monotonic() - t0
    pu, pd = result["final"]["pu"], result["final"]["pd"]
    t0 = time.monotonic()
    checked, points = driver_points(corner, corner.folder / "driver", pu, pd,
                                    decisions[-1]["previous"])
    t_driver = time.monotonic() - t0

    # The driver's deck draws the replica as the search did: at the inputs that the last
    # decision started from, its operating point equals that decision's first point.
    last = decisions[-1]
    same = {}
    for node in ("rext", "xrep.pdn", "xrep.ref"):
        a, b = checked[f"v({node})"], last["levels_t0"][node]
        same[node] = a - b
        if abs(a - b) > SAME_DRAW_V:
            raise spice.BenchError(f"v({node}) at the inputs {last['previous']} is {a:.7f} V in the "
                                   f"driver's deck and {b:.7f} V at the start of decision "
                                   f"{last['n']}: the replica has not the same mismatch draw")
    driver_work = points.pop("ngspice")
    z = {}
    for name, op in points.items():
        z[name] = measure.zout_ohm(op["v(vdd)"], op["v(pad)"], op["i(vterm)"], driving=name)

    # ngspice's own counts: the (last) search's session, the replay's and the driver's
    work = [("search", decisions[-1]["ngspice_session"])] + (
        [("replay", cont["ngspice"])] if cont else []) + [("driver", driver_work)]
    res = [d["t_resolve_ps"] for d in decisions]
    summary = {"corner": corner.name, "seed": os.environ.get("SIGNOFF_SEED"),
               "pu_code": pu, "pd_code": pd, "zout_pu_ohm": z["high"], "zout_pd_ohm": z["low"],
               "flags": result["flags"], "final": result["final"], "trace": result["trace"],
               "decisions": decisions, "driver": points, "check_point": checked,
               "same_draw_diff_v": same, "ngspice": dict(work),
               "search_wall_s": t_search, "searches": searches,
               "ref_shift_mv": cont["ref_shift_mv"] if cont else None, "continuous": {
                   k: cont[k] for k in ("decisions", "worst", "settling", "ops", "extra_ops",
                                        "t0_ns")} if cont else None}
    (corner.folder / "replica_result.json").write_text(json.dumps(summary, indent=1))
    by_side = {0: [d for d in decisions if d["cal_pd"] == 0],
               1: [d for d in decisions if d["cal_pd"] == 1]}
    print(f"replica: corner {corner.name}; tx_logic's search on the transistor comparator: "
          f"{len(decisions)} decisions ({len(by_side[0])} pull-up, {len(by_side[1])} pull-down), "
          f"cal_done at word clock {result['flags']['cal_done']}; slowest resolution "
          f"{max(res):.0f} ps after the clock edge")
    for d in decisions:
        print(f"replica: decision {d['n']:2d} wclk {d['t_ns']:9.2f} ns pu {d['pu']:2d} pd "
              f"{d['pd']:2d} cal_pd {d['cal_pd']} en {d['en']} -> cmp_out {d['cmp_out']} "
              f"(input {d['input_diff_mv']:+8.3f} mV, resolved in {d['t_resolve_ps']:4.0f} ps)")
    if cont is None:
        print(f"replica: mismatch sample {seed}: the continuous transient is not run (it runs at "
              f"the corners alone, where replica_ref_shift stands); these codes are the "
              f"decision-by-decision search's, not checked against a continuous transient")
    else:
        print_continuous(cont, searches, pu, pd)
    print(f"replica: driver at pu {pu} pd {pd}: v_pad {points['high']['v(pad)']:.4f} V high, "
          f"{points['low']['v(pad)']:.4f} V low; the replica's operating point in the driver's deck "
          f"equals the search's within {max(abs(v) for v in same.values()) * 1e9:.1f} nV")
    print("replica: ngspice's own counts (rusage): " + "; ".join(
        f"{name} {w['iterations']:.0f} iterations, {w['points']:.0f} time points, "
        f"{w['analysis_s']:.1f} s of analysis, {w['parse_s']:.1f} s of parsing"
        for name, w in work))
    rest = [d for d in decisions if d["gap_ns"] < 100]      # after the bring-up's long wait
    if rest:
        mean = {k: sum(d["ngspice"][k] for d in rest) / len(rest)
                for k in ("iterations", "points", "analysis_s")}
        reads = sorted({round(d["read_after_edge_ns"], 3) for d in decisions})
        print(f"replica: a decision after the first, on average: {mean['iterations']:.0f} iterations, "
              f"{mean['points']:.0f} time points, {mean['analysis_s']:.2f} s of analysis; cmp_out "
              f"read {' or '.join(f'{r:g}' for r in reads)} ns after the edge")
    cpu = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"replica: {t_search:.0f} s for the search and {t_driver:.0f} s for the driver's "
          f"operating points (wall); {sum(r.ru_utime + r.ru_stime for r in cpu):.0f} CPU s in all")
    if cont is not None:
        print(f"ref_shift_mv = {cont['ref_shift_mv']:.4f}")
    print(f"pu_code = {pu}")
    print(f"pd_code = {pd}")
    print(f"zout_pu_ohm = {z['high']:.4f}")
    print(f"zout_pd_ohm = {z['low']:.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main("replica", main, errors=(cmp.ComparatorError, continuous.ReplayError))
