"""The drift figures of the specification's notes (rows.md, section "model"), from a trace of the
codes that tx_logic drives.

A trace is the harness's list of records {"wclk", "pu", "pd", ...}, one at the release of the
reset and one at each change, word clocks increasing; the codes hold from one record to the next,
and the last record's hold to the end of the run (end_wclk, the first word clock after the run).
The codes are those on the pins (what the driver and the replica see, probe and search codes
included).

Supply step at word clock s (supply_restore): the restore point r is the first word clock >= s
from which, to the end of the run, the impedance of both sides (zout(pu, pd) at the supply after
the step) lies within 50 ohm +-10 % and each code lies within one step of its final value (its
value at the end of the run); supply_restore_clocks = r - s. supply_code_span: from r to the end
of the run, the largest max - min of either code. When no such r exists (the run ends still not
restored) the figure is the whole rest of the run, end_wclk - s: a lower bound of the true count,
which fails the specification's 2,000 word clocks whenever the run after the step is longer than
that; the span is then taken from the step. supply_restore() says which in its third value.

Temperature ramp (temp_restore): at each word clock w from the start of the ramp to the end of
the run, w is bad when either code is more than one step from the code that calibration settles
at for the temperature at w, or the impedance at w is outside 50 ohm +-10 %; temp_restore_clocks
is the longest run of consecutive bad word clocks. The pull-up's settled code is that of a fresh
calibration at that temperature; the pull-down is calibrated against the pull-up (the replica's
pull-down pair balances the pull-down against the pull-up code), so its settled code is the one
calibration settles at against the pull-up code that the driver holds at w (settled(w, pu)).
temp_code_span: from the end of the ramp to the end of the run, as for the supply.

The worst of the two directions (step up and step down; ramp up and ramp down) is each figure's
worst over the two runs, taken figure by figure (worst()).
"""
import numpy as np

from txlane.codes import CODE_MAX

Z_NOMINAL = 50.0
Z_TOLERANCE = 0.10
CODE_STEPS = 1


class DriftError(ValueError):
    """A trace that is missing, truncated or garbled, or a run that never restores."""


def intervals(trace, end_wclk):
    """The trace as (start, stop, pu, pd) intervals covering [first record, end_wclk).

    Records at one word clock: the last one holds. Raises DriftError on an empty trace, a record
    without its fields, codes outside 0..CODE_MAX (63), word clocks that go backwards, or an end of run at or
    before the last record.
    """
    if not isinstance(trace, (list, tuple)) or not trace:
        raise DriftError("the trace is empty")
    rows = []
    for i, rec in enumerate(trace):
        try:
            w, pu, pd = rec["wclk"], rec["pu"], rec["pd"]
        except (KeyError, TypeError):
            raise DriftError(f"trace record {i} lacks wclk, pu or pd: {rec!r}") from None
        for name, v in (("wclk", w), ("pu", pu), ("pd", pd)):
            if isinstance(v, bool) or not isinstance(v, (int, np.integer)):
                raise DriftError(f"trace record {i}: {name} {v!r} is not an integer")
        if not (0 <= pu <= CODE_MAX and 0 <= pd <= CODE_MAX):
            raise DriftError(f"trace record {i}: code outside 0..{CODE_MAX} ({pu}, {pd})")
        if rows and w < rows[-1][0]:
            raise DriftError(f"trace record {i}: word clock {w} before {rows[-1][0]}")
        if rows and w == rows[-1][0]:
            rows[-1] = (int(w), int(pu), int(pd))
        else:
            rows.append((int(w), int(pu), int(pd)))
    if isinstance(end_wclk, bool) or not isinstance(end_wclk, (int, np.integer)) or end_wclk <= rows[-1][0]:
        raise DriftError(f"end of run {end_wclk!r} is not after the last record ({rows[-1][0]})")
    stops = [r[0] for r in rows[1:]] + [int(end_wclk)]
    return [(w0, w1, pu, pd) for (w0, pu, pd), w1 in zip(rows, stops)]


def _z_ok(zpu, zpd):
    lo, hi = Z_NOMINAL * (1 - Z_TOLERANCE), Z_NOMINAL * (1 + Z_TOLERANCE)
    zpu, zpd = np.asarray(zpu, float), np.asarray(zpd, float)
    return (zpu >= lo) & (zpu <= hi) & (zpd >= lo) & (zpd <= hi)


def _span(ivs, start):
    pus = [pu for a, b, pu, pd in ivs if b > start]
    pds = [pd for a, b, pu, pd in ivs if b > start]
    if not pus:
        raise DriftError(f"no codes after word clock {start}")
    return max(max(pus) - min(pus), max(pds) - min(pds))


def supply_restore(trace, end_wclk, step_wclk, zout, with_flag=False):
    """(supply_restore_clocks, supply_code_span) of a supply step at step_wclk (module docstring).

    zout(pu, pd) -> (zout_pu, zout_pd) in ohm at the supply after the step. With with_flag, a third
    value: True when the run is restored, False when the count is the rest of the run (not restored).
    """
    ivs = intervals(trace, end_wclk)
    if not ivs[0][0] <= step_wclk < end_wclk:
        raise DriftError(f"step at word clock {step_wclk} is outside the run")
    final_pu, final_pd = ivs[-1][2], ivs[-1][3]
    restore = end_wclk
    for a, b, pu, pd in reversed(ivs):
        if b <= step_wclk:
            break
        good = (abs(pu - final_pu) <= CODE_STEPS and abs(pd - final_pd) <= CODE_STEPS
                and bool(_z_ok(*zout(pu, pd))))
        if not good:
            break
        restore = max(a, step_wclk)
    if restore >= end_wclk:
        figures = (end_wclk - step_wclk, _span(ivs, step_wclk))
        return figures + (False,) if with_flag else figures
    figures = (restore - step_wclk, _span(ivs, restore))
    return figures + (True,) if with_flag else figures


def temp_restore(trace, end_wclk, ramp_start, ramp_stop, settled, zout):
    """(temp_restore_clocks, temp_code_span) of a ramp from ramp_start to ramp_stop (word clocks).

    settled(w, pu) -> (pu_settled, pd_settled) arrays: the pull-up code that calibration settles
    at for the temperature at the word clocks w (an array), and the pull-down code it settles at
    against the pull-up code pu held then; zout(w, pu, pd) -> (zout_pu, zout_pd) arrays at those
    word clocks for the codes pu, pd.
    """
    ivs = intervals(trace, end_wclk)
    if not (ivs[0][0] <= ramp_start < ramp_stop < end_wclk):
        raise DriftError(f"ramp {ramp_start}..{ramp_stop} is not inside the run")
    longest, run = 0, 0
    for a, b, pu, pd in ivs:
        if b <= ramp_start:
            continue
        w = np.arange(max(a, ramp_start), b)
        spu, spd = (np.asarray(x) for x in settled(w, pu))
        bad = (np.abs(pu - spu) > CODE_STEPS) | (np.abs(pd - spd) > CODE_STEPS) | ~_z_ok(*zout(w, pu, pd))
        # longest run of consecutive bad word clocks, carried across intervals
        edges = np.flatnonzero(np.diff(np.concatenate([[0], bad.astype(np.int8), [0]])))
        starts, stops = edges[0::2], edges[1::2]
        for s0, s1 in zip(starts, stops):
            length = s1 - s0 + (run if s0 == 0 else 0)
            longest = max(longest, length)
        if bad.all():
            run += len(bad)
        elif len(stops) and stops[-1] == len(bad):
            run = stops[-1] - starts[-1]
        else:
            run = 0
    return int(longest), _span(ivs, ramp_stop)


def worst(*figures):
    """Each figure's worst (largest) over runs: worst({"a": 1, "b": 5}, {"a": 3, "b": 2})
    == {"a": 3, "b": 5}. Every run must give the same figures."""
    if not figures:
        raise DriftError("no runs to take the worst of")
    names = set(figures[0])
    if any(set(f) != names for f in figures):
        raise DriftError("runs give different figures")
    return {n: max(f[n] for f in figures) for n in sorted(names)}
