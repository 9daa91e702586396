"""Tests of the driver benches' deck writer (benches/deemph/driver_deck.py) and of their codes
(benches/deemph/codes.py): the sources' levels and edges, the wiring of the two halves as the
lane wires them, and the post legs of a setting."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "deemph"))

import codes  # noqa: E402
import driver_deck as dd  # noqa: E402

UI = 1 / 3e9


def pwl_points(text):
    numbers = [float(x) for x in text[text.index("(") + 1:text.index(")")].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def line_of(lines, name):
    found = [ln for ln in lines if ln.split()[0] == name]
    assert len(found) == 1, name
    return found[0]


def test_bits_of_a_known_code():
    """Six bits, bit 0 (the half unit) first."""
    assert dd.bits_of(20) == [0, 0, 1, 0, 1, 0]
    assert dd.bits_of(63) == [1, 1, 1, 1, 1, 1]
    assert dd.bits_of(0) == [0] * 6


@pytest.mark.parametrize("code", [-1, 64, 2.0, "3", True])
def test_bits_of_refuses_a_bad_code(code):
    with pytest.raises(ValueError):
        dd.bits_of(code)


def test_pwl_holds_each_level_and_ramps_in_one_edge():
    pts = pwl_points(dd.pwl([(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.8))
    assert pts == [(0.0, 0.0), (1e-9, 0.0), (pytest.approx(1e-9 + dd.EDGE), 1.8),
                   (3e-9, 1.8), (pytest.approx(3e-9 + dd.EDGE), 0.0)]


def test_pwl_refuses_overlapping_edges_and_bad_levels():
    with pytest.raises(ValueError):
        dd.pwl([(0.0, 0), (1e-9, 1), (1e-9 + dd.EDGE / 2, 0)], 1.8)
    with pytest.raises(ValueError):
        dd.pwl([(0.0, 0), (1e-9, 2)], 1.8)


def test_stream_is_inverted_for_its_kit_inverter():
    # bits 0 1 1 0: the source holds 1 0 0 1, changing at t_first + k UI
    pts = dd.stream_points([0, 1, 1, 0], 1e-9, UI)
    assert pts[0] == (0.0, 1)
    assert pts[1:] == [(1e-9, 1), (1e-9 + UI, 0), (1e-9 + 2 * UI, 0), (1e-9 + 3 * UI, 1)]


def test_halves_are_wired_as_in_the_lane():
    lines = dd.driver_lines(1.8, 21, 40, [0, 1], [0, 0], 1e-9, UI, post=3)
    hp, hn = line_of(lines, "xhp").split(), line_of(lines, "xhn").split()
    assert hp[1:3] == ["mainy", "postyb"] and hp[-5:] == ["s_hi", "txp", "vddd", "0", "tx_sst_half"]
    assert hn[1:3] == ["mainyb", "posty"] and hn[-5:] == ["s_hi", "txn", "vddd", "0", "tx_sst_half"]
    # codes: pu 21 = 010101, pd 40 = 101000 (bit 0 first): pu0..pu5, then pd0..pd5
    assert hp[3:9] == ["s_hi", "s_lo", "s_hi", "s_lo", "s_hi", "s_lo"]
    assert hp[9:15] == ["s_lo", "s_lo", "s_lo", "s_hi", "s_lo", "s_hi"]
    assert hn[3:15] == hp[3:15]
    # post 3: legs 0..2 on the post tap, the rest on the main tap, the same in both halves
    assert hp[15:47] == ["s_hi"] * 3 + ["s_lo"] * 29 and hn[15:47] == hp[15:47]
    assert len(hp) == 1 + 2 + 12 + 32 + 4 + 1
    assert line_of(lines, "xpdm").split()[1:4] == ["am", "mainy", "mainyb"]
    assert line_of(lines, "xpdp").split()[1:4] == ["ap", "posty", "postyb"]


def test_static_streams_are_dc_sources_inverted():
    lines = dd.driver_lines(1.8, 0, 0, [1], [0], 0.0, UI, post=0)
    assert line_of(lines, "vmain").split()[3:] == ["dc", "0"]          # inverter -> am high
    assert line_of(lines, "vpost").split()[3:] == ["dc", "{vdd}"]      # inverter -> ap low


def test_a_stepping_post_leg_gets_its_own_source():
    lines = dd.driver_lines(1.8, 0, 0, [0, 1], [0, 0], 1e-9, UI, post=0,
                            post_steps={4: [(0.0, 0), (5e-9, 1)]})
    hp = line_of(lines, "xhp").split()
    assert hp[15 + 4] == "post4" and hp[15 + 3] == "s_lo"
    # the source holds the complement: vdd until 5 ns, then 0 (the leg joins the post tap)
    assert pwl_points(line_of(lines, "vpl4"))[:3] == [(0.0, 1.8), (5e-9, 1.8),
                                                     (pytest.approx(5e-9 + dd.EDGE), 0.0)]
    assert re.search(r"^xipl4 npl4 0 0 vddb vddb post4 sky130_fd_sc_hd__inv_2$",
                     line_of(lines, "xipl4"))


def test_en_net_replaces_the_static_en():
    lines = dd.driver_lines(1.8, 0, 0, [0, 1], [0, 0], 1e-9, UI, post=0, en_net="en_drv")
    assert line_of(lines, "xhp").split()[-5] == "en_drv"
    assert line_of(lines, "xhn").split()[-5] == "en_drv"


def test_pads_carry_200_fF_each():
    assert dd.pad_lines() == ["cpadp txp 0 2e-13", "cpadn txn 0 2e-13"]


@pytest.mark.parametrize("got", [{"pu": 10}, {"pu": 64, "pd": 8}, {"pu": -1, "pd": 64},
                                 {"pu": 10.0, "pd": 8}, {"pu": True, "pd": 8}, None])
def test_codes_refuse_a_bad_answer(got):
    with pytest.raises(ValueError):
        codes.checked(got, "tt")


def test_codes_take_a_good_answer():
    assert codes.checked({"pu": 10, "pd": 8, "words": []}, "tt") == (10, 8)
    assert codes.checked({"pu": 63, "pd": 0}, "ss") == (63, 0)


def test_pwl_times_are_on_the_grid_at_full_precision():
    # coinciding corners print as one number: a stream's bit boundary k UI and another stream's
    # step at the same time
    from txlane import timegrid
    ui = 1 / 3e9
    text = dd.pwl([(0.0, 0), (1e-9 + 7 * ui, 1), (1e-9 + 9 * ui, 0)], 1.8)
    times = [t for t, _ in pwl_points(text)]
    assert all(timegrid.ticks(t) == timegrid.at(t) * timegrid.TICKS_PER_SECOND for t in times)
    assert f"{timegrid.at(1e-9 + 7 * ui):.17g}" in text
    assert "e-09 " in text and ".6e" not in text
    with pytest.raises(timegrid.OffGridError):
        dd.pwl([(0.0, 0), (1e-9 + 1e-14, 1)], 1.8)
