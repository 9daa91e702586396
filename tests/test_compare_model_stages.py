"""scripts/compare_model_stages.py: the tables' differences, and bad run folders refused."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def script():
    spec = importlib.util.spec_from_file_location("compare_model_stages", ROOT / "scripts" / "compare_model_stages.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_table_differences_walk_every_entry():
    cmp = script()
    a = {"half": {"corner": {"pu": {"zout": [50.0, 60.0]}}}, "ref": 0.9}
    b = {"half": {"corner": {"pu": {"zout": [50.0, 60.6]}}}, "ref": 0.9}
    diffs = dict((path, (d, r)) for path, d, r in cmp.table_differences(a, b))
    assert diffs["/half/corner/pu/zout"] == pytest.approx((0.6, 0.01))
    assert diffs["/ref"] == (0.0, 0.0)
    with pytest.raises(cmp.CompareError):
        cmp.table_differences(a, {"half": {}, "ref": 0.9})
    with pytest.raises(cmp.CompareError):
        cmp.table_differences({"x": [1.0, 2.0]}, {"x": [1.0]})


def test_a_folder_without_a_stage_exits_2(tmp_path, capsys):
    cmp = script()
    assert cmp.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 2
    assert "no model stage" in capsys.readouterr().err


def test_parts_must_be_one_two_or_four(tmp_path):
    cmp = script()
    work = tmp_path / "spec" / "model" / "tt" / "model"
    (work / "dc").mkdir(parents=True)
    (work / "dc" / "tables_drift.json").write_text(
        '{"conditions": {}, "half": {}, "replica": {}, "pdn_check": [], "smallsignal": {}}')
    for j in range(3):
        (work / "tran" / f"part{j}").mkdir(parents=True)
        (work / "tran" / f"part{j}" / "tran.dat").write_text("time v\n")
    with pytest.raises(cmp.CompareError, match="parts"):
        cmp.read_stage(tmp_path, "tt")


def square_record(bits):
    """Pads at +-0.5 V by the bit in each UI (bit k from T0 + k UI, edges of UI / 8), on a grid of
    UI / 64 from 0 (T0 is 192 steps of it), so that records shifted by whole UI sample alike."""
    from model import drivertran
    step = drivertran.UI / 64
    t = np.arange(int(round((drivertran.T0 + (len(bits) + 4) * drivertran.UI) / step))) * step
    level = np.where(np.asarray(bits) > 0, 0.25, -0.25)
    edges = drivertran.T0 + np.arange(len(bits)) * drivertran.UI
    v = np.interp(t, np.ravel(np.column_stack([edges, edges + drivertran.UI / 8])),
                  np.ravel(np.column_stack([np.concatenate([[level[0]], level[:-1]]), level])))
    return {"time": t, "v(txp)": v, "v(txn)": -v}


def test_parts_against_the_one_deck():
    from model import drivertran
    cmp = script()
    one = (square_record(drivertran.pattern_bits()[0]), *drivertran.pattern_bits())
    parts = [(square_record(bits), bits, first, stop) for bits, first, stop in drivertran.pattern_parts(2)]
    rows = cmp.parts_against_one_deck(parts, one)
    assert [(j, lo, hi) for j, lo, hi, _, _ in rows] == [(0, 8, 42), (1, 42, 76)]
    assert all(rms < 1e-6 and top < 1e-6 for *_, rms, top in rows)
    record = dict(parts[1][0])
    record["v(txp)"] = record["v(txp)"] + 0.001                 # 1 mV on the difference
    rows = cmp.parts_against_one_deck([parts[0], (record, *parts[1][1:])], one)
    assert rows[1][3] == pytest.approx(1.0, abs=1e-6) and rows[0][3] < 1e-6
