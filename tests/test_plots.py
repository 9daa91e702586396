"""scripts/plot_datasheet.py: its pure functions on known answers, and bad input refused."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet as pds  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

SCRIPT = ROOT / "scripts" / "plot_datasheet.py"


def rec(w, pu, pd, rpu, rpd, cal_pd=0, search=0):
    return {"wclk": w, "t_ns": 10.0 * w, "pu": pu, "pd": pd, "rpu": rpu, "rpd": rpd,
            "cal_pd": cal_pd, "en": 1, "probe": 0, "search": search}


def cal_result(trace, done=30, **flags):
    return {"trace": trace, "word_clocks": 100, "word_period_ns": 10.0,
            "flags": {"cal_done": done, "cal_timeout": None, "cal_unreachable": None} | flags,
            "final": {"pu": trace[-1]["pu"], "pd": trace[-1]["pd"]}}


# A power-up trace as tx_logic makes it: the pull-up search on the replica (rpu) 5..15, the
# pull-down search (rpd) 15..30; the driver's codes (pu, pd) step toward each settled code one
# step at a time (a record at each step), pu from where the pull-up search settles, pd after the
# pull-down search; cal_done after the last step.
TRACE = [rec(0, 16, 16, 16, 16), rec(5, 16, 16, 15, 16, 0, 1), rec(10, 16, 16, 14, 16, 0, 1),
         rec(15, 16, 16, 14, 15, 1, 1), rec(16, 15, 16, 14, 15, 1, 1), rec(20, 14, 16, 14, 13, 1, 1),
         rec(30, 14, 16, 14, 13, 1, 0), rec(32, 14, 15, 14, 13, 1, 0), rec(36, 14, 14, 14, 13, 1, 0),
         rec(40, 14, 13, 14, 13, 1, 0)]


def test_training_series_known_answer():
    w, codes, done, spans = pds.training_series(cal_result(TRACE, done=41))
    assert list(w) == [0, 5, 10, 15, 16, 20, 30, 32, 36, 40]
    assert done == 41
    # the pull-up search 5..15, then the pull-down search 15..30 (adjacent records merged)
    assert spans == [(5, 15, 0), (15, 30, 1)]
    assert pds.codes_at(w, codes, 41) == {"pu": 14, "pd": 13, "rpu": 14, "rpd": 13}
    # mid-move: the pull-down search has settled at 13, the driver's pd is one step on its way
    assert pds.codes_at(w, codes, 33) == {"pu": 14, "pd": 15, "rpu": 14, "rpd": 13}
    assert pds.codes_at(w, codes, 17) == {"pu": 15, "pd": 16, "rpu": 14, "rpd": 15}


@pytest.mark.parametrize("change, message", [
    (lambda r: r["flags"].update(cal_done=None), "cal_done never rose"),
    (lambda r: r["flags"].update(cal_timeout=40), "cal_timeout"),
    (lambda r: r["trace"][2].pop("rpu"), "garbled"),
    (lambda r: r["trace"].reverse(), "word clock 0"),
    (lambda r: r["trace"][3].update(pd=64), "outside 0..63"),
    (lambda r: r["trace"][3].update(rpd=-1), "outside 0..63"),
    (lambda r: r.pop("trace"), "no trace"),
    (lambda r: r["trace"][4].update(pu=14), "more than one step"),
])
def test_training_series_refuses_bad_traces(change, message):
    result = cal_result([dict(r) for r in TRACE])
    change(result)
    with pytest.raises(PlotError, match=message):
        pds.training_series(result)


def test_parse_figures():
    text = "short: info line without an equals sign\nmodel_height_error_pct = 3.25\nx = nan?\nbad line = \n"
    figures = pds.parse_figures(text)
    assert figures["model_height_error_pct"] == 3.25
    assert "bad line" not in figures


def test_open_width_known_answer():
    phase = np.arange(-8, 9) / 32
    log_ber = -20.0 + 2.5 * np.abs(np.arange(-8, 9))   # below -12 for |offset| <= 3
    assert pds.open_width(phase, log_ber, -12) == pytest.approx(7 / 32)
    assert pds.open_width(phase, np.zeros(17), -12) == 0.0


def test_eye_density_of_a_constant_record():
    S, bits = 4, 50
    v = np.full((bits + 4) * S, 0.25)
    edges = np.array([-1.0, 0.0, 0.5, 1.0])
    phase_edges, counts = pds.eye_density(v, 1, bits, S, 0, edges, oversample=2, chunk=7)
    assert counts.shape == (4 * S + 1, 3)
    assert np.all(counts[:, 1] == bits - 1) and not counts[:, [0, 2]].any()
    assert phase_edges[0] == pytest.approx(-1 - 1 / 16) and phase_edges[-1] == pytest.approx(1 + 1 / 16)


def test_eye_density_refuses_a_short_record():
    with pytest.raises(PlotError, match="too short"):
        pds.eye_density(np.zeros(40), 0, 10, 4, 0, np.linspace(-1, 1, 5))


def test_bench_folder_refuses_missing_and_incomplete(tmp_path):
    with pytest.raises(PlotError, match="no such run folder"):
        pds.bench_folder(tmp_path / "absent", "model", "model_result.json", ["long_ber_log10"])
    with pytest.raises(PlotError, match="no command.log"):
        pds.bench_folder(tmp_path, "model", "model_result.json", ["long_ber_log10"])
    (tmp_path / "command.log").write_text("model: corner tt\nlong_bits = 1000000\n")
    with pytest.raises(PlotError, match="long_ber_log10 are not printed"):
        pds.bench_folder(tmp_path, "model", "model_result.json", ["long_ber_log10"])
    (tmp_path / "command.log").write_text("long_ber_log10 = -6474\n")
    with pytest.raises(PlotError, match="missing"):
        pds.bench_folder(tmp_path, "model", "model_result.json", ["long_ber_log10"])
    (tmp_path / "model_result.json").write_text('{"codes": {"pu": 9')
    with pytest.raises(PlotError, match="garbled"):
        pds.bench_folder(tmp_path, "model", "model_result.json", ["long_ber_log10"])
    (tmp_path / "model_result.json").write_text('{"codes": {"pu": 9, "pd": 8}}')
    _, result, printed = pds.bench_folder(tmp_path, "model", "model_result.json", ["long_ber_log10"])
    assert result["codes"]["pd"] == 8 and printed["long_ber_log10"] == -6474


def test_copy_stage_refuses_a_folder_without_the_block_transient(tmp_path):
    src = tmp_path / "model"
    for name in ("dc/tables.json", "cal_powerup/calloop_result.json", "model_stage.json"):
        (src / name).parent.mkdir(parents=True, exist_ok=True)
        (src / name).write_text("{}")
    with pytest.raises(PlotError, match="tran/part0/tran.dat"):
        pds.copy_stage(src, tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_same_refuses_another_runs_figure():
    pds.same("height", 100.004, 100.0, 0.01)
    with pytest.raises(PlotError, match="not show that run"):
        pds.same("height", 101.0, 100.0, 0.01)
    with pytest.raises(PlotError):
        pds.same("height", 100.0, None, 0.01)


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT)


def test_cli_missing_folder_exits_non_zero(tmp_path):
    out = run_script("training", tmp_path / "absent", tmp_path / "t.png", "--run", "test")
    assert out.returncode == 1
    assert "FAILED" in out.stderr and "no such run folder" in out.stderr
    assert not (tmp_path / "t.png").exists()


def test_cli_garbled_power_up_run_exits_non_zero(tmp_path):
    (tmp_path / "command.log").write_text("long_ber_log10 = -6474\n")
    (tmp_path / "model_result.json").write_text(json.dumps({"codes": {"pu": 9, "pd": 8}}))
    (tmp_path / "model" / "cal_powerup").mkdir(parents=True)
    (tmp_path / "model" / "cal_powerup" / "calloop_result.json").write_text("{\"trace\": [")
    out = run_script("training", tmp_path, tmp_path / "t.png", "--run", "test")
    assert out.returncode == 1 and "garbled" in out.stderr


def test_transistors_of_reads_the_cells_netlist(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        pds.transistors_of(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n.subckt tx_predrv a y\n.ends\n")
    with pytest.raises(PlotError, match="no tx_sst_half"):
        pds.transistors_of(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* tx_sst_half\n"
                                          ".subckt tx_sst_half m p pad vdd vss\n.ends\n")
    assert pds.transistors_of(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n" + pds.EXTRACTED_MARK + "\n"
                                          ".subckt tx_sst_half m p pad vdd vss\n.ends\n")
    assert "tx_sst_half extracted from its layout" in pds.transistors_of(tmp_path)
    # several drawn cells, tx_sst_half's mark far down the file
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* tx_clkbuf, extracted by the project\n"
                                          + "* a line\n" * 300 + pds.EXTRACTED_MARK + "\n"
                                          ".subckt tx_sst_half m p pad vdd vss\n.ends\n")
    assert pds.transistors_of(tmp_path) == ("schematic with tx_clkbuf and tx_sst_half extracted "
                                            "from their layouts (capacitance only)")


def test_cli_training_draws_a_known_trace(tmp_path):
    (tmp_path / "cells.spice").write_text("* tx_sst_half\n.subckt tx_sst_half m p pad vdd vss\n.ends\n")
    (tmp_path / "command.log").write_text("long_ber_log10 = -6474\n")
    (tmp_path / "model_result.json").write_text(json.dumps({"codes": {"pu": 14, "pd": 13}}))
    (tmp_path / "model" / "cal_powerup").mkdir(parents=True)
    (tmp_path / "model" / "cal_powerup" / "calloop_result.json").write_text(json.dumps(cal_result(TRACE, done=41)))
    out = run_script("training", tmp_path, tmp_path / "t.png", "--run", "test")
    assert out.returncode == 0, out.stderr
    assert "cal_done at word clock 41" in out.stdout
    assert "codes at cal_done pu 14 pd 13" in out.stdout
    assert (tmp_path / "t.png").stat().st_size > 1000


def test_drift_plot_refuses_a_file_that_is_not_a_netlist(tmp_path, capsys):
    """model.plots takes the sign-off netlist for its title; a file with no subcircuit is refused
    (exit 2), before anything is drawn."""
    from model import plots

    (tmp_path / "traces.json").write_text('{"corner": "tt", "runs": {}}')
    (tmp_path / "tables.json").write_text("{}")
    (tmp_path / "cells.spice").write_text("* nothing here\n")
    out = tmp_path / "drift.png"
    assert plots.main([str(tmp_path / "traces.json"), str(tmp_path / "tables.json"),
                       str(tmp_path / "cells.spice"), str(out)]) == 2
    assert "not a sign-off netlist" in capsys.readouterr().err and not out.exists()
    assert plots.main([str(tmp_path / "traces.json")]) == 2
