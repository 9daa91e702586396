#!/usr/bin/env python3
"""The logic's self-checking bench (command bench `logic`, no corners): tx_logic in Icarus, driven
by cocotb through model/calloop.py, around the model's nominal comparator
(model/replica.py: nominal_comparator, the typical-corner replica with the stated comparator noise).

tx_logic has two sets of codes: pu, pd for the driver and rpu, rpd for the replica (the search and
probe codes, the held codes otherwise). The comparator answers for the replica (decide() gets rpu,
rpd); the drift, span and no-dither checks judge the driver's codes, the pins the driver sees.
Every run is also checked for the driver's codes: they follow the held codes (read from the
replica's codes and the status) one step at a time, never away from them and within
CODE_STEP_WCLK word clocks a step, no watchdog probe changes them, and they end at the held codes.

Cases (each self-checking, each with a fixed seed):
  powerup_low, powerup_mid, powerup_high   bring-up at references that put the pull-up's settled
                      code near 0, 32 and 63: cal_done, no flag, the model's settled codes, the
                      handshake spacing, one step a decision, the pull-up searched before the
                      pull-down, the driver stepping from the start code straight to the settled one
  supply_step_up, supply_step_down   a 5 % supply step after bring-up: word clocks until both
                      driver codes are within one step of their final values and the impedance
                      is within 50 ohm +-10 % (and stay so), at most 2000, the final codes in step
                      (below); then each driver code's span at most one step; the pull-down
                      searched after each pull-up move
  (every drift case: no cal_stuck, and the longest run of failed watchdog checks reported)
  temp_ramp           0 to 100 C in 1 ms, 10,000 word clocks at 100 C, 100 to 0 C in 1 ms, 10,000
                      word clocks at 0 C: the longest run of word clocks with a driver code more
                      than one step from the code that calibration settles at for the present
                      temperature (the pull-up: the fresh search's settled code; the pull-down: the
                      pull-down search's settled code against the pull-up code held at that
                      moment) or the impedance outside 50 ohm +-10 %, at most 2000; each driver
                      code's span in the two holds at most 1
  drift_fast_ramp     the ramp at 4 and 8 times the specification's rate (a stand-in for a corner
                      with more steps a degree): fewer than STUCK_CHECKS failed checks in a row
  drift_wide_step     a 10 % supply step each way (about the codes' move of a 5 % step at ss)
  unreachable         references above and below the code range (rext 250 and 800 ohm): the pull-up
                      pinned at 63 and 0, cal_unreachable raised after PIN_DECISIONS decisions at the rail
  timeout             a dead comparator (cmp_out stuck at 0, then at 1): cal_timeout raised when the
                      phase's time-out runs out, and the bring-up finishes (cal_done) with codes held
  replica_sleep       the replica's enable rep_en: 0 from reset, up with en for the bring-up and
                      down after its last decision, then up only for each watchdog check, WAKE_WAIT
                      word clocks before its first probe code and down where the check ends (awake
                      WAKE_WAIT + 5 word clocks a decision), every decision awake, each check
                      WATCH_PERIOD word clocks after the last one ended, en (the driver's) up
  replica_sleep_stuck a comparator dead after the bring-up: asleep from cal_stuck on; CTRL enable 0:
                      rep_en and en 0 and no decision
  prbs7, prbs31       d over the 2:1 stage against txlane/prbs.py (LINK.send written after the
                      reset): a piece of the sequence; after a reseed, the sequence from its start,
                      word-aligned (low half first)
  user_word           the user word's halves, low half first, across a change of the word
  presets             post once sending (long preset), short, long, direct, off, refused writes of
                      settings above 15 (register unchanged, reg_refused), the clear bit
  no_dither           comparator noise of 0.3 step with a threshold exactly on a code boundary, for
                      the pull-up and then for the pull-down: the driver's code never alternates
                      (at most one move)
  reset               output bits X or Z at the end of the reset and one ld period later (every
                      input driven from time 0, every output counted, rpu and rpd among them), and
                      the harness's output list against tx_logic's ports

The power-up, repair and mode cases (benches/logic/modes.py) run on the plain SystemVerilog bench
benches/logic/tb_lane_logic.sv, in Icarus from X and in Verilator from seeded random power-up
states, with a noise-free table of the model's nominal replica as the comparator, each run after
one reset of the documented minimum (docs/logic.md RST_MIN_NS):
  powerup_states      64 random power-up states against the run from X (powerup_states,
                      powerup_wrong); the run from X itself idle until LINK.send, then PRBS7
  fix_halves, fix_dead_comparator, fix_illegal_states, fix_one_ld_reset, fix_host_writes,
  fix_code_steps, fix_idle_before_cal, fix_divider_upset, fix_random_comparator,
  fix_enable_restart, fix_comreset_from_data, fix_gap_polarity   one case for each repair of the
                      logic (modes.py gives each case's check and how it fails on the logic
                      before its repair)
  mode_idle, mode_comreset, mode_comwake, mode_gen1, mode_polarity   the modes (mode_cases counts
                      those that passed; every case that requests a sequence counts it in
                      oob_errors until its checks pass)

Prints one line a case, then `cases = N`, `failures = N`, `unreachable_flagged = 0|1`,
`unknown_outputs_after_reset = N`, `powerup_states = N`, `powerup_wrong = N`, `oob_errors = N`,
`mode_cases = N`, and on one line the watchdog probes seen and how many moved a driver code.
Each figure is set after the checks it stands for: powerup_states counts the states equal to a
right run from X, mode_cases the mode cases that passed, oob_errors the sequences requested less
those that passed, unreachable_flagged 1 only when both references are flagged and checked. Exits non-zero when a run cannot be made (a missing tool, a
compile error, a crash); a case whose check fails counts in failures.
Work folder: $SIGNOFF_DIR, or --workdir.
"""
import argparse
import ast
import math
import os
import re
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np                     # noqa: E402
from scipy.optimize import brentq     # noqa: E402

from benches.logic import modes       # noqa: E402
from model import calloop, replica    # noqa: E402
from txlane import codes, presets, prbs      # noqa: E402
from txlane.spice import print_cpu          # noqa: E402

# tx_logic's default parameters (rtl/tx_logic.sv), which the checks below use.
REPLICA_WAIT = 64
WAKE_WAIT = 40                      # word clocks a check wakes the replica before its first probe
HOLD_DECISIONS = 4
MOVE_DECISIONS = 8
DECISION_WCLK = 5                   # word clocks a decision (the handshake)
PHASE_TIMEOUT = 256
WATCH_PERIOD = 512
PIN_DECISIONS = 4
START_CODE = 32                     # the middle of the six-bit codes 0..63
CODE_MAX = codes.CODE_MAX
CODE_STEP_WCLK = 4                  # word clocks a step of the driver's codes
PRESET_LONG = presets.LONG_POST     # rtl/tx_logic.sv resets to these (tests/test_presets.py)
PRESET_SHORT = presets.SHORT_POST

VDD = replica.NOMINAL_VDD
TEMP = replica.NOMINAL_TEMP
REXT = replica.REXT_OHM
NOISE_V = replica.NOISE_RMS_V     # the model's stated comparator noise
SEED = 1
Z_LO, Z_HI = 45.0, 55.0            # 50 ohm +-10 %
RESTORE_MAX = 2000                 # word clocks (the specification's)
STEP_WCLK = 2000                   # where drift starts, after the bring-up
STUCK_CHECKS = 4                   # failed watchdog checks in a row that raise cal_stuck
FAST_RAMP = (4, 8)                 # the fast ramps' rates, in times the specification's

# References for the bring-up cases (nominal replica, 1.8 V, 27 C): the pull-up settles near
# 0, 32 and 63 (the regions are checked, so that a changed model cannot move a case silently).
POWERUP = {"powerup_low": (640.0, (0, 4)), "powerup_mid": (380.0, (28, 36)),
           "powerup_high": (340.0, (56, 61))}
UNREACHABLE = ((250.0, CODE_MAX), (800.0, 0))   # rext, the rail the pull-up is pinned at

MODEL = replica.ReplicaModel.nominal()


class CaseFailure(Exception):
    """A check of a case failed (the bench goes on)."""


def check(cond, msg):
    if not cond:
        raise CaseFailure(msg)


def comparator(rext=REXT, vdd=VDD, temp=TEMP, noise=NOISE_V, seed=SEED, offset=0.0):
    return {"factory": "model.replica:nominal_comparator",
            "args": {"rext_ohm": rext, "offset_v": offset, "noise_v": noise, "seed": seed,
                     "vdd": vdd, "temp": temp}}


class StuckComparator:
    """A dead comparator: it answers `value` whatever the level (the nominal comparator is still
    asked, so that its argument checks hold)."""

    def __init__(self, value, **args):
        self.value = int(value)
        self.inner = replica.nominal_comparator(**args)

    def decide(self, pu, pd, cal_pd, en, t_ns, t_change_ns):
        self.inner.decide(pu, pd, cal_pd, en, t_ns, t_change_ns)
        return self.value


def stuck_comparator(value, **args):
    return StuckComparator(value, **args)


# ---------------------------------------------------------------------- helpers
def segments(points, from_wclk=0):
    """[(wclk, pu, pd)] points in time order -> segments from from_wclk on, one entry at each
    change (points before from_wclk give the codes at from_wclk)."""
    segs = []
    for w, pu, pd in points:
        w = max(w, from_wclk)
        if segs and segs[-1][0] == w:
            segs[-1] = (w, pu, pd)
            if len(segs) > 1 and segs[-2][1:] == segs[-1][1:]:
                segs.pop()
        elif not segs or segs[-1][1:] != (pu, pd):
            segs.append((w, pu, pd))
    return segs


def driver_segments(result, from_wclk=0):
    """[(wclk, pu, pd)]: the DRIVER's codes (tx_logic's pu, pd pins: the trace's "pu", "pd") from
    from_wclk on, one entry at each change."""
    return segments([(rec["wclk"], rec["pu"], rec["pd"]) for rec in result["trace"]], from_wclk)


def held_points(trace):
    """[(wclk, held pu, held pd)] one a trace record: the held codes read from the REPLICA's codes
    (the trace's "rpu", "rpd") and the status alone: a side's replica code is a probe or search
    code while cal_probe or cal_search is 1 and cal_pd selects that side, and its held code is
    then the one it had before."""
    points, held = [], None
    for rec in trace:
        busy = rec["probe"] or rec["search"]
        pu = held[0] if (busy and rec["cal_pd"] == 0 and held) else rec["rpu"]
        pd = held[1] if (busy and rec["cal_pd"] == 1 and held) else rec["rpd"]
        held = (pu, pd)
        points.append((rec["wclk"], pu, pd))
    return points


def replica_held_segments(result, from_wclk=0):
    """[(wclk, pu, pd)]: the held codes read from the replica's trace (held_points), one entry at
    each change. The driver's codes follow these one step at a time (driver_code_faults)."""
    return segments(held_points(result["trace"]), from_wclk)


def driver_code_faults(trace, step_wclk=CODE_STEP_WCLK):
    """[(wclk, text)]: places where the driver's codes (the trace's "pu", "pd") do other than
    follow the held codes (held_points) one step at a time:
    - a change of more than one step between two records;
    - a step away from the held code (the held code of the record before the step: the target
      at the edge that made it), so that a probe or search code, which is never a held code,
      cannot reach the driver;
    - a driver code that lags: it differs from the held code longer than step_wclk * (n + 1)
      word clocks after the held code last changed, n the steps between them at that change."""
    faults = []
    held = held_points(trace)
    since = [None, None]                 # (wclk of the last held change, steps then) per side
    for i, rec in enumerate(trace):
        for side, key in ((0, "pu"), (1, "pd")):
            h = held[i][1 + side]
            if i == 0 or held[i - 1][1 + side] != h:
                since[side] = (rec["wclk"], abs(rec[key] - h))
            if i == 0:
                continue
            a, b = trace[i - 1][key], rec[key]
            target = held[i - 1][1 + side]
            if b != a:
                if abs(b - a) > 1:
                    faults.append((rec["wclk"], f"{key} moved {a} -> {b} in one edge (more than one step)"))
                elif (b - a) * (target - a) <= 0:
                    faults.append((rec["wclk"], f"{key} moved {a} -> {b} away from the held code "
                                                f"{target} (probe {trace[i - 1]['probe']}, search "
                                                f"{trace[i - 1]['search']}, cal_pd {trace[i - 1]['cal_pd']})"))
    # Lag: from each held change, the driver must arrive within step_wclk * (n + 1) word clocks
    # (the records are only at changes, so the check runs over the held changes).
    for side, key in ((0, "pu"), (1, "pd")):
        changes = [i for i in range(len(trace)) if i == 0 or held[i - 1][1 + side] != held[i][1 + side]]
        for j, i in enumerate(changes):
            h = held[i][1 + side]
            n = abs(trace[i][key] - h)
            deadline = trace[i]["wclk"] + step_wclk * (n + 1)
            end = changes[j + 1] if j + 1 < len(changes) else len(trace)
            arrived = next((k for k in range(i, end) if trace[k][key] == h), None)
            if arrived is None:
                if end < len(trace) and trace[end]["wclk"] <= deadline:
                    continue             # the held code moved again before the driver was due
                if end == len(trace):
                    continue             # the run ended first (the final check sees it)
                faults.append((trace[i]["wclk"], f"{key} never reached the held code {h}"))
            elif trace[arrived]["wclk"] > deadline:
                faults.append((trace[arrived]["wclk"], f"{key} reached the held code {h} "
                                                       f"{trace[arrived]['wclk'] - trace[i]['wclk']} "
                                                       f"word clocks after it changed ({n} steps)"))
    return sorted(faults)


def probe_driver_changes(trace):
    """(probes, changes): the number of watchdog probe stretches in the trace (maximal runs of
    records with probe = 1), and how many of them show a driver code other than the one before the
    stretch, in the stretch or in the record that ends it."""
    probes = changes = 0
    k = 0
    while k < len(trace):
        if not trace[k]["probe"]:
            k += 1
            continue
        j = k
        while j < len(trace) and trace[j]["probe"]:
            j += 1
        probes += 1
        if k > 0:
            before = (trace[k - 1]["pu"], trace[k - 1]["pd"])
            if any((rec["pu"], rec["pd"]) != before for rec in trace[k:j + 1]):
                changes += 1
        k = j
    return probes, changes


def check_streaks(trace):
    """(checks, failed, longest): the watchdog checks in the trace (each from a probe that follows a
    stretch with neither probe nor search, to the next such stretch), those in which a search ran
    (a probe failed), and the longest run of failed checks in a row. tx_cal raises cal_stuck at
    STUCK_CHECKS failed checks in a row."""
    checks = failed = longest = run = 0
    in_check, bad = False, False
    for rec in trace:
        busy = rec["probe"] or rec["search"]
        if not in_check and rec["probe"]:
            in_check, bad = True, False
        if in_check and rec["search"]:
            bad = True
        if in_check and not busy:
            checks += 1
            failed += bad
            run = run + 1 if bad else 0
            longest = max(longest, run)
            in_check = False
    return checks, failed, longest


def pd_given(pu, vdd, temp, rext=None):
    """The pull-down code that calibration settles at against pull-up code pu (the strongest
    code whose pdn is still above ref; 0 if none): the pull-down is calibrated against the
    pull-up that is held."""
    ref = MODEL.ref(vdd, temp)
    if MODEL.v_pdn(pu, 0, vdd, temp) <= ref:
        return 0
    lo, hi = 0, replica.NCODES - 1          # v_pdn(pu, lo) > ref; find the largest such code
    if MODEL.v_pdn(pu, hi, vdd, temp) > ref:
        return hi
    while hi - lo > 1:
        m = (lo + hi) // 2
        if MODEL.v_pdn(pu, m, vdd, temp) > ref:
            lo = m
        else:
            hi = m
    return lo


def in_step(pu, pd, vdd, temp, want_pu):
    """Held codes in step: the pull-up within one step of its settled code, the pull-down within
    one step of the code it settles at against the held pull-up, the impedance within 50 ohm
    +-10 %. Returns (ok, zout, pd_target)."""
    z_ok, z = zout_ok(pu, pd, vdd, temp)
    pdt = pd_given(pu, vdd, temp)
    return (abs(pu - want_pu) <= 1 and abs(pd - pdt) <= 1 and z_ok), z, pdt


def restored_index(ok):
    """The first index from which every entry of ok is true (ok[-1] must be), or None."""
    k = len(ok)
    while k > 0 and ok[k - 1]:
        k -= 1
    return k if k < len(ok) else None


def longest_run(intervals):
    """(length, start) of the longest stretch of consecutive bad intervals [(a, b, bad), ...]
    (sorted, each starting where the last ended); (0, None) when none is bad."""
    longest, start, run_start, last_b = 0, None, None, None
    for a, b, bad in intervals:
        if b < a or (last_b is not None and a != last_b):
            raise ValueError(f"intervals not contiguous and sorted at ({a}, {b})")
        last_b = b
        if bad:
            run_start = a if run_start is None else run_start
            if b - run_start > longest:
                longest, start = b - run_start, run_start
        else:
            run_start = None
    return longest, start


def code_at(segs, w):
    last = None
    for s in segs:
        if s[0] <= w:
            last = s
        else:
            break
    return last[1:] if last else None


def span(segs, lo, hi):
    inside = [s for s in segs if lo <= s[0] < hi]
    start = code_at(segs, lo)
    vals = ([start] if start else []) + [s[1:] for s in inside]
    return (max(v[0] for v in vals) - min(v[0] for v in vals),
            max(v[1] for v in vals) - min(v[1] for v in vals))


def replica_span(result, lo, hi):
    """(pu, pd) max - min of the REPLICA's codes (probe and search codes included) over [lo, hi)."""
    segs = segments([(rec["wclk"], rec["rpu"], rec["rpd"]) for rec in result["trace"]], 0)
    return span(segs, lo, hi)


def zout_ok(pu, pd, vdd, temp):
    z = MODEL.zout(pu, pd, vdd, temp)
    return Z_LO <= z[0] <= Z_HI and Z_LO <= z[1] <= Z_HI, z


def flags_ok(r, done=True, timeout=False, unreachable=False, stuck=False):
    f = r["flags"]
    check((f["cal_stuck"] is not None) == stuck,
          f"cal_stuck {'did not rise' if stuck else 'rose'} (at {f['cal_stuck']})")
    check((f["cal_done"] is not None) == done, f"cal_done {'did not rise' if done else 'rose'}")
    check((f["cal_timeout"] is not None) == timeout,
          f"cal_timeout {'did not rise' if timeout else 'rose'} (at {f['cal_timeout']})")
    check((f["cal_unreachable"] is not None) == unreachable,
          f"cal_unreachable {'did not rise' if unreachable else 'rose'} (at {f['cal_unreachable']})")


def check_handshake(r):
    wp = r["word_period_ns"]
    for d in r["decisions"]:
        check(d["t_ns"] - d["t_change_ns"] >= 2 * wp - 1e-3,
              f"cmp_clk rose {d['t_ns'] - d['t_change_ns']:.2f} ns after a code change")
        check(d["en"] == 1, "a decision with the replica asleep (rep_en = 0)")


def awake_intervals(trace, end_wclk):
    """[(rise, fall), ...] word clocks of the replica's enable rep_en at 1 (fall = end_wclk while
    still awake at the end of the run)."""
    out, rise, last = [], None, 0
    for rec in trace:
        check(rec.get("rep_en") in (0, 1), f"rep_en unknown or missing in the trace at word clock "
                                            f"{rec.get('wclk')}")
        if rec["rep_en"] and not last:
            rise = rec["wclk"]
        elif last and not rec["rep_en"]:
            out.append((rise, rec["wclk"]))
        last = rec["rep_en"]
    if last:
        out.append((rise, end_wclk))
    return out


# ---------------------------------------------------------------------- cases
class Bench:
    def __init__(self, workdir):
        self.workdir = Path(workdir)
        self.unreachable_flagged = 0
        self.reset_unknowns = None
        self.timing = None
        self.speed = None
        self.probes = 0              # watchdog probe stretches seen in all runs
        self.probe_moves = 0         # of them, those that changed a driver code

    def run(self, comp, **scenario):
        r = calloop.run(self.workdir, comp, scenario)
        check(r["unknown_after_reset"]["count"] == 0,
              f"unknown outputs after reset: {r['unknown_after_reset']['bits']}")
        self.check_driver(r, scenario)
        return r

    def check_driver(self, r, scenario):
        """Every run: the driver's codes follow the held codes (read from the replica's codes and
        the status) one step at a time, never away from them, and arrive within CODE_STEP_WCLK
        word clocks a step (driver_code_faults); no probe changes them; at the end of the run
        they equal the held codes when the last held change is far enough back."""
        probes, moves = probe_driver_changes(r["trace"])
        self.probes += probes
        self.probe_moves += moves
        check(moves == 0, f"{moves} of {probes} watchdog probes changed the driver's codes")
        faults = driver_code_faults(r["trace"])
        check(not faults, f"driver codes not following the held codes one step at a time: {faults[:3]}")
        held = replica_held_segments(r)
        last_w, hpu, hpd = held[-1]
        if scenario["word_clocks"] - last_w > CODE_STEP_WCLK * codes.NCODES:
            got = (r["final"]["pu"], r["final"]["pd"])
            check(got == (hpu, hpd), f"driver codes {got} at the end, the held codes ({hpu}, {hpd})")

    def t_ns(self, wclk):
        """Simulation time of the start of word clock wclk (the harness's convention)."""
        return self.timing[0] + wclk * self.timing[1]

    def setup(self):
        r = self.run(comparator(), word_clocks=20)
        self.timing = (r["reset_release_ns"], r["word_period_ns"])

    # -- bring-up
    def powerup(self, name):
        rext, (lo, hi) = POWERUP[name]
        want = MODEL.settled_codes(VDD, TEMP, rext)
        check(lo <= want[0] <= hi, f"the model settles the pull-up at {want[0]} for rext {rext}, "
                                   f"outside this case's region {lo}..{hi}")
        r = self.run(comparator(rext=rext), word_clocks=1500)
        flags_ok(r)
        got = (r["final"]["pu"], r["final"]["pd"])
        check(got == want, f"codes {got}, the model settles at {want}")
        check(r["final"]["en"] == 1, "en is 0 after bring-up")
        check_handshake(r)
        done = r["flags"]["cal_done"]
        # The searches, and then the driver's last steps (cal_done rises when the driver's codes
        # have reached the held codes; the pull-up's steps overlap the pull-down's search).
        budget = (REPLICA_WAIT + 2 * 5 * (abs(want[0] - START_CODE) + abs(want[1] - START_CODE) + 4)
                  + CODE_STEP_WCLK * (max(abs(want[0] - START_CODE), abs(want[1] - START_CODE)) + 1) + 10)
        check(done <= budget, f"cal_done at word clock {done}, more than {budget}")
        boot = [d for d in r["decisions"] if d["wclk"] <= done]
        first_pd = next(i for i, d in enumerate(boot) if d["cal_pd"] == 1)
        check(first_pd > 0 and all(d["cal_pd"] == 0 for d in boot[:first_pd]),
              "the pull-down was searched before the pull-up")
        for a, b in zip(boot, boot[1:]):
            key = "pd" if b["cal_pd"] else "pu"
            if a["cal_pd"] == b["cal_pd"]:
                check(abs(a[key] - b[key]) <= 1, f"the search moved {key} from {a[key]} to {b[key]}")
        check(r["trace"][0]["en"] == 0 and r["decisions"][0]["wclk"] >= REPLICA_WAIT,
              "the first decision came before the replica's settling wait")
        # The driver holds START_CODE until each side's search settles, then steps straight to the
        # settled code (one way only): the search codes reach the replica only.
        drv = driver_segments(r)
        check(drv[0][1:] == (START_CODE, START_CODE), f"driver codes {drv[0][1:]} at the release")
        for i, side in ((1, "pu"), (2, "pd")):
            vals = list(dict.fromkeys(x[i] for x in drv))
            mono = all((b - a) * (want[i - 1] - START_CODE) > 0 for a, b in zip(vals, vals[1:]))
            check(mono and vals[-1] == want[i - 1],
                  f"driver {side} took {vals}; only steps from {START_CODE} to the settled {want[i - 1]} allowed")
        searched = {d["pu"] for d in boot if d["cal_pd"] == 0}
        return (f"rext {rext:.0f} ohm: codes {got} as the model, cal_done at word clock {done}; "
                f"replica pull-up searched over {min(searched)}..{max(searched)}, driver pull-up "
                f"{' -> '.join(str(v) for v in dict.fromkeys(x[1] for x in drv))}")

    # -- supply step
    def supply_step(self, new_vdd, run_after=8000):
        t_step = self.t_ns(STEP_WCLK)
        vdd_pwl = [[0.0, VDD], [t_step, VDD], [t_step + 1.0, new_vdd]]
        r = self.run(comparator(vdd=vdd_pwl), word_clocks=STEP_WCLK + run_after)
        flags_ok(r)
        check(r["flags"]["cal_done"] < STEP_WCLK, "bring-up not done before the step")
        before = MODEL.settled_codes(VDD, TEMP, REXT)
        want = MODEL.settled_codes(new_vdd, TEMP, REXT)
        segs = driver_segments(r, STEP_WCLK)
        check(code_at(segs, STEP_WCLK) == before, f"codes {code_at(segs, STEP_WCLK)} before the "
                                                  f"step, the model settles at {before}")
        # Restored (the specification's notes): the impedance within 50 ohm +-10 % and each driver
        # code within one step of its final value, and both stay so.
        final = segs[-1][1:]
        ok = [zout_ok(pu, pd, new_vdd, TEMP)[0] and abs(pu - final[0]) <= 1 and abs(pd - final[1]) <= 1
              for _, pu, pd in segs]
        k = restored_index(ok)
        check(k is not None, f"never restored: driver codes {segs[-1][1:]}, settled {want}")
        fin_ok, z_fin, pdt = in_step(*final, new_vdd, TEMP, want[0])
        check(fin_ok, f"final codes {final} not in step: settled pull-up {want[0]}, pull-down "
                      f"{pdt} against the held pull-up, zout {z_fin}")
        restore = segs[k][0] - STEP_WCLK
        check(restore <= RESTORE_MAX, f"restored after {restore} word clocks")
        sp = span(segs, segs[k][0], STEP_WCLK + run_after)
        check(max(sp) <= 1, f"code span {sp} after the restoration")
        # Each pull-up move during the drive is followed by a pull-down search.
        moves = [d for d in r["decisions"] if d["wclk"] > STEP_WCLK]
        held = replica_held_segments(r, STEP_WCLK)
        for s in [s for a, s in zip(held, held[1:]) if s[1] != a[1]]:
            check(any(d["cal_pd"] == 1 and d["wclk"] >= s[0] for d in moves),
                  f"no pull-down decision after the pull-up moved at word clock {s[0]}")
        z = zout_ok(*segs[-1][1:], new_vdd, TEMP)[1]
        off = max(abs(s_[2] - want[1]) for s_ in segs[k:])
        probes, _ = probe_driver_changes(r["trace"])
        rsp = replica_span(r, segs[k][0], STEP_WCLK + run_after)
        nchk, nfail, streak = check_streaks(r["trace"])
        return (f"vdd {VDD} -> {new_vdd} V: driver codes {before} -> {segs[-1][1:]} (settled "
                f"{want}), restored after {restore} word clocks, driver span {sp} (replica's {rsp}), "
                f"zout {z[0]:.1f}/{z[1]:.1f} ohm, pull-down up to {off} steps from the model's "
                f"settled pair, {probes} probes with the driver unchanged; {nfail} of {nchk} checks "
                f"failed, at most {streak} in a row (cal_stuck at {STUCK_CHECKS}), no cal_stuck")

    # -- temperature ramp
    def temp_ramp(self):
        ramp = 93750                    # 1 ms of word clocks (10.666 ns)
        hold = 10000
        w = [0, STEP_WCLK, STEP_WCLK + ramp, STEP_WCLK + ramp + hold,
             STEP_WCLK + 2 * ramp + hold, STEP_WCLK + 2 * ramp + 2 * hold]
        temps = [0.0, 0.0, 100.0, 100.0, 0.0, 0.0]
        temp_pwl = [[self.t_ns(a), b] for a, b in zip(w, temps)]
        temp_pwl[0][0] = 0.0
        r = self.run(comparator(temp=temp_pwl), word_clocks=w[-1])
        flags_ok(r)
        self.speed = (w[-1], r["sim_wall_s"], len(r["decisions"]))
        crossings = settled_steps(VDD, 0.0, 100.0)

        def temp_at(x):
            return float(np.interp(x, w, temps))

        segs = driver_segments(r, 0)
        # Event points: driver-code changes, settled-code changes, and a grid for the impedance.
        pts = {s[0] for s in segs} | set(range(w[1], w[-1], 250)) | {w[-1]}
        for tc, _ in crossings:
            for a, b, ta, tb in ((w[1], w[2], 0.0, 100.0), (w[3], w[4], 100.0, 0.0)):
                pts.add(int(round(a + (tc - ta) / (tb - ta) * (b - a))))
        pts = sorted(p for p in pts if w[1] <= p <= w[-1])
        off_pair = 0
        spec_iv, ideal_iv, info = [], [], {}
        for a, b in zip(pts, pts[1:]):
            mid = 0.5 * (a + b)
            t = temp_at(mid)
            pu, pd = code_at(segs, mid)
            want = settled_at(crossings, t)
            ok, z, pdt = in_step(pu, pd, VDD, t, want[0])
            spec_iv.append((a, b, not ok))
            info[a] = ((pu, pd), want, pdt, z)
            if b - a >= 2:
                off_pair = max(off_pair, abs(pd - want[1]))
            # Against the model's settled pair (for the notes only).
            ideal_iv.append((a, b, abs(pu - want[0]) > 1 or abs(pd - want[1]) > 1
                             or not zout_ok(pu, pd, VDD, t)[0]))
        longest, start = longest_run(spec_iv)
        ideal_longest, _ = longest_run(ideal_iv)
        bad_worst = (start,) + info[start] if start is not None else None
        check(longest <= RESTORE_MAX, f"{longest} word clocks out of step or impedance "
                                      f"(from word clock {bad_worst and bad_worst[0]}: {bad_worst})")
        sp_hot = span(segs, w[2] + RESTORE_MAX, w[3])
        sp_cold = span(segs, w[4] + RESTORE_MAX, w[5])
        check(max(sp_hot) <= 1 and max(sp_cold) <= 1, f"code span at 100 C {sp_hot}, at 0 C {sp_cold}")
        changes = len(segs) - 1
        rsp_hot = replica_span(r, w[2] + RESTORE_MAX, w[3])
        probes, _ = probe_driver_changes(r["trace"])
        nchk, nfail, streak = check_streaks(r["trace"])
        return (f"{nfail} of {nchk} checks failed, at most {streak} in a row (cal_stuck at "
                f"{STUCK_CHECKS}), no cal_stuck; harness {w[-1]} word clocks in {r['sim_wall_s']:.1f} s ({w[-1] / r['sim_wall_s']:.0f} "
                f"word clocks/s, {len(r['decisions'])} decisions); "
                f"0 -> 100 -> 0 C, 1 ms each way: codes {code_at(segs, w[1])} -> {code_at(segs, w[3])}"
                f" -> {segs[-1][1:]}, {changes} driver-code changes, {probes} probes, longest run "
                f"out of step or impedance {longest} word clocks, driver span at 100 C {sp_hot} "
                f"(replica's {rsp_hot}), at 0 C {sp_cold}, "
                f"pull-down up to {off_pair} steps from the model's settled pair (longest run "
                f"beyond one step of that pair or out of impedance {ideal_longest} word clocks); "
                f"worst run from word clock {bad_worst and bad_worst[0]}: driver {bad_worst and bad_worst[1]}, "
                f"settled {bad_worst and bad_worst[2]}, pull-down target {bad_worst and bad_worst[3]}, "
                f"zout {bad_worst and tuple(round(x, 1) for x in bad_worst[4])}")

    # -- drift beyond the specification's, as a stand-in for the corners
    def drift_fast_ramp(self):
        """The temperature ramp 0 -> 100 -> 0 C at FAST_RAMP times the specification's rate (each
        way in 1 ms / factor, 4000 word clocks held at each end) on the nominal model: the codes
        move that many times as many steps a watchdog check as at tt, more than the corner with
        the most steps a degree (ss, whose codes are about 2.5 times tt's) would at the
        specification's rate. No cal_stuck, no other flag, fewer than STUCK_CHECKS failed checks
        in a row, and after the hold at 0 C the codes in step."""
        notes = []
        for factor in FAST_RAMP:
            ramp, hold = 93750 // factor, 4000
            w = [0, STEP_WCLK, STEP_WCLK + ramp, STEP_WCLK + ramp + hold,
                 STEP_WCLK + 2 * ramp + hold, STEP_WCLK + 2 * ramp + 2 * hold]
            temps = [0.0, 0.0, 100.0, 100.0, 0.0, 0.0]
            pwl = [[self.t_ns(a), b] for a, b in zip(w, temps)]
            pwl[0][0] = 0.0
            r = self.run(comparator(temp=pwl), word_clocks=w[-1])
            flags_ok(r)
            nchk, nfail, streak = check_streaks(r["trace"])
            check(streak < STUCK_CHECKS, f"x{factor}: {streak} failed checks in a row")
            want = MODEL.settled_codes(VDD, 0.0, REXT)
            end = (r["final"]["pu"], r["final"]["pd"])
            ok, z, pdt = in_step(*end, VDD, 0.0, want[0])
            check(ok, f"x{factor}: codes {end} at the end, settled pull-up {want[0]}, pull-down "
                      f"{pdt} against it, zout {z}")
            notes.append(f"x{factor} ({ramp} word clocks each way): {nfail} of {nchk} checks "
                         f"failed, at most {streak} in a row, codes {end} at the end")
        return "; ".join(notes) + f" (cal_stuck at {STUCK_CHECKS}); no cal_stuck"

    def drift_wide_step(self):
        """A 10 % supply step (1.8 -> 1.62 V and 1.8 -> 1.98 V, the model's range) on the nominal
        model: it moves the codes about as far as the specification's 5 % step does at ss (the
        pull-up 8 steps there). The codes follow (restored as in supply_step, within WATCH_SPAN
        of a search) with no cal_stuck and fewer than STUCK_CHECKS failed checks in a row."""
        notes = []
        for new_vdd in (round(VDD * 0.9, 4), round(VDD * 1.1, 4)):
            note = self.supply_step(new_vdd)
            notes.append(note.split(", zout")[0] + "; " + note.split("; ")[-1])
        return "; ".join(notes)

    # -- unreachable references
    def unreachable(self):
        notes = []
        flagged = 0
        for rext, rail in UNREACHABLE:
            lv = [MODEL.v_rext(c, VDD, TEMP, rext) - MODEL.ref(VDD, TEMP) for c in (0, CODE_MAX)]
            check((lv[1] < 0) if rail == CODE_MAX else (lv[0] > 0),
                  f"rext {rext} ohm is not out of range in the model (levels {lv})")
            r = self.run(comparator(rext=rext), word_clocks=1500)
            f = r["flags"]
            if f["cal_unreachable"] is not None:
                flagged += 1
            check(f["cal_unreachable"] is not None, f"rext {rext}: cal_unreachable did not rise")
            check(r["final"]["pu"] == rail, f"rext {rext}: pull-up at {r['final']['pu']}, not {rail}")
            # Raised after the search reached the rail and PIN_DECISIONS decisions asked beyond it.
            pu_dec = [d for d in r["decisions"] if d["cal_pd"] == 0]
            at_rail = next(i for i, d in enumerate(pu_dec) if d["pu"] == rail)
            expect = pu_dec[at_rail + PIN_DECISIONS - 1]["wclk"]
            check(expect <= f["cal_unreachable"] <= expect + 5,
                  f"rext {rext}: flag at word clock {f['cal_unreachable']}, expected about {expect}")
            check(f["cal_done"] is not None, f"rext {rext}: the bring-up did not finish")
            notes.append(f"rext {rext:.0f} ohm: pull-up pinned at {rail}, flagged at word clock "
                         f"{f['cal_unreachable']}, time-out at {f['cal_timeout']}")
        self.unreachable_flagged = 1 if flagged == len(UNREACHABLE) else 0
        return "; ".join(notes)

    # -- time-out
    def timeout(self):
        notes = []
        for value, rails in ((0, (CODE_MAX, 0)), (1, (0, CODE_MAX))):
            comp = {"factory": "benches.logic.logic:stuck_comparator",
                    "args": dict(comparator()["args"], value=value)}
            r = self.run(comp, word_clocks=2000)
            f = r["flags"]
            check(f["cal_timeout"] is not None, f"stuck at {value}: cal_timeout did not rise")
            lo = REPLICA_WAIT + PHASE_TIMEOUT
            check(lo <= f["cal_timeout"] <= lo + 10,
                  f"stuck at {value}: time-out at word clock {f['cal_timeout']}, expected {lo}..{lo + 10}")
            # The driver's pull-down steps from START_CODE to its rail after the second time-out.
            check(f["cal_done"] is not None
                  and f["cal_done"] <= REPLICA_WAIT + 2 * PHASE_TIMEOUT + CODE_STEP_WCLK * (START_CODE + 1) + 20,
                  f"stuck at {value}: the bring-up did not finish after the time-outs")
            got = (r["final"]["pu"], r["final"]["pd"])
            check(got == rails, f"stuck at {value}: codes {got}, expected {rails}")
            notes.append(f"cmp_out stuck at {value}: time-out at word clock {f['cal_timeout']}, "
                         f"done at {f['cal_done']}, codes {got}")
        return "; ".join(notes)

    # -- the replica asleep between the checks
    def replica_sleep(self):
        """rep_en: 0 from reset, 1 from the bring-up's start (with en) to its last decision, then 1
        only for each watchdog check: WAKE_WAIT word clocks before its first probe code and until
        the check ends; every decision is taken awake; the checks come WATCH_PERIOD word clocks
        after the previous one ended, as with a replica that never sleeps; en stays 1."""
        n = 6000
        r = self.run(comparator(), word_clocks=n)
        flags_ok(r)
        check_handshake(r)
        tr = r["trace"]
        check(tr[0]["rep_en"] == 0, "rep_en is not 0 at the release of the reset")
        awake = awake_intervals(tr, n)
        check(len(awake) >= 3, f"the replica woke {len(awake)} times in {n} word clocks")
        en_rise = next(rec["wclk"] for rec in tr if rec["en"] == 1)
        check(awake[0][0] == en_rise, f"rep_en rose at word clock {awake[0][0]}, en at {en_rise}")
        check(all(rec["en"] == 1 for rec in tr if rec["wclk"] >= en_rise),
              "en (the driver's enable) fell after the bring-up")
        decs = r["decisions"]
        for d in decs:
            check(any(a <= d["wclk"] < b for a, b in awake),
                  f"a decision at word clock {d['wclk']} outside the replica's awake intervals")
        boot = [d for d in decs if d["wclk"] < awake[0][1]]
        check(boot and awake[0][1] - boot[-1]["wclk"] <= DECISION_WCLK,
              f"the replica stayed awake to word clock {awake[0][1]} after the bring-up's last "
              f"decision at {boot[-1]['wclk'] if boot else None}")
        lengths = []
        for k, (a, b) in enumerate(awake[1:], start=1):
            if b == n:
                break                         # a check cut by the end of the run
            inside = [d for d in decs if a <= d["wclk"] < b]
            probe_at = next((rec["wclk"] for rec in tr if rec["wclk"] >= a and rec["probe"] == 1), None)
            check(probe_at == a + WAKE_WAIT, f"check {k}: first probe code at word clock {probe_at}, "
                                             f"{WAKE_WAIT} after the wake at {a} expected")
            check(inside and inside[0]["wclk"] >= a + WAKE_WAIT + 2,
                  f"check {k}: a decision {inside[0]['wclk'] - a if inside else None} word clocks "
                  f"after the wake, before the wait of {WAKE_WAIT} and the handshake")
            check(b - a == WAKE_WAIT + DECISION_WCLK * len(inside),
                  f"check {k}: awake {b - a} word clocks for {len(inside)} decisions (the wait of "
                  f"{WAKE_WAIT} and {DECISION_WCLK} a decision expected)")
            check(a - awake[k - 1][1] == WATCH_PERIOD - WAKE_WAIT,
                  f"check {k}: woke {a - awake[k - 1][1]} word clocks after the last one ended, "
                  f"WATCH_PERIOD - WAKE_WAIT = {WATCH_PERIOD - WAKE_WAIT} expected")
            lengths.append(b - a)
        check(lengths, "no whole check in the run")
        drive = n - awake[0][1]
        on = sum(min(b, n) - a for a, b in awake[1:])
        return (f"bring-up awake word clocks {awake[0][0]}..{awake[0][1]}; {len(lengths)} whole "
                f"checks awake {min(lengths)}..{max(lengths)} word clocks each (wait {WAKE_WAIT}); "
                f"awake {on} of {drive} word clocks of drive ({100 * on / drive:.1f} %)")

    def replica_sleep_stuck(self):
        """A comparator that stops answering after the bring-up: once cal_stuck stops the watchdog
        the replica stays asleep; and it is asleep while the lane is disabled (CTRL enable 0)."""
        n = 4000
        comp = comparator()
        r = self.run(comp, word_clocks=n, cmp_stuck_after={"wclk": 700, "value": 0})
        f = r["flags"]
        check(f["cal_stuck"] is not None, "cal_stuck did not rise with a dead comparator")
        awake = awake_intervals(r["trace"], n)
        last = awake[-1]
        check(last[1] <= f["cal_stuck"] + 1,
              f"the replica awake at word clock {last[1]} after cal_stuck at {f['cal_stuck']}")
        check(r["final"]["rep_en"] == 0 and r["final"]["en"] == 1,
              f"at the end rep_en {r['final']['rep_en']}, en {r['final']['en']} (0 and 1 expected)")
        # CTRL (address 0) enable = 0 after the bring-up: en and rep_en low, no wake.
        off = 1500
        r2 = self.run(comp, word_clocks=off + 1200, registers=[[0, 0x00, off]])
        after = [rec for rec in r2["trace"] if rec["wclk"] >= off]
        check(after and after[0]["wclk"] <= off + 3 and after[0]["rep_en"] == after[0]["en"] == 0
              and all(rec["rep_en"] == 0 and rec["en"] == 0 for rec in after),
              "the replica or the driver enabled while CTRL enable is 0")
        check(r2["final"]["rep_en"] == 0, "the replica awake at the end of the disabled run")
        check(not [d for d in r2["decisions"] if d["wclk"] > off + 2], "a decision while disabled")
        return (f"cal_stuck at word clock {f['cal_stuck']}, last awake {last[0]}..{last[1]}, asleep "
                f"after; disabled at word clock {off}: rep_en and en 0 from word clock {after[0]['wclk']} "
                f"to the end ({off + 1200})")

    # -- data
    def prbs_case(self, sel, gen, name):
        reseed_at = 600
        r = self.run(comparator(), word_clocks=reseed_at + 200, capture_words=128,
                     registers=[[1, sel], [6, 1], [0, 0x15, reseed_at]], capture_from=reseed_at - 20)
        flags_ok(r)
        bits = prbs.bits_from_words16(r["words"])
        ref = gen(len(bits))
        # The earliest position from which the words carry the sequence from its seed to the end of
        # the capture: the reseed (the write is launched in word clock reseed_at, taken at the
        # falling wclk edge in its middle, and the generators reload at a following word-clock
        # edge; the word reaches d a few ld periods later: within four words of the write).
        starts = [p for p in range(len(bits) - 256)
                  if np.array_equal(bits[p:], ref[:len(bits) - p])]
        check(starts, f"{name}: the sequence from its seed is not in the words after the reseed")
        pos = starts[0]
        expect = (reseed_at + 1 - r["words_start_wclk"]) * 32
        check(expect <= pos <= expect + 128, f"{name}: the seeded sequence starts at bit {pos}, "
                                             f"expected {expect} to {expect + 128}")
        check(pos % 32 == 0, f"{name}: the sequence starts at bit {pos} of the capture, not at a "
                             "word boundary (low half first)")
        # Before the reseed: a piece of the sequence too.
        long_ref = gen(32 * (reseed_at + 40))
        check(pos < 64 or bytes(long_ref).find(bytes(bits[:pos])) >= 0,
              f"{name}: words before the reseed are not a piece of the sequence")
        return (f"{len(bits)} bits on d; from bit {pos} (a word boundary, after the reseed) the "
                f"{len(bits) - pos} bits equal txlane/prbs.py from its seed")

    def user_word(self):
        a, b, change = 0x12345678, 0x9ABCDEF0, 400
        r = self.run(comparator(), word_clocks=600, capture_words=64, capture_from=change - 16,
                     registers=[[1, 2], [6, 1]], user_word=a, user_words=[[change, b]])
        w = r["words"]
        halves = {0x5678: "a_lo", 0x1234: "a_hi", 0xDEF0: "b_lo", 0x9ABC: "b_hi"}
        names = [halves.get(x, f"{x:#06x}") for x in w]
        check(all(n in halves.values() for n in names), f"unexpected words {names}")
        k = names.index("b_lo") if "b_lo" in names else -1
        check(k > 0, "the new word never appeared, or appeared first")
        want = (["a_lo", "a_hi"] * 40)[(k % 2):][:k] + (["b_lo", "b_hi"] * 40)[:len(names) - k]
        check(names[k - 1] == "a_hi" and names == want, f"halves out of order: {names[max(0, k - 4):k + 4]}")
        return f"halves low then high, {k} words of the first word then the second"

    def presets(self):
        # The lane sends data (and post its preset) once calibrated and LINK.send is written, so
        # the writes and samples start after the bring-up (cal_done near word clock 220).
        t0 = 300
        regs = [[6, 1]] + [[a, v, w + t0] for a, v, w in
                           [[2, 1, 100], [3, 6, 120], [2, 3, 140], [5, 13, 150], [5, 16, 170], [4, 200, 175],
                            [2, 0, 190], [2, 2, 210], [4, 15, 230], [0, 0x0D, 250], [3, 31, 270]]]
        want0 = {50: (PRESET_LONG, 0), 110: (PRESET_SHORT, 0), 130: (6, 0), 160: (13, 0), 180: (13, 1),
                 200: (0, 1), 220: (PRESET_LONG, 1), 240: (15, 1), 260: (15, 0), 280: (15, 1)}
        want = {w + t0: v for w, v in want0.items()}
        samples = sorted(want)
        r = self.run(comparator(), word_clocks=300 + t0, registers=regs, samples=samples)
        check(r["flags"]["cal_done"] is not None and r["flags"]["cal_done"] < t0 + 50,
              f"cal_done at word clock {r['flags']['cal_done']}, not before the first sample")
        got = {}
        for s in r["samples"]:
            k = s["post"]
            check(k & (k + 1) == 0, f"post {k:#010x} at word clock {s['wclk']} is not a thermometer")
            got[s["wclk"]] = (bin(k).count("1"), s["reg_refused"])
        check(got == want, f"(legs on post, refused) {got}, expected {want}")
        return "long, short, direct, off and refused writes as the register map (post thermometer)"

    # -- no dithering
    def no_dither(self):
        notes = []
        # Pull-up: rext that puts the pull-up's level exactly on ref at code c.
        c = 24
        ref = MODEL.ref(VDD, TEMP)
        rext = brentq(lambda x: MODEL.v_rext(c, VDD, TEMP, x) - ref, 300.0, 700.0, xtol=1e-9)
        cases = [("pull-up", rext, TEMP, c, None)]
        # Pull-down: a temperature at which the pull-down's settled code changes at 422 ohm while
        # the pull-up's does not (the pull-down's level on ref at a code boundary).
        steps = settled_steps(VDD, 0.0, 100.0)
        pick = [(tc, cb) for (ta, ca), (tc, cb) in zip(steps, steps[1:]) if ca[0] == cb[0] and ca[1] != cb[1]]
        check(pick, "no pull-down code boundary between 0 and 100 C with the pull-up unchanged")
        tc, (pu_c, pdc) = pick[0]
        cases.append(("pull-down", REXT, tc, pu_c, pdc))
        for n, (label, rx, temp, cu, cd) in enumerate(cases):
            # The noise: 0.3 of the smaller step of the two sides at the codes held here.
            hu, hd = MODEL.settled_codes(VDD, temp, rx)
            step_u = MODEL.v_rext(min(hu + 1, CODE_MAX), VDD, temp, rx) - MODEL.v_rext(max(hu - 1, 0), VDD, temp, rx)
            step_d = abs(MODEL.v_pdn(hu, max(hd - 1, 0), VDD, temp) - MODEL.v_pdn(hu, min(hd + 1, CODE_MAX), VDD, temp))
            noise = 0.3 * 0.5 * min(step_u, step_d)
            r = self.run(comparator(rext=rx, temp=temp, noise=noise, seed=SEED + 1 + n), word_clocks=20000)
            flags_ok(r)
            segs = driver_segments(r, r["flags"]["cal_done"])
            for i, side in ((1, "pu"), (2, "pd")):
                seq = [s[i] for s in segs]
                seq = [v for k, v in enumerate(seq) if k == 0 or v != seq[k - 1]]
                alt = any(seq[k] == seq[k + 2] for k in range(len(seq) - 2))
                check(not alt and len(seq) <= 2, f"{label}: driver {side} codes {seq}")
            rsp = replica_span(r, segs[-1][0], 20000)
            notes.append(f"{label} threshold on a code boundary (rext {rx:.2f} ohm, {temp:.3f} C, "
                         f"noise {noise * 1e3:.2f} mV rms, 0.3 step): {len(r['decisions'])} decisions, "
                         f"driver codes {[s[1:] for s in segs][:4]}, after the last move driver span "
                         f"{span(segs, segs[-1][0], 20000)}, replica's {rsp}")
        return "; ".join(notes)

    # -- reset
    def reset(self):
        r = calloop.run(self.workdir, comparator(), {"word_clocks": 10})
        ports = rtl_outputs()
        listed = harness_outputs()
        # The figure, once the harness is known to count every output: the unknown bits, or
        # every output bit when the harness's list is not tx_logic's.
        ok_list = set(ports) == set(listed) and {"pu", "pd", "rpu", "rpd"} <= set(ports)
        self.reset_unknowns = r["unknown_after_reset"]["count"] if ok_list else sum(rtl_widths().values())
        check(set(ports) == set(listed), f"harness outputs {sorted(listed)} != tx_logic outputs {sorted(ports)}")
        check({"pu", "pd", "rpu", "rpd"} <= set(ports), f"tx_logic lacks driver or replica codes: {ports}")
        check(self.reset_unknowns == 0, f"unknown output bits after reset: {r['unknown_after_reset']['bits']}")
        return f"{len(ports)} outputs, {sum(rtl_widths().values())} bits, none X or Z after the reset"


def settled_steps(vdd, t_lo, t_hi):
    """[(T, (pu, pd))]: the settled codes of the nominal model at REXT from t_lo up, each entry
    the temperature from which the codes hold (the first at t_lo), crossings bisected to 1e-4 C."""
    grid = np.arange(t_lo, t_hi + 0.5, 1.0)
    codes = [MODEL.settled_codes(vdd, float(t), REXT) for t in grid]
    out = [(float(grid[0]), codes[0])]
    for i in range(1, len(grid)):
        if codes[i] != codes[i - 1]:
            a, b = float(grid[i - 1]), float(grid[i])
            ca = codes[i - 1]
            while b - a > 1e-4:
                m = 0.5 * (a + b)
                if MODEL.settled_codes(vdd, m, REXT) == ca:
                    a = m
                else:
                    b = m
            out.append((b, MODEL.settled_codes(vdd, b, REXT)))
    return out


def settled_at(steps, t):
    cur = steps[0][1]
    for tc, c in steps:
        if t >= tc:
            cur = c
    return cur


def rtl_widths():
    text = (ROOT / "rtl" / "tx_logic.sv").read_text()
    out = {}
    for m in re.finditer(r"^\s*output\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)", text, re.M):
        out[m.group(4)] = (int(m.group(2)) - int(m.group(3)) + 1) if m.group(1) else 1
    if not out:
        raise RuntimeError("no output ports found in rtl/tx_logic.sv")
    return out


def rtl_outputs():
    return list(rtl_widths())


def harness_outputs():
    tree = ast.parse((ROOT / "model" / "calloop_tb.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "OUTPUTS" for t in node.targets):
            return list(ast.literal_eval(node.value))
    raise RuntimeError("model/calloop_tb.py has no OUTPUTS list")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", help="work folder (default $SIGNOFF_DIR)")
    ap.add_argument("--only", nargs="*", help="run these cases only (while designing)")
    args = ap.parse_args(argv)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("logic: no work folder: set SIGNOFF_DIR or pass --workdir", file=sys.stderr)
        return 2
    bench = Bench(workdir)
    mb = modes.Modes(workdir)
    cases = [
        ("powerup_low", lambda: bench.powerup("powerup_low")),
        ("powerup_mid", lambda: bench.powerup("powerup_mid")),
        ("powerup_high", lambda: bench.powerup("powerup_high")),
        ("supply_step_up", lambda: bench.supply_step(round(VDD * 1.05, 4))),
        ("supply_step_down", lambda: bench.supply_step(round(VDD * 0.95, 4))),
        ("temp_ramp", bench.temp_ramp),
        ("drift_fast_ramp", bench.drift_fast_ramp),
        ("drift_wide_step", bench.drift_wide_step),
        ("unreachable", bench.unreachable),
        ("timeout", bench.timeout),
        ("replica_sleep", bench.replica_sleep),
        ("replica_sleep_stuck", bench.replica_sleep_stuck),
        ("prbs7", lambda: bench.prbs_case(0, prbs.prbs7, "PRBS7")),
        ("prbs31", lambda: bench.prbs_case(1, prbs.prbs31, "PRBS31")),
        ("user_word", bench.user_word),
        ("presets", bench.presets),
        ("no_dither", bench.no_dither),
        ("reset", bench.reset),
        # Power-up states (Verilator, seeded random registers) against the run from X.
        ("powerup_states", mb.powerup),
        # The repairs, each a case that fails on the logic before it (modes.py).
        ("fix_halves", mb.fix_halves),
        ("fix_dead_comparator", mb.fix_dead_comparator),
        ("fix_illegal_states", mb.fix_illegal_states),
        ("fix_one_ld_reset", mb.fix_one_ld_reset),
        ("fix_host_writes", mb.fix_host_writes),
        ("fix_code_steps", mb.fix_code_steps),
        ("fix_idle_before_cal", mb.fix_idle_before_cal),
        ("fix_divider_upset", mb.fix_divider_upset),
        ("fix_random_comparator", mb.fix_random_comparator),
        ("fix_enable_restart", mb.fix_enable_restart),
        ("fix_comreset_from_data", mb.fix_comreset_from_data),
        ("fix_gap_polarity", mb.fix_gap_polarity),
        # The modes.
        ("mode_idle", mb.mode_idle),
        ("mode_comreset", mb.mode_comreset),
        ("mode_comwake", mb.mode_comwake),
        ("mode_gen1", mb.mode_gen1),
        ("mode_polarity", mb.mode_polarity),
    ]
    if args.only:
        unknown = set(args.only) - {n for n, _ in cases}
        if unknown:
            print(f"logic: unknown cases {sorted(unknown)}", file=sys.stderr)
            return 2
        cases = [c for c in cases if c[0] in args.only]
    t0 = time.monotonic()
    failures = 0
    try:
        bench.setup()
        for name, fn in cases:
            t = time.monotonic()
            try:
                note = fn()
                print(f"logic: case {name}: pass: {note} ({time.monotonic() - t:.1f} s)", flush=True)
            except (CaseFailure, modes.CaseFailure) as e:
                failures += 1
                print(f"logic: case {name}: FAIL: {e} ({time.monotonic() - t:.1f} s)", flush=True)
    except Exception:  # noqa: BLE001 - a run that cannot be made fails the bench
        traceback.print_exc()
        print("logic: a run could not be made; the bench did not finish", file=sys.stderr)
        return 1
    if bench.reset_unknowns is None and (not args.only or "reset" in args.only):
        print("logic: the reset case did not report", file=sys.stderr)
        return 1
    print(f"logic: {bench.probes} watchdog probes in all runs, {bench.probe_moves} of them moved a "
          "driver code", flush=True)
    print(f"logic: {len(cases)} cases in {time.monotonic() - t0:.1f} s", flush=True)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"unreachable_flagged = {bench.unreachable_flagged}")
    print(f"unknown_outputs_after_reset = {bench.reset_unknowns if bench.reset_unknowns is not None else -1}")
    names = {n for n, _ in cases}
    if "powerup_states" in names:
        if mb.powerup_wrong is None:
            print("logic: the power-up states did not report", file=sys.stderr)
            return 1
        print(f"powerup_states = {mb.powerup_states}")
        print(f"powerup_wrong = {mb.powerup_wrong}")
    if names & {"mode_comreset", "mode_comwake", "fix_comreset_from_data", "fix_gap_polarity"}:
        print(f"oob_errors = {mb.oob_errors}")
    mode_names = [n for n in names if n.startswith("mode_")]
    if mode_names:
        print(f"mode_cases = {mb.mode_cases}")
    return 0


if __name__ == "__main__":
    try:
        code = main()
    finally:
        print_cpu("logic")
    sys.exit(code)
