"""txlane/timegrid.py: source times on one grid, printed so that equal times are equal numbers."""
import pytest

from txlane import timegrid

UI = 1 / 3e9


def test_times_that_coincide_by_design_print_the_same():
    # One phase's fall (T0 + k UI + T_CK/2) and another's rise (T0 + (k + 2) UI), by two routes.
    t0 = 1e-9
    a = t0 + 1 * UI + 4 * UI / 2
    b = t0 + 3 * UI
    # The floats may differ in their last bits; the numbers of the deck may not.
    assert timegrid.fmt(a) == timegrid.fmt(b)
    assert float(timegrid.fmt(a)) == timegrid.at(b)


def test_grid_holds_ui_edges_and_whole_picoseconds():
    assert timegrid.ticks(UI) == 3000
    assert timegrid.ticks(40e-12) == 360
    assert timegrid.ticks(21.293e-9) == 191637
    assert timegrid.ui(2.5) == pytest.approx(2.5 * UI, rel=1e-15)


def test_off_grid_time_is_refused():
    with pytest.raises(timegrid.OffGridError):
        timegrid.fmt(1e-9 + 0.05e-12)     # 0.45 tick off the grid
    with pytest.raises(timegrid.OffGridError):
        timegrid.fmt(float("nan"))
