"""model/dctables.py: the readers of the DC tables refuse truncated, garbled or misplaced
output, and the deck writers cover every code."""
from pathlib import Path

import re

import numpy as np
import pytest

from model import dctables
from model.dctables import TableError


def write_blocks(path, blocks, columns=("v(pad)", "i(vterm)", "v(vdd)")):
    lines = []
    for rows in blocks:
        lines.append("v-sweep " + " ".join(columns))
        lines += [" ".join(f"{x:.6e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_blocks_known(tmp_path):
    f = tmp_path / "t.dat"
    write_blocks(f, [[[0, 1.0, 2e-3, 1.8], [1.8, 1.1, 3e-3, 1.8]], [[0, 0.5, 1e-3, 1.8], [1.8, 0.6, 4e-3, 1.8]]])
    out = dctables.read_blocks(f, ["v(pad)", "i(vterm)", "v(vdd)"], 2, 2)
    assert out.shape == (2, 2, 4)
    assert out[1, 1, 2] == pytest.approx(4e-3)


@pytest.mark.parametrize("fault", ["truncated", "garbled", "short_row", "blocks", "header", "missing"])
def test_read_blocks_refuses(tmp_path, fault):
    f = tmp_path / "t.dat"
    good = [[[0, 1.0, 2e-3, 1.8], [1.8, 1.1, 3e-3, 1.8]], [[0, 0.5, 1e-3, 1.8], [1.8, 0.6, 4e-3, 1.8]]]
    write_blocks(f, good)
    text = f.read_text()
    if fault == "truncated":
        f.write_text(text[:-9])                         # the last row cut inside a number
    elif fault == "garbled":
        f.write_text(text.replace("1.100000e+00", "1.1#0000e+00"))
    elif fault == "short_row":
        f.write_text(text.replace(" 3.000000e-03 1.800000e+00\n", " 3.000000e-03\n"))
    elif fault == "blocks":
        write_blocks(f, good[:1])
    elif fault == "header":
        write_blocks(f, good, columns=("v(pad)", "i(vx)", "v(vdd)"))
    elif fault == "missing":
        f.unlink()
    with pytest.raises(TableError):
        dctables.read_blocks(f, ["v(pad)", "i(vterm)", "v(vdd)"], 2, 2)


def fake_blocks(conds, sign=1.0):
    """Parsed half and replica blocks of a made-up replica of resistors (1600 ohm legs)."""
    _, hb = dctables.half_deck("h", "n", conds, "x")
    _, rb = dctables.replica_deck("h", "n", conds, "x")
    half = np.zeros((len(hb), 4, 4))
    for i, (c, pair) in enumerate(hb):
        vdd = conds[c][0]
        for row in range(4):
            data = row % 2
            half[i, row] = [vdd * data, 0, 0, vdd]
            z = 50.0
            i_load = vdd / 2 / (z + 50)
            half[i, row, 1] = vdd / 2 + (i_load * 50 if data else -i_load * 50)
            half[i, row, 2] = sign * (i_load if data else -i_load)
    npts = len(dctables.VRX_POINTS)
    rep = np.zeros((len(rb), 2 * npts, 6))
    for i, (c, pu, pd) in enumerate(rb):
        vdd = conds[c][0]
        for b in range(2):
            for j, vrx in enumerate(dctables.VRX_POINTS):
                r4 = 400.0
                v = (vdd * 422 + vrx * r4) / (422 + r4)
                rep[i, b * npts + j] = [vrx, v, (v - vrx) / 422, vdd / 2, vdd / 2, vdd]
    return hb, half, rb, rep


def test_assemble_known_and_sign():
    conds = dctables.conditions(1.8, 27)
    hb, half, rb, rep = fake_blocks(conds)
    t = dctables.assemble(conds, hb, half, rb, rep)
    assert t["half"]["corner"]["pu"]["zout"][5] == pytest.approx(50.0)
    assert t["half"]["corner"]["pd"]["zout"][30] == pytest.approx(50.0)
    assert len(t["replica"]["t_hi"]["pdn2"]) == dctables.NCODES == 64
    # a swapped current sign is refused
    hb, half, rb, rep = fake_blocks(conds, sign=-1.0)
    with pytest.raises(TableError):
        dctables.assemble(conds, hb, half, rb, rep)


def test_conditions_of_hot_and_cold_corners():
    assert set(dctables.conditions(1.71, 100)) == {"corner", "vdd_lo", "vdd_hi", "t_lo"}
    assert set(dctables.conditions(1.89, 0)) == {"corner", "vdd_lo", "vdd_hi", "t_hi"}
    c = dctables.conditions(1.8, 27)
    assert c["vdd_lo"][0] == pytest.approx(1.71) and c["vdd_hi"][0] == pytest.approx(1.89)


def test_decks_cover_every_code():
    conds = dctables.conditions(1.8, 27)
    text, blocks = dctables.half_deck("h", "n", conds, "x")
    assert len(blocks) == 32 * len(conds)          # 64 codes, two a sweep
    text, blocks = dctables.replica_deck("h", "n", conds, "x")
    diag = [b for b in blocks if b[0] == "corner" and b[1] == b[2]]
    assert sorted(b[1] for b in diag) == list(range(0, 64, 2))
    assert "{vdd}" in text
    for bad in (64, -1, 2.5):
        with pytest.raises(ValueError):
            dctables.code_bits(bad)
    assert dctables.code_bits(33) == [1, 0, 0, 0, 0, 1]       # bit 0 (the half unit) first
    # the instances take six bits a side, in the port order of tx_sst_half and tx_replica
    assert "xdrv dat dat c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 " in dctables.half_deck("h", "n", conds, "x")[0]
    assert "xrep c0 pu1 pu2 pu3 pu4 pu5 c0 pd1 pd2 pd3 pd4 pd5 cal_pd" in text


def test_smallsignal_missing_fails(tmp_path):
    with pytest.raises(TableError):
        dctables.read_smallsignal(tmp_path, 10)


def leg_blocks(conds):
    """Parsed half and replica blocks of made-up legs whose resistance depends on code, voltage and
    condition: four legs of a side R4 = 180 + 9000 / (8 + code) * (1 + 0.2 u) * s, with s set by
    the condition (so that each condition's tables differ); the half has 32 legs, R4 / 8."""
    from scipy.optimize import brentq

    def r4(side, code, u, vdd, temp):
        s = (1 + 0.3 * (1.8 - vdd)) * (1 + 0.002 * (temp - 27)) * (1.0 if side == "pu" else 0.8)
        return (180 + 9000 / (8 + code)) * (1 + 0.2 * u) * s

    def solve(f, vdd):
        return brentq(f, 1e-9, vdd - 1e-9, xtol=1e-15)

    _, hb = dctables.half_deck("h", "n", conds, "x")
    _, rb = dctables.replica_deck("h", "n", conds, "x")
    half = np.zeros((len(hb), 4, 4))
    for i, (c, pair) in enumerate(hb):
        vdd, temp = conds[c]
        for row in range(4):
            data, code = row % 2, 2 * pair + row // 2
            if data:   # pull-up into 50 ohm to vdd / 2
                v = solve(lambda v: (vdd - v) / (r4("pu", code, vdd - v, vdd, temp) / 8) - (v - vdd / 2) / 50, vdd)
            else:
                v = solve(lambda v: (vdd / 2 - v) / 50 - v / (r4("pd", code, v, vdd, temp) / 8), vdd)
            half[i, row] = [vdd * data, v, (v - vdd / 2) / 50, vdd]
    npts = len(dctables.VRX_POINTS)
    rep = np.zeros((len(rb), 2 * npts, 6))
    for i, (c, pu, pd) in enumerate(rb):
        vdd, temp = conds[c]
        for b in range(2):
            pdn = solve(lambda v: (vdd - v) / r4("pu", pu + b, vdd - v, vdd, temp)
                        - v / r4("pd", pd + b, v, vdd, temp), vdd)
            for j, vrx in enumerate(dctables.VRX_POINTS):
                v = brentq(lambda v: (vdd - v) / r4("pu", pu + b, vdd - v, vdd, temp) - (v - vrx) / 422,
                           -1, vdd - 1e-9, xtol=1e-15)
                rep[i, b * npts + j] = [vrx, v, (v - vrx) / 422, pdn, 0.5 * vdd, vdd]
    return hb, half, rb, rep


@pytest.mark.parametrize("vdd, temp", [(1.8, 27.0), (1.71, 100.0), (1.89, 0.0)])
def test_corner_only_tables_give_the_same_figures_at_the_corner(vdd, temp):
    # the five-condition model weighs the corner by exactly 1 at the corner's own supply and
    # temperature, so the model of the corner's condition alone gives the very same numbers
    from model import driver, replica
    conds = dctables.conditions(vdd, temp)
    full = dctables.assemble(conds, *leg_blocks(conds))
    assert replica.Conditions(conds).weights(vdd, temp) == {"corner": 1.0}
    one = dctables.corner_conditions(vdd, temp)
    alone = dctables.assemble(one, *leg_blocks(one))
    assert alone["half"]["corner"] == full["half"]["corner"]
    assert alone["replica"]["corner"] == full["replica"]["corner"]
    assert alone["pdn_check"] == full["pdn_check"]
    for t in (full, alone):
        t["smallsignal"] = {}
    five, corner = dctables.model_of(full), dctables.model_of(alone)
    assert type(five) is replica.ReplicaModel and isinstance(corner, dctables.CornerModel)
    assert np.array_equal(five.v_rext_all(vdd, temp, 422.0), corner.v_rext_all(vdd, temp, 422.0))
    for pu in (0, 27, 63):
        assert np.array_equal(five.v_pdn_all(pu, vdd, temp), corner.v_pdn_all(pu, vdd, temp))
        assert five.zout(pu, 63 - pu, vdd, temp) == corner.zout(pu, 63 - pu, vdd, temp)
        assert five.v_pdn(pu, 9, vdd, temp) == corner.v_pdn(pu, 9, vdd, temp)
    assert five.ref(vdd, temp) == corner.ref(vdd, temp)
    assert five.settled_codes(vdd, temp, 422.0, 3e-3) == corner.settled_codes(vdd, temp, 422.0, 3e-3)
    for post in (0, 11):
        assert driver.steady_ratio(five, vdd, temp, (12, 14), post, 100.0) == \
            driver.steady_ratio(corner, vdd, temp, (12, 14), post, 100.0)
    cmps = [dctables.corner_comparator(alone, rext_ohm=422.0, offset_v=3e-3, noise_v=5e-4, seed=1, vdd=vdd, temp=temp),
            replica.table_comparator(full, rext_ohm=422.0, offset_v=3e-3, noise_v=5e-4, seed=1, vdd=vdd, temp=temp)]
    calls = [(pu, pd, cal, 1, 10.0 * k, None) for k, (pu, pd, cal) in
             enumerate((p, d, c) for p in range(0, 64, 5) for d in range(0, 64, 9) for c in (0, 1))]
    assert [cmps[0].decide(*a) for a in calls] == [cmps[1].decide(*a) for a in calls]
    # anywhere else the corner's tables alone have no answer
    with pytest.raises(replica.ReplicaError):
        corner.zout(10, 10, vdd * 1.01, temp)
    with pytest.raises(replica.ReplicaError):
        corner.ref(vdd, temp + 1.0)
    with pytest.raises(replica.ReplicaError):
        dctables.CornerModel.from_tables(full)


@pytest.mark.parametrize("vdd, temp", [(1.8, 27.0), (1.71, 100.0), (1.89, 0.0)])
def test_corner_only_decks_are_the_first_commands_of_the_whole_decks(vdd, temp):
    # the corner comes first, and the check blocks last among its blocks: the smaller decks are
    # the same netlist and the same first commands as the whole ones, so their numbers are the same
    trailer = ["rusage all", "quit", ".endc", ".end"]
    conds, one = dctables.conditions(vdd, temp), dctables.corner_conditions(vdd, temp)
    whole = {"half": dctables.half_deck("h", "n", conds, "x"),
             "replica": dctables.replica_deck("h", "n", conds, "x")}
    parts = {"half": [dctables.half_deck("h", "n", one, "x")],
             "replica": [dctables.replica_deck("h", "n", one, "x"),
                         dctables.replica_deck("h", "n", one, "x", checks=False)]}
    assert list(conds)[0] == "corner"
    for deck, (text, blocks) in whole.items():
        lines = text.splitlines()
        assert lines[-4:] == trailer
        for part_text, part_blocks in parts[deck]:
            part = part_text.splitlines()
            assert part[-4:] == trailer
            assert lines[:len(part) - 4] == part[:-4]
            assert blocks[:len(part_blocks)] == part_blocks
            assert {b[0] for b in part_blocks} == {"corner"}
            assert len(part_blocks) < len(blocks)
    no_checks = parts["replica"][1][1]
    assert len(no_checks) == 64 and all(abs(pu - pd) in (0, dctables.PAIR_SHIFT) for _, pu, pd in no_checks)


def test_block_tables_reuses_only_tables_that_hold_what_is_asked(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from model import bench
    calls = []

    def simulate(header, netlist, vdd, temp, workdir, processes=2, drift=True, checks=True):
        calls.append((drift, checks))
        Path(workdir).mkdir(parents=True, exist_ok=True)
        conds = dctables.conditions(vdd, temp) if drift else dctables.corner_conditions(vdd, temp)
        return {"conditions": conds, "half": {}, "replica": {}, "smallsignal": {},
                "pdn_check": [[0, 2, 0.9]] if checks else []}

    monkeypatch.setattr(dctables, "simulate", simulate)
    corner = SimpleNamespace(header="h", netlist="n", vdd=1.8, temp=27.0)
    bench.block_tables(corner, tmp_path, drift=False, checks=False)     # the codes alone
    bench.block_tables(corner, tmp_path, drift=False, checks=False)     # cached
    bench.block_tables(corner, tmp_path, drift=False, checks=True)      # needs the check levels
    bench.block_tables(corner, tmp_path, drift=False, checks=False)     # cached
    bench.block_tables(corner, tmp_path, drift=True, checks=True)       # needs the drift conditions
    bench.block_tables(corner, tmp_path, drift=False, checks=False)     # cached
    assert calls == [(False, False), (False, True), (True, True)]


def test_pdn_check_refuses_tables_without_check_levels():
    from types import SimpleNamespace
    from model import bench
    model = SimpleNamespace(ref=lambda vdd, temp: 0.9, v_pdn=lambda *a: pytest.fail("nothing to check"))
    with pytest.raises(bench.ModelBenchError, match="no off-diagonal"):
        bench.pdn_check(model, {"pdn_check": []}, SimpleNamespace(vdd=1.8, temp=27.0))


@pytest.mark.parametrize("vdd, temp", [(1.8, 27.0), (1.71, 100.0)])
def test_plan_one_condition_a_deck_and_the_corner_the_same_in_every_plan(vdd, temp):
    # each deck holds one condition and one group of blocks; the corner's decks are the same
    # text whether the drift conditions are planned or not, and the plan's blocks are those of
    # decks holding every condition and group at once, in the same order
    conds, one = dctables.conditions(vdd, temp), dctables.corner_conditions(vdd, temp)
    whole = dctables.plan("h", "n", conds, checks=True)
    alone = dctables.plan("h", "n", one, checks=True)
    codes_only = dctables.plan("h", "n", one, checks=False)
    assert [d[0] for d in alone] == ["dc_half_corner", "dc_replica_corner_diag", "dc_replica_corner_shift"]
    assert [d[0] for d in codes_only] == [d[0] for d in alone]
    assert whole[:len(alone)] == alone
    for name, kind, text, blocks in whole:
        assert len({b[0] for b in blocks}) == 1 and "{vdd}" in text
        # a replica block is swept at each cal_pd of sweeps_of(): the rext levels with cal_pd = 0
        # (diagonal blocks), pdn with cal_pd = 1 (every block)
        want = len(blocks) if kind == "half" else sum(len(dctables.sweeps_of(pu, pd)) for _, pu, pd in blocks)
        if kind == "half":
            assert text.count("dc vs_dat") == want
        else:
            # the rext levels sweep vrx inside code bit 0; pdn is code bit 0 alone at vrx = 0
            diag = sum(1 for _, pu, pd in blocks if pu == pd)
            assert text.count("dc vrx") == diag
            assert len(re.findall(r"^dc vs_c0 0 \S+ \S+$", text, re.M)) == want - diag
            assert text.count("alter vs_cal_pd dc = ") == want + 1
    assert len(whole) == 3 * len(conds)
    # the check blocks follow the shift blocks in their deck, as in one deck holding every block
    shift = dict((d[0], d) for d in alone)["dc_replica_corner_shift"][3]
    assert [abs(pu - pd) for _, pu, pd in shift[:32]] == [dctables.PAIR_SHIFT] * 32
    assert len(shift) == 32 + 19
    assert dict((d[0], d) for d in codes_only)["dc_replica_corner_shift"][3] == shift[:32]
    half_all = [b for _, k, _, blocks in whole if k == "half" for b in blocks]
    rep_all = [b for _, k, _, blocks in whole if k == "replica" for b in blocks]
    assert half_all == dctables.half_deck("h", "n", conds, "x")[1]
    assert rep_all == dctables.replica_deck("h", "n", conds, "x")[1]
    checks = shift[32:]
    assert all(b[0] == "corner" and b[1] != b[2] for b in checks)
    with pytest.raises(TableError):
        dctables.replica_pairs("vdd_lo", "checks")
    with pytest.raises(TableError):
        dctables.replica_deck("h", "n", one, "x", groups=["diagonal"])


def fake_run_plan(plan, workdir, priority, after_half_corner=None):
    """dctables._run_plan on made-up legs (leg_blocks), without ngspice."""
    conds = {}
    for _, _, _, blocks in plan:
        for b in blocks:
            conds.setdefault(b[0], None)
    return leg_blocks({c: ALL_CONDS[c] for c in conds})


ALL_CONDS = {}


@pytest.mark.parametrize("vdd, temp", [(1.8, 27.0), (1.89, 0.0)])
def test_add_drift_gives_the_tables_of_every_condition_at_once(vdd, temp, tmp_path, monkeypatch):
    conds = dctables.conditions(vdd, temp)
    ALL_CONDS.clear()
    ALL_CONDS.update(conds)
    monkeypatch.setattr(dctables, "_run_plan", fake_run_plan)
    one = dctables.corner_conditions(vdd, temp)
    corner = dctables.assemble(one, *leg_blocks(one))
    corner["smallsignal"] = {"code": 10}
    full = dctables.add_drift(corner, "h", "n", vdd, temp, tmp_path)
    whole = dctables.assemble(conds, *leg_blocks(conds))
    assert list(full["conditions"]) == list(conds)
    for key in ("conditions", "half", "replica", "pdn_check"):
        assert full[key] == whole[key]
    assert full["smallsignal"] == {"code": 10}
    with pytest.raises(TableError):
        dctables.add_drift(full, "h", "n", vdd, temp, tmp_path)       # not corner-only tables
    with pytest.raises(TableError):
        dctables.add_drift(corner, "h", "n", vdd * 1.01, temp, tmp_path)  # another corner's


def test_replica_sweeps_by_side_and_their_merge():
    # diagonal blocks: cal_pd 0 (rext) then 1 (pdn); other blocks: cal_pd 1 alone. merge_sweeps
    # takes rext, i(vrx), ref and vdd from the cal_pd = 0 sweep and pdn from the cal_pd = 1 sweep
    assert dctables.sweeps_of(4, 4) == (0, 1) and dctables.sweeps_of(16, 4) == (1,)
    npts = len(dctables.VRX_POINTS)
    real = dctables.VRX_POINTS.index(0.0)
    rows, cols = 2 * npts, 1 + len(dctables.REPLICA_COLUMNS)
    assert dctables.sweep_rows(0) == rows and dctables.sweep_rows(1) == 2
    blocks = [("corner", 0, 0), ("corner", 12, 0)]
    rext = np.zeros((rows, cols))
    rext[:, 0] = np.tile(dctables.VRX_POINTS, 2)
    rext[:, 1], rext[:, 3], rext[:, 5] = 0.9, 1.8, 1.8   # cal_pd = 0: rext real, pdn at vdd (side off)

    def side(pdn_lo, pdn_hi):                             # cal_pd = 1: code bit 0 (0, vdd) at vrx = 0
        s = np.zeros((2, cols))
        s[:, 0], s[:, 3], s[:, 5] = (0.0, 1.8), (pdn_lo, pdn_hi), 1.8
        return s
    raw = [rext, side(0.91, 0.92), side(0.95, 0.96)]
    out = dctables.merge_sweeps(blocks, raw)
    assert out.shape == (2, rows, cols)
    assert np.all(out[0, :, 1] == 0.9)
    assert out[0, real, 3] == 0.91 and out[0, npts + real, 3] == 0.92
    assert out[1, real, 3] == 0.95 and out[1, npts + real, 3] == 0.96
    # pdn away from vrx = 0, and the off-diagonal block's rext columns, were not simulated
    others = [r for r in range(rows) if r not in (real, npts + real)]
    assert np.all(np.isnan(out[0, others, 3])) and np.all(np.isnan(out[1, :, 1]))
    assert np.all(out[1, :, 0] == np.tile(dctables.VRX_POINTS, 2))
    with pytest.raises(dctables.TableError, match="sweeps where"):
        dctables.merge_sweeps(blocks, raw[:2])
    with pytest.raises(dctables.TableError, match="not code bit 0"):
        bad = side(0.95, 0.96)
        bad[1, 0] = 0.9
        dctables.merge_sweeps(blocks, [rext, side(0.91, 0.92), bad])
    with pytest.raises(dctables.TableError, match="shape"):
        dctables.merge_sweeps(blocks, [rext, rext, side(0.95, 0.96)])


def test_sized_blocks_read_and_refuse_a_short_block(tmp_path):
    path = tmp_path / "t.dat"
    head = " v-sweep v(a)\n"
    path.write_text(head + "0 1\n1 2\n" + head + "5 6\n")
    got = dctables.read_sized_blocks(path, ["v(a)"], [2, 1])
    assert [g.tolist() for g in got] == [[[0, 1], [1, 2]], [[5, 6]]]
    with pytest.raises(dctables.TableError, match="lines where"):
        dctables.read_sized_blocks(path, ["v(a)"], [2, 2])
