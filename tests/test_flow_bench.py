"""The flow bench's parsing (flow/flow_bench.py): good reports give their figures; a missing,
truncated or garbled report is refused."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow_bench.py")
fb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fb)

STA_OK = """OpenROAD 26Q2
[INFO ODB-0227] LEF file: x
tx_figure setup_slack 0.4120
tx_figure hold_slack 0.1500
tx_figure crossing_setup_slack 1.7470
tx_figure crossing_hold_slack 3.0950
tx_figure load_period 5.333
tx_figure word_period 10.666
tx_figure done 1
"""

SDC_OK = """current_design tx_logic
create_clock -name ld -period 5.3330 [get_ports {ld}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -net_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -late 1.0500
"""


def test_route_violations(tmp_path):
    p = tmp_path / "5_2_route.json"
    p.write_text(json.dumps({"detailedroute__route__drc_errors": 0, "other": 1}))
    assert fb.read_route_violations(p) == 0
    p.write_text(json.dumps({"detailedroute__route__drc_errors": 7}))
    assert fb.read_route_violations(p) == 7


@pytest.mark.parametrize("text", [
    "", "{", '{"detailedroute__route__drc_errors": ', "[]", '{"other": 0}',
    '{"detailedroute__route__drc_errors": "0"}', '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}', '{"detailedroute__route__drc_errors": true}',
])
def test_route_violations_refused(tmp_path, text):
    p = tmp_path / "5_2_route.json"
    p.write_text(text)
    with pytest.raises(fb.FigureError):
        fb.read_route_violations(p)


def test_route_violations_missing(tmp_path):
    with pytest.raises(fb.FigureError):
        fb.read_route_violations(tmp_path / "5_2_route.json")


def test_sta_figures():
    f = fb.read_sta_figures(STA_OK, "slow")
    assert f == {"setup_slack": 0.412, "hold_slack": 0.15, "crossing_setup_slack": 1.747,
                 "crossing_hold_slack": 3.095, "load_period": 5.333, "word_period": 10.666}


@pytest.mark.parametrize("text", [
    "",                                                          # nothing printed
    "\n".join(STA_OK.splitlines()[:-1]),                         # truncated: no done line
    "\n".join(l for l in STA_OK.splitlines() if "hold_slack" not in l.split()[1:2]),
    STA_OK.replace("0.4120", "abc"),                             # garbled number
    STA_OK.replace("0.4120", "nan"),
    STA_OK.replace("0.4120", "inf"),
    STA_OK + "tx_figure setup_slack 1.0\n",                      # printed twice
    STA_OK + "tx_figure surprise 1.0\n",                         # unknown figure
])
def test_sta_figures_refused(text):
    with pytest.raises(fb.FigureError):
        fb.read_sta_figures(text, "slow")


def test_derate():
    assert fb.read_derate_pct(SDC_OK) == pytest.approx(5.0)
    lower = SDC_OK.replace("-net_delay -late 1.0500", "-net_delay -late 1.0300")
    assert fb.read_derate_pct(lower) == pytest.approx(3.0)
    both = ("set_timing_derate -cell_delay -net_delay -early 0.9400\n"
            "set_timing_derate -cell_delay -net_delay -late 1.0600\n")
    assert fb.read_derate_pct(both) == pytest.approx(6.0)
    merged = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert fb.read_derate_pct(merged) == pytest.approx(5.0)


@pytest.mark.parametrize("text", [
    "",                                                          # no derate at all
    "\n".join(l for l in SDC_OK.splitlines() if "-net_delay -late" not in l),
    SDC_OK.replace("-late 1.0500", "-late x"),                   # garbled factor
    SDC_OK + "set_timing_derate -cell_delay 1.0500\n",           # no early or late
    "set_timing_derate -cell_check -early 0.9500\nset_timing_derate -cell_check -late 1.0500\n",
])
def test_derate_refused(text):
    with pytest.raises(fb.FigureError):
        fb.read_derate_pct(text)


def test_design_size(tmp_path):
    p = tmp_path / "6_report.json"
    p.write_text(json.dumps({"finish__design__instance__count": 1800,
                             "finish__design__instance__area": 12000.5}))
    assert fb.read_design_size(p) == {"cells": 1800.0, "area_um2": 12000.5}


@pytest.mark.parametrize("text", ["", "{", '{"finish__design__instance__count": 5}',
                                  '{"finish__design__instance__count": 5, "finish__design__instance__area": "x"}'])
def test_design_size_refused(tmp_path, text):
    p = tmp_path / "6_report.json"
    p.write_text(text)
    with pytest.raises(fb.FigureError):
        fb.read_design_size(p)


def test_no_workdir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fb.main([]) == 2
