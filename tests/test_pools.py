"""The machine-wide pools' folder (txlane/spice.py slot_root): from the environment, never a
folder chosen by the code, and the same for every bench that sees the same environment."""
from pathlib import Path

import pytest

from txlane import spice


def test_slot_dir_wins_over_tmpdir(tmp_path):
    env = {"GOSTEADY_SLOT_DIR": str(tmp_path / "pools"), "TMPDIR": str(tmp_path)}
    assert spice.slot_root(env) == tmp_path / "pools"


def test_tmpdir_gives_the_pools_folder(tmp_path):
    assert spice.slot_root({"TMPDIR": str(tmp_path)}) == tmp_path / spice.SLOT_FOLDER


def test_no_folder_is_an_error():
    with pytest.raises(spice.BenchError, match="GOSTEADY_SLOT_DIR or TMPDIR"):
        spice.slot_root({})
    with pytest.raises(spice.BenchError, match="GOSTEADY_SLOT_DIR or TMPDIR"):
        spice.slot_root({"TMPDIR": "", "GOSTEADY_SLOT_DIR": ""})


def test_a_relative_folder_is_refused():
    with pytest.raises(spice.BenchError, match="not an absolute path"):
        spice.slot_root({"TMPDIR": "rel/tmp"})


def test_machine_slot_takes_its_folder_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("GOSTEADY_SLOT_DIR", str(tmp_path))
    with spice.machine_slot("lane", 2) as k:
        assert k == 0
        assert (tmp_path / "lane" / "slot0").is_file()


def test_the_pools_fit_the_budget():
    # every pool full at once stays within POOL_BUDGET_GB of resident memory (the comment's figures)
    held = sum(slots * spice.RUN_GB[name] for name, slots in (spice.LANE_POOL, spice.DRIVER_POOL, spice.DC_POOL))
    assert held <= spice.POOL_BUDGET_GB
