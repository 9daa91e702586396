"""Tests of the replica bench's transistor comparator (benches/replica/comparator.py): how a
decision's waveform is judged (resolved or not, the answer, the clock edge), the inputs it sets,
its deck and its decision record. No ngspice is run here: the waveforms are made up with known
answers."""

import json
from pathlib import Path

import numpy as np
import pytest

from benches.replica import comparator as cmp

VDD = 1.8
T_CLK = 22.33e-9          # source edge of cmp_clk
T_READ = T_CLK + 10.667e-9


def fake_comparator(tmp_path):
    """A TransistorComparator without its ngspice session, to judge made-up waveforms."""
    obj = cmp.TransistorComparator.__new__(cmp.TransistorComparator)
    obj.vdd = VDD
    obj.high_ns = 10.667
    obj.workdir = Path(tmp_path)
    return obj


def waveform(t_edge=T_CLK + 60e-12, t_split=T_CLK + 460e-12, split_to=VDD, cmp_out_end=VDD,
             outm_falls=True, inp_minus_inn=5e-3):
    """A decision's waveform: cmp_clk rising at t_edge (through vdd/2 at t_edge), the StrongARM
    outputs splitting linearly from 0 to split_to between t_edge and t_split, cmp_out moving to
    cmp_out_end at t_split."""
    t = np.linspace(0.0, T_READ + 0.1e-9, 40001)
    clk = np.clip((t - (t_edge - 25e-12)) / 50e-12, 0.0, 1.0) * VDD
    frac = np.clip((t - t_edge) / (t_split - t_edge), 0.0, 1.0)
    falling = VDD - split_to * frac
    outm, outp = (falling, np.full_like(t, VDD)) if outm_falls else (np.full_like(t, VDD), falling)
    cmp_out = np.where(t < t_split, VDD - cmp_out_end, cmp_out_end)
    inn = np.full_like(t, 0.9)
    return {"time": t, "v(cmp_clk)": clk, "v(cmp_out)": cmp_out, "v(xrep.outm)": outm,
            "v(xrep.outp)": outp, "v(xrep.inp)": inn + inp_minus_inn, "v(xrep.inn)": inn,
            "v(rext)": np.full_like(t, 0.897), "v(xrep.pdn)": np.full_like(t, 0.91),
            "v(xrep.ref)": np.full_like(t, 0.9), "v(vdd)": np.full_like(t, VDD)}


# ------------------------------------------------------------------ first_crossing

def test_first_crossing_interpolates_a_known_ramp():
    t = np.linspace(0.0, 1.0, 11)
    assert cmp.first_crossing(t, t, 0.25, 0.0) == pytest.approx(0.25, abs=1e-12)


def test_first_crossing_ignores_falling_and_earlier_crossings():
    t = np.linspace(0.0, 4.0, 401)
    y = np.where(t < 1, t, np.where(t < 2, 2 - t, t - 2))   # up to 1, down to 0, up again
    assert cmp.first_crossing(t, y, 0.5, 0.0) == pytest.approx(0.5, abs=1e-9)
    assert cmp.first_crossing(t, y, 0.5, 1.0) == pytest.approx(2.5, abs=1e-9)   # not the fall at 1.5


def test_first_crossing_none_when_never_reached():
    t = np.linspace(0.0, 1.0, 11)
    assert cmp.first_crossing(t, 0.3 * t, 0.5, 0.0) is None


# ------------------------------------------------------------------ judging a decision

def test_resolved_high_decision(tmp_path):
    rec = fake_comparator(tmp_path)._judge(waveform(), T_CLK, T_READ)
    assert rec["resolved"] and rec["cmp_out"] == 1
    # outputs 0.8 vdd apart at 0.8 of the 400 ps split: 320 ps after the clock edge
    assert rec["t_resolve_ps"] == pytest.approx(320.0, abs=1.0)
    assert rec["input_diff_mv"] == pytest.approx(5.0, abs=1e-9)


def test_resolved_low_decision_other_output(tmp_path):
    w = waveform(cmp_out_end=0.0, outm_falls=False, inp_minus_inn=-3e-3)
    rec = fake_comparator(tmp_path)._judge(w, T_CLK, T_READ)
    assert rec["resolved"] and rec["cmp_out"] == 0
    assert rec["input_diff_mv"] == pytest.approx(-3.0, abs=1e-9)


def test_outputs_apart_by_less_than_the_fraction_do_not_count(tmp_path):
    w = waveform(split_to=0.7 * VDD)          # 0.7 vdd apart: below RESOLVED_FRACTION = 0.8
    rec = fake_comparator(tmp_path)._judge(w, T_CLK, T_READ)
    assert not rec["resolved"] and rec["cmp_out"] is None
    assert "not 0.8 vdd apart" in rec["why"]


def test_resolving_after_the_read_time_does_not_count(tmp_path):
    t_edge = T_CLK + 60e-12
    # 0.8 vdd apart 50 ps after the read (cmp_out, still at its old level 0, would read as 0)
    w = waveform(t_edge=t_edge, t_split=t_edge + (T_READ + 50e-12 - t_edge) / 0.8)
    rec = fake_comparator(tmp_path)._judge(w, T_CLK, T_READ)
    assert not rec["resolved"] and rec["cmp_out"] is None


def test_cmp_out_between_logic_levels_does_not_count(tmp_path):
    w = waveform(cmp_out_end=0.5 * VDD)
    rec = fake_comparator(tmp_path)._judge(w, T_CLK, T_READ)
    assert not rec["resolved"] and "not a logic level" in rec["why"]


def test_a_clock_that_never_rises_does_not_count(tmp_path):
    w = waveform()
    w["v(cmp_clk)"] = np.zeros_like(w["time"])
    rec = fake_comparator(tmp_path)._judge(w, T_CLK, T_READ)
    assert not rec["resolved"] and "cmp_clk" in rec["why"]


# ------------------------------------------------------------------ inputs, deck, record

def test_input_levels_of_a_known_code():
    levels = cmp.input_levels(10, 8, 1, 1)
    assert [levels[f"vpu{k}"] for k in range(5)] == [0, 1, 0, 1, 0]     # 10 = 0b01010
    assert [levels[f"vpd{k}"] for k in range(5)] == [0, 0, 0, 1, 0]     # 8 = 0b01000
    assert (levels["vcal"], levels["ven"], levels["vdat"]) == (1, 1, 1)


@pytest.mark.parametrize("args", [(32, 0, 0, 1), (-1, 0, 0, 1), (0, 0, 2, 1), (0, 0, 0, True + 1),
                                  (1.5, 0, 0, 1)])
def test_input_levels_refuse_bad_inputs(args):
    with pytest.raises(cmp.ComparatorError):
        cmp.input_levels(*args)


def test_pulse_alter_steps_from_old_to_new_level():
    line = cmp.pulse_alter("vpu0", 0.0, 1.8, 1e-9)
    assert line.startswith("alter @vpu0[pulse] = [ 0 1.8 1.000000e-09 ")
    assert line.split("[ ")[1].split()[:3] == ["0", "1.8", "1.000000e-09"]


def test_deck_with_and_without_the_driver(tmp_path):
    search = cmp.deck_text("HDR", "NET", driver=False)
    full = cmp.deck_text("HDR", "NET", driver=True)
    assert ".include HDR" in search and ".include NET" in search
    assert "tx_sst_half" not in search.split(".control")[0].replace("* ", "")
    assert "xdrv " in full and "xdrv " not in search
    # the driver section comes after every line of the search deck's circuit
    circuit = [ln for ln in search.split(".control")[0].splitlines() if ln and not ln.startswith("*")]
    full_lines = full.splitlines()
    assert full_lines.index(circuit[-1]) < full_lines.index(next(ln for ln in full_lines
                                                                 if ln.startswith("xdrv ")))


def test_read_decisions_refuses_a_garbled_record(tmp_path):
    (tmp_path / cmp.DECISIONS_FILE).write_text(json.dumps({"n": 1}) + "\n{not json\n")
    with pytest.raises(cmp.ComparatorError):
        cmp.read_decisions(tmp_path)


def test_read_decisions_refuses_a_missing_record(tmp_path):
    with pytest.raises(cmp.ComparatorError):
        cmp.read_decisions(tmp_path)
