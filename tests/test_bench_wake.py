"""benches/replica/wake.py: the decks of the replica's wake-up and of one check (built, not run)."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.replica import wake  # noqa: E402


def _files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return header, netlist


def _pwl_points(deck, name):
    line = next(ln for ln in deck.splitlines() if ln.startswith(f"v{name} "))
    nums = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(nums[0::2], nums[1::2]))


def test_check_deck_wakes_decides_and_sleeps_at_the_logic_times(tmp_path):
    header, netlist = _files(tmp_path)
    deck, awake = wake.check_deck(header, netlist, 20, 17, 40, 5, 5)
    assert awake == 40 + 5 * 10
    # every static and clocked source of the replica deck is this deck's own, once each
    for name in ["pu0", "pd5", "cal", "en", "clk"]:
        assert sum(ln.startswith(f"v{name} ") for ln in deck.splitlines()) == 1
    w = wake.WORD_NS * 1e-9
    t0 = wake.T_WAKE_NS * 1e-9
    en = _pwl_points(deck, "en")
    rises = [t for (t, v), (_, v0) in zip(en[1:], en) if v > v0]
    falls = [t for (t, v), (_, v0) in zip(en[1:], en) if v < v0]
    assert len(rises) == 1 and len(falls) == 1
    assert rises[0] == pytest.approx(t0 + wake.EDGE_NS * 1e-9)
    assert falls[0] == pytest.approx(t0 + 90 * w + wake.EDGE_NS * 1e-9)
    clk = _pwl_points(deck, "clk")
    clk_rises = [t for (t, v), (_, v0) in zip(clk[1:], clk) if v > v0]
    assert len(clk_rises) == 10
    # the first decision's cmp_clk edge: WAKE_WAIT + 2 word clocks after the wake
    assert clk_rises[0] == pytest.approx(t0 + 42 * w + wake.EDGE_NS * 1e-9)
    cal = _pwl_points(deck, "cal")
    cal_rises = [t for (t, v), (_, v0) in zip(cal[1:], cal) if v > v0]
    assert cal_rises == [pytest.approx(t0 + (40 + 25) * w + wake.EDGE_NS * 1e-9)]
    assert "meas tran q_check integ i(vvdd)" in deck


def test_check_deck_refuses_an_empty_check(tmp_path):
    header, netlist = _files(tmp_path)
    with pytest.raises(wake.WakeError):
        wake.check_deck(header, netlist, 20, 17, 0, 5, 5)
    with pytest.raises(wake.WakeError):
        wake.check_deck(header, netlist, 20, 17, 40, 0, 0)
