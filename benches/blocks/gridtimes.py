"""Source times of the block benches on the project's one time grid (txlane/timegrid.py).

Every time that a block bench writes into a PULSE or PWL source is a whole number of 1/9 ps ticks,
printed with 17 digits, so that two edges that coincide by design (one phase's fall and another's
rise, a data change and a clock edge) are the same number in the deck: ngspice keeps a breakpoint
at every corner of a source and restarts its step at each one, and two corners a few fs apart
cost it a restart each.

ps(t) prints a time given in picoseconds, s(t) one given in seconds; both refuse a time off the
grid (txlane.timegrid.OffGridError). nearest_s(t) is for a time that the bench does not set on the
grid by design, a searched offset or a delay given on the command line: it takes it to the
nearest tick on purpose (the bench's time resolution is then 1/9 ps) and prints it.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from txlane import timegrid  # noqa: E402


def s(t):
    """A source time t (seconds) on the grid, printed in full (OffGridError off the grid)."""
    return timegrid.fmt(t)


def ps(t_ps):
    """A source time given in picoseconds, on the grid, printed in seconds in full."""
    return timegrid.fmt(t_ps * 1e-12)


def nearest_s(t):
    """A time (seconds) that the bench does not put on the grid by design, taken to the nearest
    tick and printed in full."""
    if t != t or t in (float("inf"), float("-inf")):
        raise timegrid.OffGridError(f"source time {t!r} is not a number")
    return timegrid.fmt(round(t * timegrid.TICKS_PER_SECOND) / timegrid.TICKS_PER_SECOND)
