"""Every source time that the transient benches write is on the one time grid (txlane/timegrid.py)
and printed in full, so that edges that coincide by design are the same number in the deck: the
lane bench's deck, the mux_windows bench's, the data-path block bench's and the clock benches'.
Also the block benches' kit path, which comes from $PDK_ROOT."""
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
for sub in ("benches/lane", "benches/mux_windows", "benches/blocks/clk_mux", "benches/blocks/datapath"):
    sys.path.insert(0, str(ROOT / sub))

import lane  # noqa: E402
import mux_windows as mw  # noqa: E402
from benches.blocks import gridtimes, kitpaths  # noqa: E402
from txlane import prbs, spice, timegrid  # noqa: E402

SOURCE = re.compile(r"(?i)\b(pulse|pwl)\(([^)]*)\)")


def source_times(text):
    """{source name: [times as printed]} of every PULSE (delay, rise, fall, width, period) and PWL
    (every time) in a deck."""
    out = {}
    for line in text.splitlines():
        match = SOURCE.search(line)
        if not match or line.lstrip().startswith("*"):
            continue
        values = match.group(2).split()
        out[line.split()[0]] = values[2:7] if match.group(1).lower() == "pulse" else values[0::2]
    return out


def assert_on_grid(text):
    times = source_times(text)
    assert times, "no PULSE or PWL source in the deck"
    for name, printed in times.items():
        for t in printed:
            timegrid.ticks(float(t))       # OffGridError off the grid
            assert float(t) == timegrid.at(float(t)), f"{name}: {t} is not printed in full"
    return times


def test_lane_deck_sources_are_on_the_grid_and_coincide_exactly():
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=Path("h.spice"),
                             netlist=Path("n.spice"), folder=Path("."))
    words = prbs.words16(prbs.prbs7(16 * 8))[:6]
    text, _, tstop = lane.lane_deck(corner, {"pu": 20, "pd": 18}, 11, words, 80)
    times = assert_on_grid(text)
    # the data changes fall on phase 0's falling source edges (T0 + n word periods), exactly
    phase0 = [float(t) for t in times["vph0"]]
    for n, t in enumerate(float(x) for x in times["vd0"][1::2]):
        assert t == timegrid.at(phase0[0] + (n + 1) * lane.T_WORD)
    # no comparator clock: the replica sleeps in the lane deck (cmp_clk low between the checks)
    assert "vcmp" not in times
    assert re.search(rf"^\.tran 10p {re.escape(timegrid.fmt(tstop))} 0 ", text, re.M)


def test_lane_deck_takes_its_step_and_tolerance():
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=Path("h.spice"),
                             netlist=Path("n.spice"), folder=Path("."))
    words = prbs.words16(prbs.prbs7(16 * 8))[:6]
    text, _, _ = lane.lane_deck(corner, {"pu": 20, "pd": 18}, 11, words, 80, tmax=2.5e-12, reltol=1e-4)
    assert re.search(r"^\.options klu reltol=0\.0001$", text, re.M)
    assert re.search(r"^\.tran 10p \S+ 0 2\.5e-12$", text, re.M)
    text, _, _ = lane.lane_deck(corner, {"pu": 20, "pd": 18}, 11, words, 80)
    expected = ".options klu" + ("" if lane.RELTOL is None else f" reltol={lane.RELTOL:g}")
    assert expected in text.splitlines()


@pytest.mark.parametrize("env, key, value", [
    ({"LANE_SEGMENTS": "1"}, "segments", 1),
    ({"LANE_TMAX_PS": "2.5"}, "tmax", 2.5e-12),
    ({"LANE_RELTOL": "1e-4"}, "reltol", 1e-4),
    ({}, "segments", lane.SEGMENTS),
])
def test_lane_settings_from_the_environment(env, key, value):
    assert lane.settings_from_env(env)[key] == value


@pytest.mark.parametrize("env", [{"LANE_SEGMENTS": "0"}, {"LANE_SEGMENTS": "two"},
                                 {"LANE_TMAX_PS": "0"}, {"LANE_TMAX_PS": "nan"},
                                 {"LANE_RELTOL": "-1e-3"}, {"LANE_RELTOL": ""}])
def test_lane_settings_refuse_bad_values(env):
    with pytest.raises(spice.BenchError):
        lane.settings_from_env(env)


def test_mux_windows_deck_sources_are_on_the_grid(tmp_path):
    corner = spice.Corner(tmp_path / "h", tmp_path / "n", tmp_path, "tt", 1.8, 27.0)
    text, t_stop = mw.deck_text(corner, tmp_path / "p", mw.bit_stream(8), 8)
    times = assert_on_grid(text)
    # a0 changes on c180's rising edge plus the launch delay: its source's middle is on the grid
    assert len(times["vd0"]) > 1


def test_datapath_deck_sources_are_on_the_grid(tmp_path, monkeypatch):
    import datapath_bench as dp
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt tx_sst_half a b\n.ends\n")
    kit = tmp_path / kitpaths.STDCELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text, _, _, _ = dp.make_deck("tt", tmp_path / "h", [cells], 20, 18, 8, 6, "d.dat")
    assert_on_grid(text)
    assert f".include {kit}" in text.splitlines()


def test_clock_bench_decks_are_on_the_grid(tmp_path, monkeypatch):
    import clk_mux_bench
    import clock_pin_loads
    kit = tmp_path / kitpaths.STDCELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert_on_grid(clk_mux_bench.make_deck("tt", "h.spice", clk_mux_bench.prbs7(40), "x.dat"))
    assert_on_grid(clock_pin_loads.make_deck("h.spice", False)[0])


def test_grid_times_refuse_off_grid_and_take_a_searched_time_to_its_tick():
    with pytest.raises(timegrid.OffGridError):
        gridtimes.ps(0.05)
    assert gridtimes.ps(1000.0 / 3) == timegrid.fmt(timegrid.ui(1))
    assert float(gridtimes.nearest_s(123.4567e-12)) == 1111 / 9e12
    with pytest.raises(timegrid.OffGridError):
        gridtimes.nearest_s(float("nan"))


def test_kit_path_comes_from_pdk_root(tmp_path):
    with pytest.raises(kitpaths.KitPathError, match="PDK_ROOT is not set"):
        kitpaths.stdcells({})
    with pytest.raises(kitpaths.KitPathError, match="does not exist"):
        kitpaths.stdcells({"PDK_ROOT": str(tmp_path / "nokit")})
