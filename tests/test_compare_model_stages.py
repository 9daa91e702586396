"""scripts/compare_model_stages.py: the tables' differences, and bad run folders refused."""
import importlib.util
from pathlib import Path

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
