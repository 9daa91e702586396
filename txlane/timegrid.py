"""One time grid for every source of a transient deck, printed at full precision.

ngspice keeps a breakpoint at every corner of a PULSE or PWL source and restarts its time step
at each one. Two corners that coincide by design (one clock phase's fall and the next one's rise,
a data change and the clock edge that it waits for) must therefore be the same number in the
deck: printed with six digits they land 0.3 to 10 fs apart, and ngspice takes a step of about
0.02 fs between them, then grows its step again from there (on the lane deck 62 % of the steps
were under 1 ps for this alone).

So every time that a deck's source holds is a whole number of TICKs, and is printed as that
number of ticks divided by TICKS_PER_SECOND, with 17 significant digits: two times with the same
count of ticks are the same double in the deck, whatever arithmetic led to them. TICK is 1/9 ps,
UI / 3000 at 3 Gb/s: a UI, the 40 ps bench edges, every whole picosecond and every whole
nanosecond are whole numbers of it.

at(t) snaps a time in seconds to the grid and refuses one that is not within SNAP_TOL ticks of a
grid point (a time off the grid is a bench's error, never rounded silently); fmt(t) prints it.
"""
TICKS_PER_SECOND = 9e12          # 1 tick = 1/9 ps
TICK = 1.0 / TICKS_PER_SECOND
SNAP_TOL = 1e-3                  # ticks: the arithmetic error allowed before a time is off the grid
UI_TICKS = 3000                  # 1/3e9 s at 3 Gb/s


class OffGridError(ValueError):
    """A source time that is not a whole number of ticks."""


def ticks(t):
    """The whole number of ticks of a time t (seconds); OffGridError if t is not on the grid."""
    if t != t or t in (float("inf"), float("-inf")):
        raise OffGridError(f"source time {t!r} is not a number")
    count = round(t * TICKS_PER_SECOND)
    if abs(t * TICKS_PER_SECOND - count) > SNAP_TOL:
        raise OffGridError(f"source time {t!r} s is not a whole number of 1/9 ps ticks "
                           f"({t * TICKS_PER_SECOND!r} ticks)")
    return int(count)


def at(t):
    """t (seconds) snapped to the grid: count of ticks / TICKS_PER_SECOND, the same double for
    every t with that count."""
    return ticks(t) / TICKS_PER_SECOND


def fmt(t):
    """t (seconds) on the grid, printed with 17 significant digits for a deck."""
    return f"{at(t):.17g}"


def ui(n, unit_ticks=UI_TICKS):
    """n UI (a whole or fractional count whose ticks are whole) in seconds, on the grid."""
    return at(n * unit_ticks / TICKS_PER_SECOND)
