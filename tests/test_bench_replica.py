"""Tests of the replica bench's transistor comparator (benches/replica/comparator.py): how a
decision's waveform is judged (resolved or not, the answer, the clock edge), the inputs it sets,
its deck and its decision record. No ngspice is run here: the waveforms are made up with known
answers."""

import json
from pathlib import Path

import numpy as np
import pytest

from benches.replica import comparator as cmp
from txlane import codes, timegrid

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
    levels = cmp.input_levels(21, 40, 1, 1)
    assert [levels[f"vpu{k}"] for k in range(codes.CODE_BITS)] == [1, 0, 1, 0, 1, 0]   # 21 = 0b010101
    assert [levels[f"vpd{k}"] for k in range(codes.CODE_BITS)] == [0, 0, 0, 1, 0, 1]   # 40 = 0b101000
    assert (levels["vcal"], levels["ven"]) == (1, 1) and "vdat" not in levels
    assert cmp.input_levels(21, 40, 1, 1, data=0)["vdat"] == 0
    assert sorted(k for k in levels if k.startswith("vpu")) == sorted(
        "v" + n for n in codes.ports("pu"))


def test_deck_has_a_source_and_a_replica_port_for_every_code_bit():
    deck = cmp.deck_text("HDR", "NET", driver=True)
    for name in codes.ports("pu") + codes.ports("pd"):
        assert f"\nv{name} s_{name} 0 pulse(" in deck
    xrep = next(ln for ln in deck.splitlines() if ln.startswith("xrep "))
    assert xrep.split()[1:1 + 2 * codes.CODE_BITS] == codes.ports("pu") + codes.ports("pd")


@pytest.mark.parametrize("args", [(codes.NCODES, 0, 0, 1), (-1, 0, 0, 1), (0, 0, 2, 1),
                                  (0, 0, 0, True + 1), (1.5, 0, 0, 1), (0, codes.NCODES, 0, 1)])
def test_input_levels_refuse_bad_inputs(args):
    with pytest.raises(cmp.ComparatorError):
        cmp.input_levels(*args)


def test_pulse_alter_steps_from_old_to_new_level():
    line = cmp.pulse_alter("vpu0", 0.0, 1.8, 1e-9)
    assert line.startswith("alter @vpu0[pulse] = [ 0 1.8 1.0000000000000001e-09 ")
    fields = line.split("[ ")[1].split()
    assert [float(x) for x in fields[:5]] == [0.0, 1.8, 1e-9, cmp.EDGE_S, cmp.EDGE_S]


def test_pulse_alter_prints_grid_times_at_full_precision():
    # the logic's times are whole picoseconds: 21.332 ns after a 0.25 ns lead
    t = timegrid.at(0.25e-9) + timegrid.at(21.332e-9)
    field = cmp.pulse_alter("vclk", 0.0, 1.8, t).split("[ ")[1].split()[2]
    assert float(field) == timegrid.at(t) and len(field.replace(".", "").split("e")[0]) >= 16


def test_pulse_alter_refuses_an_off_grid_time():
    with pytest.raises(timegrid.OffGridError):
        cmp.pulse_alter("vclk", 0.0, 1.8, 1e-9 + 0.05e-12)


def test_deck_with_and_without_the_driver(tmp_path):
    search = cmp.deck_text("HDR", "NET", driver=False)
    full = cmp.deck_text("HDR", "NET", driver=True)
    assert ".include HDR" in search and ".include NET" in search
    assert "tx_sst_half" not in search.split(".control")[0].replace("* ", "")
    assert "xdrv " in full and "xdrv " not in search
    # the search's transients on KLU without the direct Newton iteration of their operating
    # points, the driver's operating points (DC) on the sparse solver with it
    assert ".options klu noopiter gminfactor=100" in search.splitlines()
    assert ".options klu" not in full and "noopiter" not in full
    # the search's transients start with the comparator's SR latch held at a logic level
    assert cmp.LATCH_IC in search.splitlines() and ".ic" not in full
    # the driver section comes after every line of the search deck's circuit
    circuit = [ln for ln in search.split(".control")[0].splitlines()
               if ln and not ln.startswith("*") and not ln.startswith((".options", ".ic"))]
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


# ------------------------------------------------------------------ the continuous replay

from benches.replica import continuous as cont  # noqa: E402

WORD = 10.666


def logic_run():
    """A made-up bring-up: en and rep_en rise at 100 ns, two pull-up decisions, then one pull-down;
    rep_en (the replica's enable, which the replay follows) falls after the last decision."""
    trace = [{"t_ns": 50.0, "rpu": 32, "rpd": 32, "cal_pd": 0, "en": 0, "rep_en": 0},
             {"t_ns": 100.0, "rpu": 32, "rpd": 32, "cal_pd": 0, "en": 1, "rep_en": 1},
             {"t_ns": 700.0, "rpu": 32, "rpd": 32, "cal_pd": 0, "en": 1, "rep_en": 1},   # no change
             {"t_ns": 800.0 + 3 * WORD, "rpu": 31, "rpd": 32, "cal_pd": 0, "en": 1, "rep_en": 1},
             {"t_ns": 800.0 + 8 * WORD, "rpu": 31, "rpd": 32, "cal_pd": 1, "en": 1, "rep_en": 1},
             {"t_ns": 800.0 + 13 * WORD, "rpu": 31, "rpd": 32, "cal_pd": 1, "en": 1, "rep_en": 0}]
    decisions = [{"t_ns": 800.0, "pu": 32, "pd": 32, "cal_pd": 0, "en": 1, "rep_en": 1},
                 {"t_ns": 800.0 + 5 * WORD, "pu": 31, "pd": 32, "cal_pd": 0, "en": 1, "rep_en": 1},
                 {"t_ns": 800.0 + 10 * WORD, "pu": 31, "pd": 32, "cal_pd": 1, "en": 1}]
    return trace, decisions


def test_schedule_starts_from_en_low_and_falls_three_word_clocks_after_each_rise():
    trace, decisions = logic_run()
    t0, states, edges = cont.schedule(trace, decisions, WORD)
    assert t0 == pytest.approx(100.0 - cont.LEAD_NS)
    assert states[0][1] == {"pu": 32, "pd": 32, "cal_pd": 0, "en": 0}
    assert [s["en"] for _, s in states[1:]] == [1, 1, 1, 0]
    assert len(states) == 5                         # the unchanged record is dropped
    assert edges[1] == pytest.approx((800.0 + 5 * WORD, 800.0 + 8 * WORD))


def test_schedule_refuses_a_decision_whose_inputs_the_trace_does_not_hold():
    trace, decisions = logic_run()
    decisions[1]["pu"] = 30
    with pytest.raises(cont.ReplayError, match="decision 2"):
        cont.schedule(trace, decisions, WORD)


def test_schedule_refuses_an_input_change_while_cmp_clk_is_high():
    trace, decisions = logic_run()
    trace[3]["t_ns"] = 800.0 + 1.5 * WORD
    with pytest.raises(cont.ReplayError, match="while cmp_clk was high"):
        cont.schedule(trace, decisions, WORD)


def test_schedule_refuses_a_trace_without_en_low_first():
    trace, decisions = logic_run()
    with pytest.raises(cont.ReplayError):
        cont.schedule(trace[1:], decisions, WORD)


def test_schedule_follows_rep_en_not_the_lanes_en():
    # The replica sleeps when rep_en is 0 even while the lane's en (the driver's) stays 1; a
    # rep_en that falls before the last decision is refused.
    trace, decisions = logic_run()
    trace[3]["rep_en"] = 0
    with pytest.raises(cont.ReplayError, match="does not rise once and stay high"):
        cont.schedule(trace, decisions, WORD)


def test_pwl_vectors_step_each_source_where_the_logic_changed_it():
    trace, decisions = logic_run()
    t0, states, edges = cont.schedule(trace, decisions, WORD)
    vec = cont.pwl_vectors(t0, states, edges, VDD)
    en = vec["ven"]
    assert en[:2] == [0.0, 0.0] and en[-3] == VDD and en[-1] == 0.0   # rep_en falls at the end
    assert en[2] == pytest.approx(cont.LEAD_NS * 1e-9)
    # pu 32 -> 31: bit 5 falls and bits 0..4 rise at the same time
    t_change = (800.0 + 3 * WORD - t0) * 1e-9
    assert vec["vpu5"][-4:] == pytest.approx([t_change, VDD, t_change + cont.EDGE_S, 0.0])
    assert vec["vpu0"][-2:] == pytest.approx([t_change + cont.EDGE_S, VDD])
    clk = vec["vclk"]
    assert len(clk) == 2 + 8 * len(decisions)
    times = clk[0::2]
    assert times == sorted(times)


def continuous_wave(t0, edges, diffs, outs):
    """A made-up continuous transient: cmp_clk as scheduled, inp - inn = diffs[n] around edge n,
    the StrongARM resolving 300 ps after each edge towards outs[n]."""
    t_end = (edges[-1][1] - t0) * 1e-9 + 2e-9
    t = np.linspace(0.0, t_end, 400001)
    clk = np.zeros_like(t)
    inp = np.full_like(t, 0.9)
    outm = np.full_like(t, VDD)
    outp = np.full_like(t, VDD)
    cmp_out = np.zeros_like(t)
    for (rise, fall), dv, bit in zip(edges, diffs, outs):
        a, b = (rise - t0) * 1e-9, (fall - t0) * 1e-9
        clk = np.where((t >= a) & (t < b), VDD, clk)
        inp = np.where((t > a - 5e-9) & (t < a + 1e-9), 0.9 + dv * 1e-3, inp)
        res = (t >= a + 300e-12) & (t < b)
        (outm if bit else outp)[res] = 0.0
        cmp_out = np.where(t >= a + 400e-12, VDD * bit, cmp_out)
    flat = np.full_like(t, 0.9)
    return {"time": t, "v(cmp_clk)": clk, "v(cmp_out)": cmp_out, "v(xrep.outm)": outm,
            "v(xrep.outp)": outp, "v(xrep.inp)": inp, "v(xrep.inn)": flat}


def test_judge_takes_the_largest_shift_whatever_its_sign_and_finds_a_disagreement():
    trace, decisions = logic_run()
    t0, _, edges = cont.schedule(trace, decisions, WORD)
    w = continuous_wave(t0, edges, [5.0, -2.0, 3.0], [1, 0, 1])
    op = lambda dv: {"v(xrep.inp)": 0.9 + dv * 1e-3, "v(xrep.inn)": 0.9, "i(vvdd)": -2e-3}
    ops = [op(0.0), op(5.2), op(-1.2), op(3.1)]
    r = cont.judge(w, ops, t0, edges, decisions, WORD, VDD, [1, 1, 1])
    shifts = [d["shift_mv"] for d in r["decisions"]]
    assert shifts == pytest.approx([-0.2, -0.8, -0.1], abs=1e-6)
    assert r["ref_shift_mv"] == pytest.approx(0.8, abs=1e-6) and r["worst"] == 2
    assert r["first_disagreement"] == 2
    assert [d["cmp_out"] for d in r["decisions"]] == [1, 0, 1]


def test_judge_refuses_an_unresolved_decision():
    trace, decisions = logic_run()
    t0, _, edges = cont.schedule(trace, decisions, WORD)
    w = continuous_wave(t0, edges, [5.0, -2.0, 3.0], [1, 0, 1])
    w["v(xrep.outm)"] = np.full_like(w["time"], VDD)
    w["v(xrep.outp)"] = np.full_like(w["time"], VDD)
    ops = [{"v(xrep.inp)": 0.9, "v(xrep.inn)": 0.9, "i(vvdd)": 0.0}] * 4
    with pytest.raises(cont.ReplayError, match="did not resolve"):
        cont.judge(w, ops, t0, edges, decisions, WORD, VDD, [1, 0, 1])


def test_continuous_deck_replays_every_static_source_and_the_clock():
    deck = cont.deck_text("HDR", "NET")
    assert "pulse(" not in deck.split(".control")[0].lower()
    for name in codes.ports("pu") + codes.ports("pd") + ["cal", "en", "clk"]:
        assert f"\nv{name} s_{name} 0 pwl(0 0 1 0)" in deck
    # the driver's own sources are in the driver section alone
    assert "vdat " not in deck and "xbdat " not in deck and "xbpost " not in deck


def test_same_draw_refuses_a_continuous_session_with_another_mismatch_draw():
    from benches.replica import replica
    from txlane import spice
    levels = {"rext": 0.9, "xrep.pdn": 0.91, "xrep.ref": 0.9}
    decisions = [{"levels_t0": dict(levels)} for _ in range(3)]
    op = {"v(rext)": 0.9, "v(xrep.pdn)": 0.91, "v(xrep.ref)": 0.9}
    cont = {"ops": [dict(op) for _ in range(4)]}
    replica.same_draw(decisions, cont)                   # the same draw: no error
    cont["ops"][2]["v(xrep.ref)"] += 1e-3                # decision 2's point, another draw
    with pytest.raises(spice.BenchError, match="decision 2"):
        replica.same_draw(decisions, cont)


# ------------------------------------------------------------------ the read window, the grid

def test_cmp_out_that_does_not_hold_its_level_before_the_read_does_not_count(tmp_path):
    w = waveform()
    # a dip below the logic-high level 0.3 ns before the read: not settled
    dip = (w["time"] > T_READ - 0.3e-9) & (w["time"] < T_READ - 0.2e-9)
    w["v(cmp_out)"] = np.where(dip, 0.5 * VDD, w["v(cmp_out)"])
    rec = fake_comparator(tmp_path)._judge(w, T_CLK, T_READ)
    assert not rec["resolved"] and "did not hold" in rec["why"]


def deciding_comparator(tmp_path, answers):
    """A comparator whose transients are made up: answers[k] is the record of its k-th."""
    obj = fake_comparator(tmp_path)
    obj.forced, obj.previous, obj.n, obj.work = [], None, 0, {}
    obj.log = Path(tmp_path) / cmp.DECISIONS_FILE
    calls = []

    class Counts:
        """ngspice's cumulative counts, 100 iterations and 10 points a transient."""
        def work(self):
            return {"iterations": 100.0 * len(calls), "points": 10.0 * len(calls),
                    "analysis_s": 0.5 * len(calls), "parse_s": 1.0}
    obj.session = Counts()

    def transient(lines, t_clk, t_read, tmax):
        calls.append((t_clk, t_read))
        return dict(answers[len(calls) - 1])
    obj._transient = transient
    return obj, calls


def test_a_decision_unresolved_in_the_window_is_simulated_again_to_the_logic_read(tmp_path):
    slow = {"resolved": False, "cmp_out": None, "why": "not apart"}
    late = {"resolved": True, "cmp_out": 1, "why": "", "t_resolve_ps": 4000.0}
    obj, calls = deciding_comparator(tmp_path, [slow, late])
    assert obj.decide(20, 32, 0, 1, 1021.332, 1000.0) == 1
    (c1, r1), (c2, r2) = calls
    assert c1 == c2 == timegrid.at(cmp.LEAD_NS * 1e-9 + 21.332e-9)
    assert r1 == pytest.approx(c1 + cmp.WINDOW_NS * 1e-9, abs=1e-18)
    assert r2 == pytest.approx(c2 + obj.high_ns * 1e-9, abs=1e-18)
    rec = cmp.read_decisions(tmp_path)[0]
    assert rec["read_after_edge_ns"] == pytest.approx(obj.high_ns) and rec["first_read_why"]
    assert rec["ngspice"] == {"iterations": 200.0, "points": 20.0, "analysis_s": 1.0}


def test_a_decision_resolved_in_the_window_is_read_there(tmp_path):
    fast = {"resolved": True, "cmp_out": 0, "why": "", "t_resolve_ps": 500.0}
    obj, calls = deciding_comparator(tmp_path, [fast])
    assert obj.decide(20, 32, 0, 1, 1021.332, 1000.0) == 0
    assert len(calls) == 1
    assert cmp.read_decisions(tmp_path)[0]["read_after_edge_ns"] == pytest.approx(cmp.WINDOW_NS)


def test_a_decision_unresolved_at_the_logic_read_fails(tmp_path):
    slow = {"resolved": False, "cmp_out": None, "why": "not apart"}
    obj, calls = deciding_comparator(tmp_path, [slow, slow])
    with pytest.raises(cmp.ComparatorError, match="not apart"):
        obj.decide(20, 32, 0, 1, 1021.332, 1000.0)
    assert len(calls) == 2


def test_replay_times_are_grid_times_at_full_precision():
    trace, decisions = logic_run()
    t0, states, edges = cont.schedule(trace, decisions, WORD)
    vec = cont.pwl_vectors(t0, states, edges, VDD)
    for src, values in vec.items():
        for t in values[0::2]:
            assert timegrid.at(t) == t
        fields = cont.alter_pwl(src, values).split("[ ")[1].rstrip(" ]").split()
        assert [float(x) for x in fields] == values
    with pytest.raises(timegrid.OffGridError):
        cont.alter_pwl("vclk", [0.0, 0.0, 1e-9 + 0.05e-12, 1.8])


# ------------------------------------------------------------------ the bench's report

def fake_bench_run(monkeypatch, tmp_path, seed):
    """replica.main() on made-up search, replay and driver results (no ngspice, no logic)."""
    from benches.replica import replica
    from txlane import spice
    corner = spice.Corner(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "tt", 1.8, 27.0)
    monkeypatch.setattr(spice, "corner_from_env", lambda *a, **k: corner)
    monkeypatch.setattr(replica, "check_netlist", lambda path: None)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    levels = {"rext": 0.9, "xrep.pdn": 0.91, "xrep.ref": 0.9}
    counts = {"iterations": 500.0, "points": 100.0, "analysis_s": 1.5}
    session = {"iterations": 1000.0, "points": 200.0, "analysis_s": 3.0, "parse_s": 1.0}
    decisions = [{"n": n, "pu": 20, "pd": 17, "cal_pd": n - 1, "en": 1, "cmp_out": 1,
                  "t_ns": 800.0 + 53.33 * n, "gap_ns": 700.0 if n == 1 else 21.332,
                  "input_diff_mv": 2.0, "t_resolve_ps": 600.0, "levels_t0": levels,
                  "previous": {"pu": 20, "pd": 17, "cal_pd": 0, "en": 1},
                  "read_after_edge_ns": 2.5, "ngspice": counts, "ngspice_session": session}
                 for n in (1, 2)]
    result = {"final": {"pu": 20, "pd": 17}, "flags": {"cal_done": 271}, "trace": []}
    cont = {"ref_shift_mv": 0.19, "decisions": [], "worst": 1, "settling": [], "ops": [],
            "extra_ops": [{"i(vvdd)": -2e-3}, {"i(vvdd)": -2e-3}], "t0_ns": 0.0,
            "ngspice": session}
    monkeypatch.setattr(replica, "search", lambda *a, **k: (result, decisions))
    monkeypatch.setattr(replica, "search_and_replay", lambda *a, **k: (result, decisions, cont, 1))
    op = {"v(vdd)": 1.8, "v(rext)": 0.9, "v(xrep.pdn)": 0.91, "v(xrep.ref)": 0.9}
    points = {"high": dict(op, **{"v(pad)": 1.35, "i(vterm)": 0.009}),
              "low": dict(op, **{"v(pad)": 0.45, "i(vterm)": -0.009}), "ngspice": session}
    monkeypatch.setattr(replica, "driver_points", lambda *a, **k: (dict(op), dict(points)))
    assert replica.main() == 0
    summary = json.loads((tmp_path / "replica_result.json").read_text())
    return summary


@pytest.mark.parametrize("seed", ["", "3"])
def test_the_bench_reports_its_figures_and_ngspice_counts(monkeypatch, tmp_path, capsys, seed):
    summary = fake_bench_run(monkeypatch, tmp_path, seed)
    out = capsys.readouterr().out
    assert "pu_code = 20" in out and "zout_pu_ohm = 50.0000" in out
    assert ("ref_shift_mv = 0.1900" in out) == (seed == "")
    assert "search 1000 iterations, 200 time points" in out and "driver 1000 iterations" in out
    assert ("replay 1000 iterations" in out) == (seed == "")
    assert "read 2.5 ns after the edge" in out
    assert summary["ngspice"]["search"]["iterations"] == 1000.0
