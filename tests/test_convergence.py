"""The lane deck's convergence check (benches/lane/convergence.py): the bits it reads back from a
lane deck, its settings' parsing, and its refusal of runs whose decks differ in more than the
step and the tolerance or whose record is missing."""
import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import convergence, lane  # noqa: E402
from txlane import prbs  # noqa: E402

CORNER = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, header=Path("h.spice"),
                         netlist=Path("n.spice"), folder=Path("."))


def test_deck_bits_are_the_bits_the_deck_sends():
    words = prbs.words16(prbs.prbs7(16 * 10))[2:8]
    text, bits, _ = lane.lane_deck(CORNER, {"pu": 20, "pd": 18}, 11, words, 80)
    # the last word's bits are sent too (its D source's last level)
    assert list(convergence.deck_bits(text)) == list(bits)


def test_deck_bits_refuse_a_deck_without_the_flops():
    with pytest.raises(convergence.CheckError, match="16 launch flops"):
        convergence.deck_bits("* no flops\n")


@pytest.mark.parametrize("text, want", [("10", (10.0, None)), ("2.5:1e-4", (2.5, 1e-4))])
def test_settings_parse(text, want):
    assert convergence.parse_setting(text) == want


@pytest.mark.parametrize("text", ["0.05", "x", "10:-1", "10:y"])
def test_bad_settings_are_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        convergence.parse_setting(text)


def test_the_reference_needs_its_reltol():
    with pytest.raises(argparse.ArgumentTypeError):
        convergence.parse_setting("2.5", need_reltol=True)


def test_runs_of_different_decks_are_refused():
    ref = {"comparable": ["a", "b"], "run": "r"}
    with pytest.raises(convergence.CheckError, match="differs from the reference"):
        convergence.compare(ref, {"comparable": ["a", "c"], "run": "c"})


def test_a_missing_record_fails_with_exit_2(tmp_path, capsys):
    assert convergence.main(["compare", str(tmp_path / "nokit"), str(tmp_path / "nokit")]) == 2
    assert "is missing" in capsys.readouterr().err


def test_run_one_runs_the_lane_bench_through_signoff_sim(tmp_path, monkeypatch):
    seen = {}

    def fake_run(argv, cwd, env, stdout, stderr):
        seen.update(argv=argv, env=env)
        out = Path(argv[argv.index("--out") + 1])
        (out / convergence.RUN_FOLDER).mkdir(parents=True)
        (out / convergence.RUN_FOLDER / "lane_result.json").write_text("{}")
        return SimpleNamespace(returncode=1)     # a one-segment run misses the bits rows

    monkeypatch.setattr(convergence.subprocess, "run", fake_run)
    monkeypatch.setenv("LANE_RELTOL", "1e-2")
    out = convergence.run_one(tmp_path / "ref", 2.5, 1e-4)
    assert out == tmp_path / "ref"
    assert seen["argv"][:5] == ["signoff", "sim", "signoff/tx.toml", "lane", "--corner"]
    assert seen["env"]["LANE_SEGMENTS"] == "1" and seen["env"]["LANE_TMAX_PS"] == "2.5"
    assert seen["env"]["LANE_RELTOL"] == "0.0001"
    convergence.run_one(tmp_path / "cand", 7.5, None)
    assert "LANE_RELTOL" not in seen["env"]


def test_run_one_fails_without_a_result(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence.subprocess, "run", lambda *a, **k: SimpleNamespace(returncode=1))
    with pytest.raises(convergence.CheckError, match="left no lane_result.json"):
        convergence.run_one(tmp_path / "ref", 2.5, 1e-4)
