"""Post-cursor de-emphasis from a waveform: the bit pattern that steps through the post settings,
and the levels measured on the driver's differential output (the deemph rows).

Definition (the deemph rows): for each setting k of the post thermometer, the de-emphasis is
20 log10(v_first / v_steady), v_first the differential level at the centre of the first bit after
a transition, v_steady at the centre of the fourth identical bit.

The pattern (pattern()) is one sequence of blocks, one block a setting k = 0, 1, ..., top:

    settle_bits zeros   the setting changes here (block 0: lead_bits zeros while the bench starts)
    run_bits zeros      steady under the new setting, leading into the first measured run
    repeats x (run_bits ones, run_bits zeros)   the measured runs, rising then falling

and, when asked, zeros at the end up to a multiple of `multiple` bits. Every measured run starts
with a transition out of at least run_bits >= 4 identical bits, and holds at least four identical
bits, so both polarities are measured at each setting. The settle zeros follow the previous
block's last falling run, so no transition falls where the setting changes, and the steady zero
level may step there without a 0 V crossing (k < 16 keeps the level below 0 V).

The measurement (levels_from_wave()) times each run from the waveform itself:
  - crossings: the times at which vdiff changes sign (0 V taken as positive), linearly
    interpolated between the record's points; each is rising or falling;
  - timing: the one delay d (UI) from launch to crossing for which every transition of the
    pattern's bits (bit i differing from bit i - 1) has exactly one crossing of its own direction
    within half a UI of t_first + (i + d) UI, and no other crossing lies between the first and
    the last of those windows; d is searched from -0.5 to max_delay_ui UI, from each crossing of
    the first transition's direction, and must be unique; it is then the mean over the matched
    crossings; each transition's edge, timed at its mid-level (halfway between vdiff half a UI
    before and half a UI after its 0 V crossing), must lie within DEEMPH_MAX_SPREAD_UI of
    t_first + (i + d_mid) UI, d_mid the mean delay of those mid-level times;
  - a run whose first bit is f and whose transition crossed 0 V at c: v_first = vdiff(c + UI / 2)
    (the centre of the first bit, half a UI after the crossing that starts it), v_steady =
    vdiff(c + 3.5 UI) (the centre of the fourth identical bit);
  - per setting and polarity (rising runs: ones after zeros; falling runs: zeros after ones),
    v_first and v_steady are the means over that setting's runs of that polarity; a rising run's
    levels must both be above 0 V and a falling run's both below, or the sign is swapped;
  - per setting: db_rising = 20 log10(v_first / v_steady) of the rising runs, db_falling of the
    falling runs, and db = (db_rising + db_falling) / 2, the MEAN of both polarities (both are
    given, so that an asymmetry is seen);
  - deemph_min_db, deemph_max_db, deemph_step_max_db: txlane.measure.deemph_summary() of db by
    setting.
Times in seconds, voltages in volts.
"""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from . import presets
from .measure import MAX_LATENCY_UI, deemph_db, deemph_summary, sample

# A transition's edge may lie at most this far (UI) from the time that the common delay predicts;
# further means the edges' timing is not one delay (a rise and fall far apart, say). The edge is
# timed for this check at its own mid-level (_mid_crossing), halfway between the levels half a UI
# before and half a UI after its 0 V crossing: the 0 V crossing itself moves with the setting,
# earlier the smaller the steady level it starts from (at setting 15 of 32 the steady level is
# 1/16 of the first bit's), and at ss on the drawn driver (the clean-clone run at 97dd179) the
# highest setting's 0 V crossings lay 0.256 UI from the common delay while the edges themselves
# kept one timing. The levels are still sampled from the 0 V crossings (the definition above).
DEEMPH_MAX_SPREAD_UI = 0.25
# v_steady is taken at the centre of this bit of a run (the first bit is bit 1).
STEADY_BIT = 4


class Run(NamedTuple):
    """One measured run: its first bit (the first after its transition) and its level, 1 or 0."""

    first: int
    level: int


class Block(NamedTuple):
    """The bits of one setting in a DeemphPattern (indices into DeemphPattern.bits).

    start: the block's first bit (the first of its settle zeros).
    change_from, change_until: the setting may reach the pad while any bit of change_from ..
      change_until - 1 is at the pad: after the previous block's last measured bit, before the
      run_bits zeros that lead into this block's first run (block 0: from bit 0).
    switch_bit: the middle of that span, where a bench aims the change: a bench whose setting
      reaches the pad L UI before its data (the data's path being longer) switches at the launch
      of bit switch_bit + L.
    runs: the measured runs, in time order (rising, falling, rising, ...).
    stop: one past the block's last bit.
    """

    setting: int
    start: int
    change_from: int
    change_until: int
    switch_bit: int
    runs: tuple
    stop: int


@dataclass(frozen=True, eq=False)
class DeemphPattern:
    """A pattern of pattern(): the sent bits (bit i launched at t_first + i UI) and the blocks."""

    bits: np.ndarray
    blocks: tuple
    run_bits: int
    repeats: int
    settle_bits: int
    lead_bits: int

    @property
    def top(self):
        """The highest setting."""
        return self.blocks[-1].setting


def pattern(top, run_bits=5, repeats=1, settle_bits=8, lead_bits=None, multiple=1):
    """The bits that step through the post settings 0..top, as the module docstring lays out.

    top: the highest setting, 1..15 (16 legs or more on the post tap would take the steady level
    through 0 V); run_bits: bits in each measured run, at least 4; repeats: rising and falling runs
    of each polarity per setting, at least 1; settle_bits: zeros in which the setting changes, at
    least 1; lead_bits: the zeros that open block 0 (default settle_bits); multiple: the length is
    padded with zeros to a multiple of this (16 for a bench that sends 16-bit words).
    Raises ValueError on a value out of range.
    """
    lead_bits = settle_bits if lead_bits is None else lead_bits
    top_max = presets.LEGS // 2 - 1
    for name, value, low in (("top", top, 1), ("run_bits", run_bits, STEADY_BIT),
                             ("repeats", repeats, 1), ("settle_bits", settle_bits, 1),
                             ("lead_bits", lead_bits, 1), ("multiple", multiple, 1)):
        if not (isinstance(value, (int, np.integer)) and value >= low):
            raise ValueError(f"{name} must be an integer of at least {low}, got {value!r}")
    if top > top_max:
        raise ValueError(f"top setting {top} outside 1..{top_max}")
    bits, blocks = [], []
    last_measured = None   # the previous block's last measured bit (its v_steady bit)
    for setting in range(top + 1):
        start = len(bits)
        bits += [0] * (lead_bits if setting == 0 else settle_bits)
        change_until = len(bits)
        change_from = 0 if last_measured is None else last_measured + 1
        bits += [0] * run_bits
        runs = []
        for _ in range(repeats):
            for level in (1, 0):
                runs.append(Run(len(bits), level))
                bits += [level] * run_bits
        last_measured = runs[-1].first + STEADY_BIT - 1
        blocks.append(Block(setting, start, change_from, change_until,
                            (change_from + change_until) // 2, tuple(runs), len(bits)))
    bits += [0] * (-len(bits) % multiple)
    return DeemphPattern(np.array(bits, dtype=np.uint8), tuple(blocks), run_bits, repeats,
                         settle_bits, lead_bits)


class SettingLevels(NamedTuple):
    """The levels and de-emphasis of one setting (module docstring): db is the mean of the two
    polarities; levels in V, the means over the setting's runs of each polarity."""

    setting: int
    db: float
    db_rising: float
    db_falling: float
    v_first_rising: float
    v_steady_rising: float
    v_first_falling: float
    v_steady_falling: float


@dataclass(frozen=True)
class DeemphResult:
    """levels_from_wave(): each setting's levels, the summary figures and the delay found."""

    levels: tuple               # SettingLevels of settings 0..top
    deemph_min_db: float
    deemph_max_db: float
    deemph_step_max_db: float
    delay_ui: float             # mean delay from launch to the 0 V crossing of a transition

    @property
    def levels_db(self):
        """db of each setting, 0..top."""
        return np.array([lv.db for lv in self.levels])


def levels_from_wave(t, vdiff, pat, t_first, ui, max_delay_ui=MAX_LATENCY_UI):
    """De-emphasis of every setting of pattern `pat` from the differential waveform (t, vdiff).

    t, vdiff: the driver's differential output (s, V); pat: the DeemphPattern that was sent, bit
    i launched at t_first + i ui at the bench's source; max_delay_ui: the largest delay from
    launch to the pad searched for. The definitions are the module docstring's.
    Raises ValueError (naming the cause) on: a record that is not finite, not increasing or ends
    before the last measured bit; a pattern that is not one of pattern()'s; no delay, or more
    than one, that explains the crossings (a missing or extra crossing, an inverted waveform); a
    level of the wrong sign; levels that give no de-emphasis ratio; a summary that cannot be
    judged (txlane.measure.deemph_summary()).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(vdiff, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"need matching 1-D t and vdiff of 2 points or more, got {t.shape}, "
                         f"{v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds a value that is not a finite number (nan or inf)")
    if np.any(np.diff(t) <= 0):
        raise ValueError("record time does not increase strictly")
    if not (ui > 0 and np.isfinite(t_first) and max_delay_ui >= 0):
        raise ValueError(f"bad arguments: ui {ui}, t_first {t_first}, max_delay_ui "
                         f"{max_delay_ui}")
    bits, blocks = _checked_pattern(pat)

    transitions = np.flatnonzero(np.diff(bits.astype(int)) != 0) + 1  # bit i differs from i - 1
    directions = np.where(bits[transitions] == 1, 1, -1)
    cross_t, cross_dir = _crossings(t, v)
    matched, delay_ui = _match_crossings(cross_t, cross_dir, transitions, directions, t, t_first,
                                         ui, max_delay_ui)
    _check_edge_spread(t, v, matched, transitions, t_first, ui)
    crossing_of = dict(zip(transitions.tolist(), matched.tolist()))

    last_sample = max(crossing_of[run.first] for block in blocks for run in block.runs)
    last_sample += (STEADY_BIT - 0.5) * ui
    if last_sample > t[-1]:
        raise ValueError(f"the record ends at {t[-1]:.6g} s, before the last measured bit's "
                         f"centre at {last_sample:.6g} s: the run is truncated")

    levels = []
    for block in blocks:
        by_level = {1: [], 0: []}
        for run in block.runs:
            c = crossing_of[run.first]
            v_first, v_steady = sample(t, v, [c + 0.5 * ui, c + (STEADY_BIT - 0.5) * ui])
            sign = 1.0 if run.level == 1 else -1.0
            if not (sign * v_first > 0 and sign * v_steady > 0):
                raise ValueError(
                    f"setting {block.setting}: the run of {'ones' if run.level else 'zeros'} from "
                    f"bit {run.first} has levels {v_first:.4g} V and {v_steady:.4g} V, not both "
                    f"{'above' if run.level else 'below'} 0 V: is the sign swapped?")
            by_level[run.level].append((v_first, v_steady))
        rising = np.mean(by_level[1], axis=0)
        falling = np.mean(by_level[0], axis=0)
        db_rising = deemph_db(*rising)
        db_falling = deemph_db(*falling)
        levels.append(SettingLevels(block.setting, (db_rising + db_falling) / 2, db_rising,
                                    db_falling, float(rising[0]), float(rising[1]),
                                    float(falling[0]), float(falling[1])))
    low, high, step = deemph_summary([lv.db for lv in levels])
    return DeemphResult(tuple(levels), low, high, step, delay_ui)


def _checked_pattern(pat):
    """The pattern's bits and blocks (runs as Run), after checking that its runs are what the
    definition measures."""
    try:
        bits = np.asarray(pat.bits)
        blocks = [block._replace(runs=tuple(Run(int(f), int(level)) for f, level in block.runs))
                  for block in pat.blocks]
    except (AttributeError, TypeError, ValueError):
        raise ValueError("the pattern must be a DeemphPattern from txlane.deemph.pattern()") \
            from None
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the pattern's bits must be a flat sequence of 0 and 1")
    if [block.setting for block in blocks] != list(range(len(blocks))) or len(blocks) < 2:
        raise ValueError("the pattern's blocks must be settings 0, 1, ..., top, at least two")
    for block in blocks:
        levels = sorted({run.level for run in block.runs})
        if levels != [0, 1]:
            raise ValueError(f"setting {block.setting}: the pattern measures runs of "
                             f"{levels}, not both polarities")
        for run in block.runs:
            f = run.first
            if not (STEADY_BIT <= f and f + STEADY_BIT <= len(bits)
                    and np.all(bits[f:f + STEADY_BIT] == run.level)
                    and np.all(bits[f - STEADY_BIT:f] == 1 - run.level)):
                raise ValueError(f"setting {block.setting}: bit {f} does not start a run of "
                                 f"{STEADY_BIT} bits {run.level} after {STEADY_BIT} bits "
                                 f"{1 - run.level}")
    return bits.astype(int), blocks


def _crossings(t, v):
    """Times at which v changes sign (0 V counted as positive), and +1 rising, -1 falling."""
    positive = v >= 0
    i = np.flatnonzero(positive[1:] != positive[:-1])
    times = t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])
    return times, np.where(positive[i + 1], 1, -1)


def _match_crossings(cross_t, cross_dir, transitions, directions, t, t_first, ui, max_delay_ui):
    """The crossing matched to each transition, and the delay (UI), as the module docstring says."""
    if len(transitions) == 0:
        raise ValueError("the pattern has no transition")
    found = []
    for c0, d0 in zip(cross_t, cross_dir):
        delay = (c0 - t_first) / ui - transitions[0]
        if d0 != directions[0] or not -0.5 <= delay <= max_delay_ui:
            continue
        predicted = t_first + (transitions + delay) * ui
        lo, hi = predicted - 0.5 * ui, predicted + 0.5 * ui
        if lo[0] < t[0] or hi[-1] > t[-1]:
            continue
        first = np.searchsorted(cross_t, lo, side="left")
        stop = np.searchsorted(cross_t, hi, side="left")
        if not np.all(stop - first == 1):
            continue
        if not np.array_equal(cross_dir[first], directions):
            continue
        span = np.searchsorted(cross_t, hi[-1], side="left") - np.searchsorted(cross_t, lo[0])
        if span != len(transitions):
            continue
        found.append(cross_t[first])
    if not found:
        raise ValueError(f"no delay from -0.5 to {max_delay_ui} UI puts one 0 V crossing of the "
                         f"right direction at each of the pattern's {len(transitions)} "
                         "transitions and none elsewhere (a missing, extra or inverted edge, or "
                         "a record that ends too soon)")
    if len(found) > 1:
        raise ValueError(f"{len(found)} delays explain the crossings: the timing is ambiguous")
    matched = found[0]
    delay_ui = float(np.mean((matched - t_first) / ui - transitions))
    return matched, delay_ui


def _mid_crossing(t, v, c, ui):
    """The time near the 0 V crossing c at which v passes the mid-level of its transition, halfway
    between v(c - UI/2) and v(c + UI/2), linearly interpolated; the passing nearest c."""
    lo, hi = c - 0.5 * ui, c + 0.5 * ui
    if lo < t[0] or hi > t[-1]:
        raise ValueError(f"the edge at {c:.6g} s lies within half a UI of the record's ends")
    v_lo, v_hi = sample(t, v, [lo, hi])
    mid = 0.5 * (v_lo + v_hi)
    inner = (t > lo) & (t < hi)
    tt = np.concatenate([[lo], t[inner], [hi]])
    vv = np.concatenate([[v_lo], v[inner], [v_hi]]) - mid
    above = vv >= 0
    i = np.flatnonzero(above[1:] != above[:-1])
    if len(i) == 0:
        raise ValueError(f"the edge at {c:.6g} s does not pass its own mid-level")
    times = tt[i] + (tt[i + 1] - tt[i]) * (-vv[i]) / (vv[i + 1] - vv[i])
    return float(times[np.argmin(np.abs(times - c))])


def _check_edge_spread(t, v, matched, transitions, t_first, ui):
    """Every edge, timed at its mid-level, within DEEMPH_MAX_SPREAD_UI of the common delay."""
    mids = np.array([_mid_crossing(t, v, c, ui) for c in matched])
    delays = (mids - t_first) / ui - transitions
    d_mid = float(np.mean(delays))
    spread = np.abs(delays - d_mid)
    if spread.max() > DEEMPH_MAX_SPREAD_UI:
        worst = int(np.argmax(spread))
        raise ValueError(f"the edge of the transition at bit {transitions[worst]} lies "
                         f"{spread[worst]:.3f} UI from the common delay of {d_mid:.3f} UI at its "
                         f"mid-level: more than {DEEMPH_MAX_SPREAD_UI} UI")
