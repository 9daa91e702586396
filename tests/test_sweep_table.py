"""Tests of the sweep table (scripts/sweep_table.py): a recorded run read and tabled, a failed
bench run recorded as failed, a missed row marked, and every missing or garbled input refused
with nothing written."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sweep_table", ROOT / "scripts" / "sweep_table.py")
st = importlib.util.module_from_spec(spec)
sys.modules["sweep_table"] = st
spec.loader.exec_module(st)

FIGURES, INTEGERS = st.bench_figures()
GOOD = {"supply_restore_clocks": 307, "supply_code_span": 1, "temp_restore_clocks": 629,
        "temp_code_span": 0, "long_bits": 1000000, "long_errors": 0, "short_bits": 1000000,
        "short_errors": 0, "long_ber_log10": -6474.07, "short_ber_log10": -19460.2,
        "short_eye_height_mv": 1010.3, "gen1_long_bits": 1000000, "gen1_long_errors": 0,
        "gen1_eye_height_mv": 435.3, "gen1_eye_width_ui": 0.8906}
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def printed(figures):
    lines = ["model: corner x; block simulations through the sign-off header and netlist; "
             "tx_logic on the model settles at pu 9 pd 8"]
    for name in FIGURES:
        value = figures[name]
        lines.append(f"{name} = {int(value)}" if name in INTEGERS else f"{name} = {value:.4g}")
    lines.append("model: 700 s wall, 680 s CPU of its simulations")
    return "\n".join(lines) + "\n"


def write_point(folder, figures=GOOD, pu=9, pd=8):
    (folder / "model").mkdir(parents=True)
    (folder / "command.log").write_text(printed(figures))
    (folder / "model_result.json").write_text(json.dumps(
        {"corner": "x", "codes": {"pu": pu, "pd": pd, "zout_pu_ohm": 51.2, "zout_pd_ohm": 51.8},
         "figures": figures}))
    runs = {"long": {"eye_height_mv": 355.8, "eye_width_ui": 0.75},
            "short": {"eye_height_mv": figures["short_eye_height_mv"], "eye_width_ui": 0.8}}
    (folder / "model" / "model_stage.json").write_text(json.dumps({"runs": runs}))


def summary_of(figures):
    return ", ".join(f"{name}={figures[name]:.5g}" for name in FIGURES)


def write_run(tmp, name, corner, samples=0, points=None, groups=None, rows=None, status=1,
              finished=True, config="signoff/tx.toml"):
    """A recorded run as sweeps/sim.sh and signoff sim leave it. points: {folder: figures or None
    (a run that left only a failing command.log)}."""
    run_dir = tmp / name
    bench = run_dir / "spec" / "model"
    bench.mkdir(parents=True)
    command = f"signoff sim {config} model --corner {corner}" + f" --samples {samples}" * bool(samples) \
        + f" -j 1 --out {run_dir}"
    record = {"run": name, "command": command, "out": str(run_dir), "commit": COMMIT, "changed": [], "untracked": ["sweeps/corners.toml"],
              "start_utc": "2026-12-19T14:30:00Z", "end_utc": "2026-12-19T14:45:00Z",
              "wall_s": 900, "exit_status": status}
    Path(f"{run_dir}.run.json").write_text(json.dumps(record))
    points = points if points is not None else {corner: GOOD}
    for folder, figures in points.items():
        if figures is None:
            (bench / folder).mkdir()
            (bench / folder / "command.log").write_text("lane: ngspice reported 'timestep too small'\n")
        else:
            write_point(bench / folder, figures)
    groups = groups if groups is not None else {f"model {corner}": summary_of(GOOD)}
    log = [f"{label}: {text}" for label, text in groups.items()]
    log += [f"row {row}, {word}: {text}" for row, word, text in (rows or [])]
    if finished:
        log.append("Not a sign-off. Configured netlists; runs in build/sweeps/x/spec")
    Path(f"{run_dir}.log").write_text("\n".join(log) + "\n")
    return run_dir


def run_table(section, doc, *runs):
    return st.main([section, str(doc), *map(str, runs)])


def test_a_finished_corner_run_is_tabled(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf",
                   rows=[("drift_supply_restore", "met", "307 word clocks (at most 2000) at sf")])
    doc = tmp_path / "sweeps.md"
    assert run_table("corners", doc, sf) == 0
    text = doc.read_text()
    assert "| drift_supply_restore | model.supply_restore_clocks | <= 2000 word clocks | 307 | met | met |" in text
    assert "| model_long_bits | model.long_bits | >= 1000000 bits | 1000000 | met | not printed |" in text
    assert "| model_long_ber | model.long_ber_log10 | <= -12 (stretch) log10 | -6474 | met (stretch) |" in text
    assert "| sf | 9 | 8 | 51.20 | 51.80 | 355.8 / 0.750 | 1010.3 / 0.800 |" in text
    assert "Missed binding rows: none." in text and "Failed runs: none." in text
    assert "commit 0123456" in text and "680 s CPU" in text
    assert "untracked files: sweeps/corners.toml;" in text
    # The other section is left as it was.
    assert "<!-- sweep_table:mismatch:begin -->\n(not run yet)\n<!-- sweep_table:mismatch:end -->" in text


def test_a_missed_row_is_marked(tmp_path):
    bad = dict(GOOD, long_errors=3)
    fs = write_run(tmp_path, "corner_fs", "fs", points={"fs": bad},
                   groups={"model fs": summary_of(bad)})
    doc = tmp_path / "sweeps.md"
    assert run_table("corners", doc, fs) == 0
    text = doc.read_text()
    assert "| model_long_errors | model.long_errors | <= 0 bits | 3 | MISSED |" in text
    assert "Missed binding rows: model_long_errors at fs: 3 (<= 0)." in text


def test_a_failed_bench_run_is_recorded(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf", points={"sf": None},
                   groups={"model sf": "the command of bench model exited 1; see build/x/command.log"})
    doc = tmp_path / "sweeps.md"
    assert run_table("corners", doc, sf) == 1
    text = doc.read_text()
    assert "run failed" in text
    assert "Failed runs: corner_sf nominal: lane: ngspice reported 'timestep too small'." in text


def test_a_signoff_error_is_recorded(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf", finished=False, status=2, groups={})
    Path(f"{sf}.log").write_text("SIGNOFF ERROR: the configuration can't be read\n")
    doc = tmp_path / "sweeps.md"
    assert run_table("corners", doc, sf) == 1
    assert "signoff sim exited 2: SIGNOFF ERROR" in doc.read_text()


def test_mismatch_samples_with_one_failed(tmp_path):
    other = dict(GOOD, supply_restore_clocks=411, short_eye_height_mv=990.0)
    run = write_run(tmp_path, "mismatch_tt", "tt", samples=3,
                    points={"tt": GOOD, "tt_sample_1": GOOD, "tt_sample_2": other, "tt_sample_3": None},
                    groups={"model tt": summary_of(GOOD),
                            "model tt mismatch": "1 of 3 runs failed: the command of bench model exited 1"})
    doc = tmp_path / "sweeps.md"
    assert run_table("mismatch", doc, run) == 1
    text = doc.read_text()
    assert "| Quantity | Row: limit | nominal | sample 1 | sample 2 | sample 3 | spread of the 2 samples " \
           "that finished (of 3) |" in text
    assert ("| supply step: restored after (word clocks) | drift_supply_restore: <= 2000 | 307 | 307 | 411 "
            "| run failed | 307 to 411, mean 359, sigma 73.5 |") in text
    assert "| code pu | (not a row's figure) | 9 | 9 | 9 | run failed | 9 in every sample |" in text
    assert "Failed runs: mismatch_tt sample 3: lane: ngspice reported 'timestep too small'." in text


def test_every_sample_judged(tmp_path):
    bad = dict(GOOD, temp_code_span=2)
    run = write_run(tmp_path, "mismatch_tt", "tt", samples=2,
                    points={"tt": GOOD, "tt_sample_1": GOOD, "tt_sample_2": bad},
                    groups={"model tt": summary_of(GOOD),
                            "model tt mismatch": "supply_restore_clocks=307, temp_code_span=0..2(sigma 1.41)"})
    doc = tmp_path / "sweeps.md"
    assert run_table("mismatch", doc, run) == 0
    text = doc.read_text()
    assert "| 0 | 0 | **2 MISSED** | 0 to 2, mean 1, sigma 1.41 |" in text
    assert "Missed binding rows: drift_temp_hold in sample 2: 2 (<= 1)." in text


# ---------------------------------------------------------------- refused, nothing written
def refused(tmp_path, run_dir, section="corners"):
    doc = tmp_path / "sweeps.md"
    doc.write_text(st.new_doc())
    before = doc.read_text()
    assert run_table(section, doc, run_dir) == 2
    assert doc.read_text() == before


def test_a_missing_record_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    Path(f"{sf}.run.json").unlink()
    refused(tmp_path, sf)


def test_a_garbled_record_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    Path(f"{sf}.run.json").write_text('{"run": "corner_sf", "comm')
    refused(tmp_path, sf)


def test_a_missing_log_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    Path(f"{sf}.log").unlink()
    refused(tmp_path, sf)


def test_a_truncated_log_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf", finished=False, status=0)
    refused(tmp_path, sf)


def test_a_garbled_result_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    (sf / "spec/model/sf/model_result.json").write_text('{"corner": "sf", "codes": {"pu": 9')
    refused(tmp_path, sf)


def test_a_missing_result_is_refused_when_signoff_reports_values(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    (sf / "spec/model/sf/model_result.json").unlink()
    refused(tmp_path, sf)


def test_a_missing_run_folder_is_refused(tmp_path):
    run = write_run(tmp_path, "mismatch_tt", "tt", samples=2, points={"tt": GOOD, "tt_sample_1": GOOD},
                    groups={"model tt": summary_of(GOOD), "model tt mismatch": summary_of(GOOD)})
    refused(tmp_path, run, "mismatch")


@pytest.mark.parametrize("name", ["long_errors", "short_eye_height_mv"])
def test_a_figure_not_printed_is_refused(tmp_path, name):
    sf = write_run(tmp_path, "corner_sf", "sf")
    log = sf / "spec/model/sf/command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith(name)))
    refused(tmp_path, sf)


def test_a_figure_that_is_not_a_number_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    log = sf / "spec/model/sf/command.log"
    log.write_text(log.read_text().replace("long_errors = 0", "long_errors = nan"))
    refused(tmp_path, sf)


def edited_result(tmp_path, edit):
    """A written sf run whose model_result.json has gone through edit(data); returns its folder."""
    sf = write_run(tmp_path, "corner_sf", "sf")
    path = sf / "spec/model/sf/model_result.json"
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    return sf


def test_a_result_unlike_what_was_printed_is_refused(tmp_path):
    refused(tmp_path, edited_result(tmp_path, lambda d: d["figures"].update(temp_restore_clocks=630)))


@pytest.mark.parametrize("code", [64, -1, 9.0, True])
def test_a_bad_code_is_refused(tmp_path, code):
    """Codes are six bits, 0..63 (txlane/codes.py): 64, a negative, a float or a bool is refused."""
    refused(tmp_path, edited_result(tmp_path, lambda d: d["codes"].update(pu=code)))


def test_the_top_six_bit_code_is_taken(tmp_path):
    sf = edited_result(tmp_path, lambda d: d["codes"].update(pu=63))
    assert st.read_point(sf / "spec/model/sf", FIGURES, INTEGERS)["codes"]["pu"] == 63


def test_a_missing_stage_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    (sf / "spec/model/sf/model/model_stage.json").unlink()
    refused(tmp_path, sf)


def test_a_failure_count_unlike_the_folders_is_refused(tmp_path):
    run = write_run(tmp_path, "mismatch_tt", "tt", samples=2,
                    points={"tt": GOOD, "tt_sample_1": GOOD, "tt_sample_2": GOOD},
                    groups={"model tt": summary_of(GOOD),
                            "model tt mismatch": "1 of 2 runs failed: the command of bench model exited 1"})
    refused(tmp_path, run, "mismatch")


def test_a_document_without_markers_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    doc = tmp_path / "sweeps.md"
    doc.write_text("# Sweeps\n\nno markers here\n")
    assert run_table("corners", doc, sf) == 2
    assert doc.read_text() == "# Sweeps\n\nno markers here\n"


def test_a_command_that_is_no_sweep_is_refused(tmp_path):
    sf = write_run(tmp_path, "corner_sf", "sf")
    path = Path(f"{sf}.run.json")
    data = json.loads(path.read_text())
    data["command"] = data["command"].replace(" model ", " model lane ")
    path.write_text(json.dumps(data))
    refused(tmp_path, sf)


# ---------------------------------------------------------------- the lane bench (make lane-skew)
LANE_FIGURES, LANE_INTEGERS = st.bench_figures("lane")
LANE_GOOD = {"bits_compared": 1008, "bit_errors": 0, "eye_height_mv": 251.37, "eye_width_ui": 0.6406,
             "energy_pj_per_bit": 12.412, "cm_tone_mv": 14.263, "model_height_error_pct": 3.21,
             "model_width_error_pct": 1.52, "cm_pp_mv": 131.2, "cm_1g5_mv": 2.114, "cm_6g_mv": 0.913}
LANE_FORMATS = {"eye_height_mv": ".2f", "eye_width_ui": ".4f", "energy_pj_per_bit": ".3f",
                "cm_tone_mv": ".3f", "model_height_error_pct": ".2f", "model_width_error_pct": ".2f",
                "cm_pp_mv": ".2f", "cm_1g5_mv": ".3f", "cm_6g_mv": ".3f"}


def write_lane_point(folder, figures=LANE_GOOD, shown=None):
    """A lane bench run folder: command.log printed as the bench prints, lane_result.json."""
    folder.mkdir(parents=True)
    shown = dict(figures, **(shown or {}))
    lines = ["lane: corner x; codes pu 14 pd 7 from tx_logic on the model"]
    for name, value in shown.items():
        lines.append(f"{name} = {value}" if name in LANE_INTEGERS else f"{name} = {value:{LANE_FORMATS[name]}}")
    lines.append("lane: 3100 s wall, 5900 s CPU of its simulations")
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    result = dict(figures, corner="x", codes={"pu": 14, "pd": 7}, segments=[{}, {}, {}])
    (folder / "lane_result.json").write_text(json.dumps(result))


def write_lane_run(tmp, name, corner, figures=LANE_GOOD, shown=None, failed=False, status=1):
    run_dir = tmp / name
    bench = run_dir / "spec" / "lane"
    bench.mkdir(parents=True)
    command = f"signoff sim sweeps/lane_skew.toml lane --corner {corner} -j 1 --out {run_dir}"
    record = {"run": name, "command": command, "out": str(run_dir), "commit": COMMIT, "changed": [],
              "untracked": [], "start_utc": "2026-12-20T14:00:00Z", "end_utc": "2026-12-20T15:00:00Z",
              "wall_s": 3600, "exit_status": status}
    Path(f"{run_dir}.run.json").write_text(json.dumps(record))
    if failed:
        (bench / corner).mkdir()
        (bench / corner / "command.log").write_text("lane: ngspice reported 'timestep too small'\n")
        summary = "the command of bench lane exited 1; see build/x/command.log"
    else:
        write_lane_point(bench / corner, figures, shown)
        summary = ", ".join(f"{n}={figures[n]:.5g}" for n in LANE_FIGURES)
    log = [f"lane {corner}: {summary}",
           f"row cm_tone, missed on the schematic: {figures['cm_tone_mv']} mV (at most 5) at {corner}",
           "Not a sign-off. Configured netlists; runs in build/sweeps/x/spec"]
    Path(f"{run_dir}.log").write_text("\n".join(log) + "\n")
    return run_dir


def test_a_finished_lane_run_is_tabled(tmp_path):
    run = write_lane_run(tmp_path, "lane_sf_hot", "sf_hot")
    doc = tmp_path / "sweeps.md"
    assert run_table("lane_skew", doc, run) == 0
    text = doc.read_text()
    assert "Corner sf_hot: the kit's sf section" in text and "1.71 V, 100 C, high resistors and high capacitors" in text
    assert "| cm_tone | lane.cm_tone_mv | <= 5 mV | 14.26 | MISSED | missed on the schematic |" in text
    assert "| sf_hot | 14 | 7 | 3 | 131.2 | 2.114 | 0.913 |" in text
    assert "Missed binding rows: cm_tone at sf_hot: 14.26 (<= 5)." in text
    assert "5900 s CPU" in text
    assert "<!-- sweep_table:corners:begin -->\n(not run yet)\n<!-- sweep_table:corners:end -->" in text


def test_a_failed_lane_run_is_recorded(tmp_path):
    run = write_lane_run(tmp_path, "lane_fs_hot", "fs_hot", failed=True)
    doc = tmp_path / "sweeps.md"
    assert run_table("lane_skew", doc, run) == 1
    assert "Failed runs: lane_fs_hot nominal: lane: ngspice reported 'timestep too small'." in doc.read_text()


@pytest.mark.parametrize("shown", [{"cm_tone_mv": 9.917}, {"model_height_error_pct": 3.25}])
def test_a_lane_figure_unlike_what_was_printed_is_refused(tmp_path, shown):
    run = write_lane_run(tmp_path, "lane_sf_hot", "sf_hot", shown=shown)
    doc = tmp_path / "sweeps.md"
    assert run_table("lane_skew", doc, run) == 2
    assert not doc.exists()


def test_a_lane_figure_not_printed_is_refused(tmp_path):
    run = write_lane_run(tmp_path, "lane_sf_hot", "sf_hot")
    log = run / "spec" / "lane" / "sf_hot" / "command.log"
    log.write_text("".join(l for l in log.read_text().splitlines(True) if not l.startswith("cm_6g_mv")))
    doc = tmp_path / "sweeps.md"
    assert run_table("lane_skew", doc, run) == 2
    assert not doc.exists()


def test_a_lane_corner_the_configuration_lacks_is_refused(tmp_path):
    run = write_lane_run(tmp_path, "lane_sf", "sf_cold")
    doc = tmp_path / "sweeps.md"
    assert run_table("lane_skew", doc, run) == 2
    assert not doc.exists()


def test_the_printed_precision():
    assert st.printed_decimals("1.23") == pytest.approx(0.005)
    assert st.printed_decimals("1008") == pytest.approx(0.5)
    assert st.printed_decimals("1.5e-3") == pytest.approx(0.5e-4)
