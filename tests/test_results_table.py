"""scripts/results_table.py: the README table from a run's table and the pending list."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "results"
SCRIPT = ROOT / "scripts" / "results_table.py"


def run(tmp_path, table=None, pending=None):
    for name in ("limits.toml", "table.md", "pending", "readme.md"):
        shutil.copy(CASES / name, tmp_path / name)
    if table is not None:
        (tmp_path / "table.md").write_text(table)
    if pending is not None:
        (tmp_path / "pending").write_text(pending)
    return subprocess.run([sys.executable, str(SCRIPT), "--run", "a test run",
                           "--table", str(tmp_path / "table.md"), "--limits", str(tmp_path / "limits.toml"),
                           "--pending", str(tmp_path / "pending"), "--readme", str(tmp_path / "readme.md")],
                          capture_output=True, text=True)


def test_writes_met_and_pending_rows(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "readme.md").read_text()
    assert "old" not in text and text.endswith("<!-- results:end -->\nend\n")
    assert "| alpha | first row | at most 0 | 0 bits | tt; schematic | met |  |" in text
    assert "| beta | second row | at least 254 | not run |  | pending | not built yet: no bench |" in text


def test_row_neither_judged_nor_pending_fails(tmp_path):
    result = run(tmp_path, pending="")
    assert result.returncode == 1 and "beta" in result.stderr
    assert "old" in (tmp_path / "readme.md").read_text()


@pytest.mark.parametrize("table", [
    "| Row | Limit | Worst |\n|---|---|---|\n",                                   # wrong header
    (CASES / "table.md").read_text().replace("| met on the schematic |", ""),   # truncated row
    "",                                                                          # empty file
])
def test_garbled_table_fails(tmp_path, table):
    result = run(tmp_path, table=table)
    assert result.returncode == 1 and "FAILED" in result.stderr


def test_a_bench_of_a_drawn_cell_says_so(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "half"\nlayout = "build/half.gds"\n'
                      '[[bench]]\nname = "b"\ncell = ["half", "other"]\n')
    for name in ("limits.toml", "table.md", "pending", "readme.md"):
        shutil.copy(CASES / name, tmp_path / name)
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", "a test run",
                             "--table", str(tmp_path / "table.md"), "--limits", str(tmp_path / "limits.toml"),
                             "--pending", str(tmp_path / "pending"), "--readme", str(tmp_path / "readme.md"),
                             "--config", str(config)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| 0 bits | tt; schematic, half extracted | met |" in (tmp_path / "readme.md").read_text()
    config.write_text("[[cell]\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", "x", "--table", str(tmp_path / "table.md"),
                             "--limits", str(tmp_path / "limits.toml"), "--pending", str(tmp_path / "pending"),
                             "--readme", str(tmp_path / "readme.md"), "--config", str(config)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "FAILED" in result.stderr
