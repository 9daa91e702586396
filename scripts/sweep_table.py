#!/usr/bin/env python3
"""Write a section of docs/sweeps.md from recorded sweep runs of the model bench.

Usage:
    scripts/sweep_table.py corners DOC RUN_DIR...    one run a process corner (make corners)
    scripts/sweep_table.py mismatch DOC RUN_DIR      one run with mismatch samples (make mismatch)
    scripts/sweep_table.py lane_skew DOC RUN_DIR...  the lane bench, one run a corner (make lane-skew)

A RUN_DIR is the --out folder of one `signoff sim` run that sweeps/sim.sh recorded: beside it,
RUN_DIR.run.json (the command, commit, start, end and exit status) and RUN_DIR.log (what signoff
sim printed). Inside it, spec/model/POINT/ holds each bench run: command.log (what the bench
printed), model_result.json (its codes and figures) and model/model_stage.json (the model's
noiseless eyes on both channels).

Every model.* figure that the bench prints (benches/lane/lane.py, MODEL_FIGURES) is set beside the
limits of the specification's rows on it (for the lane_skew section: every lane.* figure of the
lane bench, LANE_FIGURES, from spec/lane/POINT/lane_result.json and command.log, with the common
mode's other figures, LANE_EXTRA_FIGURES, and the codes beside them) (the [[spec]] rows of the run's configuration and of the
files it includes) and marked met or missed. signoff sim's own verdict on each row is given too
where it judged one (plain runs; it judges no mismatch sample of a row that has no samples).

A bench run that signoff sim reports as failed is recorded as failed, with its reason. A missing
or garbled input (no record, a truncated log, a result that is not JSON, a figure missing, not a
number or not what the bench printed, a run folder that the log does not account for) is refused:
the script exits non-zero and writes nothing. It exits 1 after writing the section when a bench
run failed, so that the make target fails too.

The section replaces the text between its two markers in DOC; a DOC without them is refused, and a
DOC that does not exist is started with both sections' markers.
"""
import argparse
import importlib.util
import json
import math
import re
import shlex
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txlane.codes import CODE_MAX  # noqa: E402  (codes are 0..CODE_MAX, six bits)

BENCH = "model"
LANE_BENCH = "lane"
SECTIONS = ("corners", "mismatch", "lane_skew")
SECTION_BENCH = {"corners": BENCH, "mismatch": BENCH, "lane_skew": LANE_BENCH}
RECORD_KEYS = {"run": str, "command": str, "out": str, "commit": str, "changed": list,
               "start_utc": str, "end_utc": str, "wall_s": int, "exit_status": int}
ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured|not measured)((?: on the schematic)?): (.*)$")
VALUE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
CPU_LINE = {bench: re.compile(rf"^{bench}: (\d+) s wall, (\d+) s CPU of its simulations$")
            for bench in (BENCH, LANE_BENCH)}
# What the kit's process sections do to the devices, as sweeps/device_skew.sh measured them in the
# models that signoff loads (saturation current against tt; sweeps/corners.toml gives the figures).
CORNER_WORDS = {
    "tt": "the kit's typical section",
    "sf": "the kit's sf section, fast nMOS and slow pMOS: nfet_01v8 +8.0 % and pfet_01v8 -13.3 % of "
          "saturation current on tt (sweeps/device_skew.sh)",
    "fs": "the kit's fs section, slow nMOS and fast pMOS: nfet_01v8 -8.0 % and pfet_01v8 +13.0 % of "
          "saturation current on tt (sweeps/device_skew.sh)",
}


class InputError(RuntimeError):
    """A missing or garbled input: nothing is written."""


def bench_figures(bench=BENCH):
    """The bench's figures and its whole-number figures, from the bench itself (benches/lane/lane.py:
    MODEL_FIGURES and MODEL_INTEGER_FIGURES, or LANE_FIGURES and LANE_INTEGER_FIGURES)."""
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if bench == LANE_BENCH:
        return tuple(module.LANE_FIGURES), set(module.LANE_INTEGER_FIGURES)
    return tuple(module.MODEL_FIGURES), set(module.MODEL_INTEGER_FIGURES)


def lane_extra_figures():
    """The lane bench's common-mode figures that have no row (LANE_EXTRA_FIGURES)."""
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return tuple(module.LANE_EXTRA_FIGURES)


# ---------------------------------------------------------------- the configuration's rows
def config_rows(config, root=ROOT, seen=None):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    path = (root / config) if not Path(config).is_absolute() else Path(config)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise InputError(f"{config}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{config}: {error}") from None
    included = data.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += config_rows(name, root, seen)
    for row in data.get("spec", []):
        if not isinstance(row, dict) or "name" not in row or "figure" not in row:
            raise InputError(f"{config}: a [[spec]] row lacks its name or figure: {row}")
        for key in ("min", "max"):
            if key in row and not isinstance(row[key], (int, float)):
                raise InputError(f"{config}: row {row['name']}: {key} is not a number")
        rows.append(row)
    return rows


def config_corners(config, root=ROOT, seen=None):
    """{name: corner table} of a configuration's [[corner]] entries and those of the files it
    includes."""
    path = (root / config) if not Path(config).is_absolute() else Path(config)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise InputError(f"{config}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{config}: {error}") from None
    included = data.get("include", [])
    corners = {}
    for name in [included] if isinstance(included, str) else included:
        corners.update(config_corners(name, root, seen))
    for corner in data.get("corner", []):
        if not isinstance(corner, dict) or "name" not in corner:
            raise InputError(f"{config}: a [[corner]] lacks its name: {corner}")
        corners[corner["name"]] = corner
    return corners


def corner_text(corner):
    """The process section, supply, temperature and passives of one [[corner]] entry."""
    process = corner.get("process")
    vdd, temp = corner.get("vdd"), corner.get("temp")
    if process is None or not isinstance(vdd, (int, float)) or not isinstance(temp, (int, float)):
        raise InputError(f"corner {corner.get('name')}: no process, vdd or temp")
    words = CORNER_WORDS.get(process, f"the kit's {process} section")
    passives = {None: "nominal", "high": "high", "low": "low"}
    res, cap = corner.get("res"), corner.get("cap")
    if res not in passives or cap not in passives:
        raise InputError(f"corner {corner.get('name')}: unknown res or cap {res!r} / {cap!r}")
    return (f"{words}; {fmt(float(vdd))} V, {fmt(float(temp))} C, {passives[res]} resistors and "
            f"{passives[cap]} capacitors")


def model_rows(rows, figures, bench=BENCH):
    """{figure: [rows]} for the bench's figures; every figure must have a row."""
    out = {name: [] for name in figures}
    for row in rows:
        name_bench, _, name = row["figure"].partition(".")
        if name_bench == bench:
            if name not in out:
                raise InputError(f"row {row['name']} names {row['figure']}, which the bench does not print")
            out[name].append(row)
    lacking = [name for name, found in out.items() if not found]
    if lacking:
        raise InputError("no row of the configuration names " + ", ".join(f"{bench}.{n}" for n in lacking))
    return out


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"<= {fmt(row['max'])}")
    text = " and ".join(parts) or "no limit"
    return text + " (stretch)" * bool(row.get("stretch"))


def within(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def judged(value, row):
    """'met', 'MISSED', or for a stretch row 'met (stretch)' / 'missed (stretch)'."""
    if "min" not in row and "max" not in row:
        return "no limit"
    ok = within(value, row)
    if row.get("stretch"):
        return ("met" if ok else "missed") + " (stretch)"
    return "met" if ok else "MISSED"


# ---------------------------------------------------------------- the record and signoff's log
def load_json(path, missing):
    """The JSON in path; InputError '<path>: <missing>' when it can't be read, or when it is not JSON."""
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise InputError(f"{path}: {missing}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON: {error}") from None


def read_record(run_dir, bench=BENCH):
    path = Path(str(run_dir) + ".run.json")
    record = load_json(path, "no record of the run (sweeps/sim.sh writes it)")
    if not isinstance(record, dict):
        raise InputError(f"{path}: not a record")
    for key, kind in RECORD_KEYS.items():
        if not isinstance(record.get(key), kind):
            raise InputError(f"{path}: '{key}' is missing or not a {kind.__name__}")
    if "untracked" in record and not (isinstance(record["untracked"], list)
                                      and all(isinstance(p, str) for p in record["untracked"])):
        raise InputError(f"{path}: 'untracked' is not a list of paths")
    if not re.fullmatch(r"[0-9a-f]{40}", record["commit"]):
        raise InputError(f"{path}: commit {record['commit']!r} is not a commit hash")
    record.update(parse_command(record["command"], path, bench))
    return record


def parse_command(command, where, bench=BENCH):
    """config, corner and samples of `signoff sim CONFIG model --corner C [--samples N] ...`."""
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise InputError(f"{where}: not a signoff sim command: {command!r}")
    config, rest = words[2], words[3:]
    options, benches = {}, []
    k = 0
    while k < len(rest):
        if rest[k] in ("--corner", "--samples", "-j", "--out", "--seed"):
            if k + 1 >= len(rest):
                raise InputError(f"{where}: {rest[k]} has no value in {command!r}")
            options[rest[k]] = rest[k + 1]
            k += 2
        elif rest[k].startswith("-"):
            raise InputError(f"{where}: option {rest[k]} is not one a sweep uses: {command!r}")
        else:
            benches.append(rest[k])
            k += 1
    if benches != [bench]:
        raise InputError(f"{where}: the command runs {benches}, not the bench {bench} alone")
    corner = options.get("--corner")
    if not corner or "," in corner:
        raise InputError(f"{where}: the command names no single --corner: {command!r}")
    try:
        samples = int(options.get("--samples", "0"))
        seed = int(options.get("--seed", "0"))
    except ValueError:
        raise InputError(f"{where}: --samples or --seed is not a whole number: {command!r}") from None
    return {"config": config, "corner": corner, "samples": samples, "seed": seed}


def read_sim_log(run_dir, bench=BENCH):
    """What signoff sim printed: {"groups": {label: summary}, "rows": {row: (status, text)},
    "finished": bool, "last": last line}."""
    path = Path(str(run_dir) + ".log")
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise InputError(f"{path}: no log of the run") from None
    groups, rows, finished = {}, {}, False
    for line in lines:
        match = ROW_LINE.match(line)
        if match:
            rows[match[1]] = (match[2] + match[3], match[4])
        elif line.startswith(f"{bench} ") and ": " in line:
            label, _, summary = line.partition(": ")
            groups[label] = summary
        elif line.startswith("Not a sign-off."):
            finished = True
    last = next((line for line in reversed(lines) if line.strip()), "")
    return {"groups": groups, "rows": rows, "finished": finished, "last": last, "path": path}


# ---------------------------------------------------------------- one bench run
def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            if match[1] in values:
                raise InputError(f"the bench printed {match[1]} twice")
            values[match[1]] = match[2]
    return values


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{what} is {value!r}, not a finite number")
    return float(value)


def read_point(folder, figures, integers):
    """A finished bench run: its figures, codes, eyes and runtime. Raises InputError on a
    missing or garbled file; returns None when the run left no result (it failed)."""
    folder = Path(folder)
    result_path = folder / "model_result.json"
    log_path = folder / "command.log"
    if not result_path.exists():
        return None
    try:
        result = json.loads(result_path.read_text())
        log = log_path.read_text()
    except OSError as error:
        raise InputError(f"{folder}: {error}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{result_path}: not JSON: {error}") from None
    if not isinstance(result, dict) or not isinstance(result.get("figures"), dict) \
            or not isinstance(result.get("codes"), dict):
        raise InputError(f"{result_path}: no figures or codes")
    printed = printed_values(log)
    out = {}
    for name in figures:
        if name not in printed:
            raise InputError(f"{log_path}: the bench printed no {name}")
        if name not in result["figures"]:
            raise InputError(f"{result_path}: no figure {name}")
        try:
            shown = float(printed[name])
        except ValueError:
            raise InputError(f"{log_path}: {name} = {printed[name]!r} is not a number") from None
        value = finite(result["figures"][name], f"{result_path}: {name}")
        if not math.isfinite(shown):
            raise InputError(f"{log_path}: {name} = {printed[name]!r} is not finite")
        if name in integers:
            if value != int(value) or shown != value:
                raise InputError(f"{folder}: {name} is {value!r} in the result and {printed[name]} "
                                 "as printed, not one count")
            value = int(value)
        elif abs(shown - value) > 5e-4 * abs(value) + 1e-12:
            raise InputError(f"{folder}: {name} is {value!r} in the result and {printed[name]} as printed")
        out[name] = value
    codes = {}
    for side in ("pu", "pd"):
        code = result["codes"].get(side)
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
            raise InputError(f"{result_path}: code {side} is {code!r}, not a code 0 to {CODE_MAX}")
        codes[side] = code
    for side in ("zout_pu_ohm", "zout_pd_ohm"):
        codes[side] = finite(result["codes"].get(side), f"{result_path}: {side}")
    stage_path = folder / "model" / "model_stage.json"
    stage = load_json(stage_path, "missing")
    eyes = {}
    for channel in ("long", "short"):
        run = (stage.get("runs") or {}).get(channel)
        if not isinstance(run, dict):
            raise InputError(f"{stage_path}: no million-bit run on the {channel} channel")
        eyes[channel] = {"height_mv": finite(run.get("eye_height_mv"), f"{stage_path}: {channel} eye height"),
                         "width_ui": finite(run.get("eye_width_ui"), f"{stage_path}: {channel} eye width")}
    if abs(eyes["short"]["height_mv"] - out["short_eye_height_mv"]) > 5e-4 * abs(out["short_eye_height_mv"]) + 1e-9:
        raise InputError(f"{folder}: the short eye height differs between the stage and the result")
    return {"figures": out, "codes": codes, "eyes": eyes, "runtime": runtime(log, BENCH)}


def runtime(log, bench):
    """(wall, CPU) seconds that the bench printed last, or None."""
    cpu = None
    for line in log.splitlines():
        match = CPU_LINE[bench].match(line)
        if match:
            cpu = (int(match[1]), int(match[2]))
    return cpu


def printed_decimals(text):
    """Half a unit of the last printed digit of a number as printed (0.005 for '1.23')."""
    mantissa = text.lower().split("e")[0]
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    exponent = int(text.lower().split("e")[1]) if "e" in text.lower() else 0
    return 0.5 * 10.0 ** (exponent - decimals)


def read_lane_point(folder, figures, integers):
    """A finished run of the lane bench: its figures (LANE_FIGURES and LANE_EXTRA_FIGURES, each
    as printed and as in lane_result.json), its codes, segments and runtime. Raises InputError on
    a missing or garbled file; returns None when the run left no result (it failed)."""
    folder = Path(folder)
    result_path = folder / "lane_result.json"
    log_path = folder / "command.log"
    if not result_path.exists():
        return None
    try:
        result = json.loads(result_path.read_text())
        log = log_path.read_text()
    except OSError as error:
        raise InputError(f"{folder}: {error}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{result_path}: not JSON: {error}") from None
    if not isinstance(result, dict) or not isinstance(result.get("codes"), dict) \
            or not isinstance(result.get("segments"), list):
        raise InputError(f"{result_path}: no codes or segments")
    printed = printed_values(log)
    out = {}
    for name in tuple(figures) + lane_extra_figures():
        if name not in printed:
            raise InputError(f"{log_path}: the bench printed no {name}")
        if name not in result:
            raise InputError(f"{result_path}: no figure {name}")
        try:
            shown = float(printed[name])
        except ValueError:
            raise InputError(f"{log_path}: {name} = {printed[name]!r} is not a number") from None
        if not math.isfinite(shown):
            raise InputError(f"{log_path}: {name} = {printed[name]!r} is not finite")
        value = finite(result[name], f"{result_path}: {name}")
        if name in integers:
            if value != int(value) or shown != value:
                raise InputError(f"{folder}: {name} is {value!r} in the result and {printed[name]} "
                                 "as printed, not one count")
            value = int(value)
        elif abs(shown - value) > printed_decimals(printed[name]) + 1e-12:
            raise InputError(f"{folder}: {name} is {value!r} in the result and {printed[name]} as printed")
        out[name] = value
    codes = {}
    for side in ("pu", "pd"):
        code = result["codes"].get(side)
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
            raise InputError(f"{result_path}: code {side} is {code!r}, not a code 0 to {CODE_MAX}")
        codes[side] = code
    return {"figures": out, "codes": codes, "segments": len(result["segments"]),
            "runtime": runtime(log, LANE_BENCH)}


def failure_reason(folder, summary):
    """The reason a bench run failed: the last line of its command.log, else signoff's summary."""
    log = Path(folder) / "command.log"
    if log.exists():
        lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
        if lines:
            return lines[-1]
    return summary or "no reason printed"


def point_folders(record, run_dir):
    """[(label, folder name, seed)] that the run's command asks for, in order: the plain run
    (the bench's rows have no samples) and then each sample's."""
    corner, samples, seed = record["corner"], record["samples"], record["seed"]
    points = [("nominal", corner, None)]
    for k in range(samples):
        number = abs(seed) % 100_000 * 10_000 + k + 1
        points.append((f"sample {number}", f"{corner}_sample_{number}", number))
    return points


SUMMARY_ITEM = re.compile(r"\w+=(none|[-+0-9.e]+(\.\.[-+0-9.e]+\(sigma [^)]*\))?)")


def gave_values(summary):
    """True when signoff sim's summary of a group of runs lists figures (every run gave its
    values), False when it reports a failed run or no figure."""
    items = summary.split(", ")
    if items and " and " in items[-1] and items[-1].endswith(" more"):
        items[-1] = items[-1].rsplit(" and ", 1)[0]
    return bool(summary) and all(SUMMARY_ITEM.fullmatch(item) for item in items)


def read_run(run_dir, figures, integers, bench=BENCH):
    """A recorded run: its record, signoff's log and each bench run it asked for."""
    run_dir = Path(run_dir)
    record = read_record(run_dir, bench)
    sim = read_sim_log(run_dir, bench)
    if (ROOT / record["out"]).resolve() != run_dir.resolve():
        raise InputError(f"{run_dir}: the record's --out is {record['out']}, another folder")
    run = {"dir": run_dir, "record": record, "sim": sim, "points": []}
    if not sim["finished"]:
        if record["exit_status"] == 0:
            raise InputError(f"{sim['path']}: truncated (no closing line) though signoff sim exited 0")
        run["failed"] = f"signoff sim exited {record['exit_status']}: {sim['last']}"
        return run
    bench_dir = run_dir / "spec" / bench
    expected = point_folders(record, run_dir)
    names = {name for _, name, _ in expected}
    present = {p.name for p in bench_dir.iterdir() if p.is_dir()} if bench_dir.is_dir() else set()
    if present - names:
        raise InputError(f"{bench_dir}: runs that the command did not ask for: {sorted(present - names)}")
    corner = record["corner"]
    groups = {}
    for label, name, seed in expected:
        groups.setdefault(f"{bench} {corner}" + " mismatch" * bool(seed), []).append((label, name, seed))
    for group, members in groups.items():
        if group not in sim["groups"]:
            raise InputError(f"{sim['path']}: no summary line for '{group}'")
        summary = sim["groups"][group]
        said_failed = not gave_values(summary)
        found = []
        for label, name, seed in members:
            folder = bench_dir / name
            reader = read_lane_point if bench == LANE_BENCH else read_point
            point = reader(folder, figures, integers) if folder.is_dir() else None
            if point is not None:
                point.update(label=label, seed=seed)
            found.append((label, seed, folder, point))
        lacking = sum(point is None for *_, point in found)
        if not said_failed and lacking:
            raise InputError(f"{bench_dir}: {lacking} run(s) of '{group}' left no {bench}_result.json, "
                             "though signoff sim reports no failure")
        if said_failed and len(members) == 1:
            label, seed, folder, _ = found[0]
            run["points"].append({"label": label, "seed": seed,
                                  "failed": failure_reason(folder, summary) if lacking else summary})
            continue
        if said_failed:
            count = re.match(r"(\d+) of (\d+) runs failed: ", summary)
            if not count or int(count[2]) != len(members) or int(count[1]) != lacking:
                raise InputError(f"{sim['path']}: '{group}' reports '{summary[:80]}', but {lacking} of "
                                 f"{len(members)} runs left no result")
        for label, seed, folder, point in found:
            run["points"].append(point if point is not None else
                                 {"label": label, "seed": seed, "failed": failure_reason(folder, summary)})
    run["points"].sort(key=lambda p: (p["seed"] or 0))
    return run


# ---------------------------------------------------------------- the tables
def fmt(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def run_lines(run):
    rec = run["record"]
    changed = ", ".join(rec["changed"]) if rec["changed"] else "none"
    if "untracked" not in rec:
        untracked = "not recorded"
    else:
        untracked = ", ".join(rec["untracked"]) if rec["untracked"] else "none"
    lines = [f"- `{rec['command']}` (sweeps/sim.sh {rec['run']}), commit {rec['commit'][:7]}; tracked "
             f"files differing from it when the run started: {changed}; untracked files: {untracked}; "
             f"{rec['start_utc']} to {rec['end_utc']}, "
             f"{rec['wall_s']} s wall; signoff sim exit status {rec['exit_status']} (non-zero while a "
             "row of the bench is missed or a run failed)."]
    if "failed" in run:
        lines.append(f"  - FAILED: {run['failed']}")
    for point in run["points"]:
        if "failed" in point:
            lines.append(f"  - {point['label']}: FAILED: {point['failed']}")
        elif point["runtime"]:
            wall, cpu = point["runtime"]
            lines.append(f"  - {point['label']}: the bench printed {wall} s wall, {cpu} s CPU of its simulations.")
    return lines


SOURCE = ("Every figure below comes from the model (the lane's bit-by-bit model with tx_logic in "
          "Icarus), whose tables and step responses come from block simulations at the run's corner "
          "of tx_sst_half extracted from its layout (capacitance only) and of the other cells' "
          "schematics with estimated wire loads, as signoff/tx.toml configures them: \"model, with "
          "tx_sst_half extracted\".")


def corners_section(runs, rows, figures):
    lines = ["## Process corners sf and fs (model)", "",
             "`make corners`: the model bench (benches/lane/lane.py --bench model, as signoff/tx.toml "
             "configures bench model) at the skewed process corners of sweeps/corners.toml, which "
             "includes signoff/tx.toml unchanged and adds them. " + SOURCE, ""]
    corners = []
    for run in runs:
        rec = run["record"]
        corners.append(rec["corner"])
        lines.append(f"Corner {rec['corner']}: {CORNER_WORDS.get(rec['corner'], 'process ' + rec['corner'])}; "
                     "1.8 V, 27 C, nominal resistors and capacitors.")
        lines += run_lines(run)
        lines.append("")
    lines.append("Limits: the specification's rows on each figure. \"MISSED\" marks a binding row that a "
                 "figure misses; a stretch row gates nothing. signoff sim's verdict is its own judgement "
                 "of the row at that corner; it says \"on the schematic\" because the bench holds cells "
                 "simulated from their schematics (every cell but the drawn ones).")
    lines.append("")
    table, misses = row_table(runs, rows, figures, corners, BENCH)
    lines += table
    lines.append("")
    lines.append("Beside the rows (not a row's figure): the codes that tx_logic settles at on the model, "
                 "the model's impedance at those codes, and the noiseless PRBS31 eyes of the million-bit "
                 "runs (eye height at the best delay, width the open span of delays).")
    lines.append("")
    head = ["Corner", "pu", "pd", "Zout pu (ohm)", "Zout pd (ohm)", "long eye (mV / UI)", "short eye (mV / UI)"]
    lines += ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for run in runs:
        corner = run["record"]["corner"]
        point = run["points"][0] if run["points"] else None
        if "failed" in run or point is None or "failed" in point:
            lines.append(f"| {corner} | run failed | | | | | |")
            continue
        c, e = point["codes"], point["eyes"]
        lines.append(f"| {corner} | {c['pu']} | {c['pd']} | {c['zout_pu_ohm']:.2f} | {c['zout_pd_ohm']:.2f} | "
                     f"{e['long']['height_mv']:.1f} / {e['long']['width_ui']:.3f} | "
                     f"{e['short']['height_mv']:.1f} / {e['short']['width_ui']:.3f} |")
    lines.append("")
    failures = failure_lines(runs)
    lines.append("Missed binding rows: " + ("; ".join(misses) if misses else "none") + ".")
    lines.append("Failed runs: " + ("; ".join(failures) if failures else "none") + ".")
    return lines


LANE_SOURCE = ("Every figure below comes from the transistor lane (benches/lane/lane.py --bench lane, "
               "as signoff/tx.toml configures bench lane): tx_sst_half, tx_clkbuf, tx_mux4to1 and "
               "tx_predrv extracted from their layouts (capacitance only), the other cells' schematics with estimated wire loads and the lane "
               "top's route and dummy loads, at the codes that tx_logic settles at on the model at the "
               "run's corner, PRBS7 through the pads and the long channel: \"transistor lane, with "
               "the drawn blocks extracted\".")


def lane_skew_section(runs, rows, figures):
    lines = ["## The transistor lane at the skewed corners, slow environment (transistor lane)", "",
             "`make lane-skew`: the lane bench at the corners of sweeps/lane_skew.toml, which includes "
             "signoff/tx.toml unchanged and adds the kit's skewed process sections at the slow "
             "corner's supply, temperature and passives. " + LANE_SOURCE, ""]
    corners = []
    for run in runs:
        rec = run["record"]
        corners.append(rec["corner"])
        table = config_corners(rec["config"]).get(rec["corner"])
        if table is None:
            raise InputError(f"{rec['config']} has no corner {rec['corner']}")
        lines.append(f"Corner {rec['corner']}: {corner_text(table)}.")
        lines += run_lines(run)
        lines.append("")
    lines.append("Limits: the specification's rows on each figure. \"MISSED\" marks a binding row that a "
                 "figure misses; a stretch row gates nothing. signoff sim's verdict is its own judgement "
                 "of the row at that corner; it says \"on the schematic\" because the bench holds cells "
                 "simulated from their schematics (every cell but the drawn ones).")
    lines.append("")
    table, misses = row_table(runs, rows, figures, corners, LANE_BENCH)
    lines += table
    lines.append("")
    lines.append("Beside the rows (not a row's figure): the codes that tx_logic settles at on the model "
                 "and drives the lane with, the segments run, and the common mode at the pads over the "
                 "compared bits: its largest peak-to-peak over the segments and its largest DFT "
                 "amplitudes at 1.5 and 6 GHz (cm_tone_mv above is the one at 3 GHz).")
    lines.append("")
    head = ["Corner", "pu", "pd", "segments", "cm p-p (mV)", "cm at 1.5 GHz (mV)", "cm at 6 GHz (mV)"]
    lines += ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for run in runs:
        corner = run["record"]["corner"]
        point = run["points"][0] if run["points"] else None
        if "failed" in run or point is None or "failed" in point:
            lines.append(f"| {corner} | run failed | | | | | |")
            continue
        c, f = point["codes"], point["figures"]
        lines.append(f"| {corner} | {c['pu']} | {c['pd']} | {point['segments']} | {fmt(f['cm_pp_mv'])} | "
                     f"{fmt(f['cm_1g5_mv'])} | {fmt(f['cm_6g_mv'])} |")
    lines.append("")
    failures = failure_lines(runs)
    lines.append("Missed binding rows: " + ("; ".join(misses) if misses else "none") + ".")
    lines.append("Failed runs: " + ("; ".join(failures) if failures else "none") + ".")
    return lines


def row_table(runs, rows, figures, corners, bench):
    """The table of the specification's rows on the runs' figures (one column group a corner) and
    the list of the binding rows that a figure misses."""
    head = ["Row", "Figure", "Limit"]
    for corner in corners:
        head += [corner, f"{corner}: judged", f"{corner}: signoff sim"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    misses = []
    for name in figures:
        for row in rows[name]:
            cells = [row["name"], f"{bench}.{name}",
                     limit_text(row) + (f" {row['unit']}" if row.get("unit") else "")]
            for run in runs:
                point = run["points"][0] if run["points"] else None
                if "failed" in run or point is None or "failed" in point:
                    cells += ["run failed", "-", "-"]
                    continue
                value = point["figures"][name]
                verdict = judged(value, row)
                if verdict == "MISSED":
                    misses.append(f"{row['name']} at {run['record']['corner']}: {fmt(value)} "
                                  f"({limit_text(row)})")
                said = run["sim"]["rows"].get(row["name"], ("not printed", ""))[0]
                cells += [fmt(value), verdict, said]
            lines.append("| " + " | ".join(cells) + " |")
    return lines, misses


def failure_lines(runs):
    out = []
    for run in runs:
        if "failed" in run:
            out.append(f"{run['record']['run']}: {run['failed']}")
        for point in run["points"]:
            if "failed" in point:
                out.append(f"{run['record']['run']} {point['label']}: {point['failed']}")
    return out


MISMATCH_QUANTITIES = [
    ("code pu", lambda p: p["codes"]["pu"], None),
    ("code pd", lambda p: p["codes"]["pd"], None),
    ("model Zout pu at the codes (ohm)", lambda p: p["codes"]["zout_pu_ohm"], None),
    ("model Zout pd at the codes (ohm)", lambda p: p["codes"]["zout_pd_ohm"], None),
    ("supply step: restored after (word clocks)", lambda p: p["figures"]["supply_restore_clocks"], "supply_restore_clocks"),
    ("supply step: code span (steps)", lambda p: p["figures"]["supply_code_span"], "supply_code_span"),
    ("temperature ramp: longest run off (word clocks)", lambda p: p["figures"]["temp_restore_clocks"], "temp_restore_clocks"),
    ("temperature ramp: code span (steps)", lambda p: p["figures"]["temp_code_span"], "temp_code_span"),
    ("PRBS31 long: bits", lambda p: p["figures"]["long_bits"], "long_bits"),
    ("PRBS31 long: errors", lambda p: p["figures"]["long_errors"], "long_errors"),
    ("PRBS31 short: bits", lambda p: p["figures"]["short_bits"], "short_bits"),
    ("PRBS31 short: errors", lambda p: p["figures"]["short_errors"], "short_errors"),
    ("long eye height, noiseless (mV)", lambda p: p["eyes"]["long"]["height_mv"], None),
    ("long eye width, noiseless (UI)", lambda p: p["eyes"]["long"]["width_ui"], None),
    ("short eye height, noiseless (mV)", lambda p: p["figures"]["short_eye_height_mv"], "short_eye_height_mv"),
    ("short eye width, noiseless (UI)", lambda p: p["eyes"]["short"]["width_ui"], None),
    ("long BER estimate (log10)", lambda p: p["figures"]["long_ber_log10"], "long_ber_log10"),
    ("short BER estimate (log10)", lambda p: p["figures"]["short_ber_log10"], "short_ber_log10"),
    ("PRBS31 at 1.5 Gb/s, long: bits", lambda p: p["figures"]["gen1_long_bits"], "gen1_long_bits"),
    ("PRBS31 at 1.5 Gb/s, long: errors", lambda p: p["figures"]["gen1_long_errors"], "gen1_long_errors"),
    ("1.5 Gb/s eye height, noiseless (mV)", lambda p: p["figures"]["gen1_eye_height_mv"], "gen1_eye_height_mv"),
    ("1.5 Gb/s eye width, noiseless (1.5 Gb/s UI)", lambda p: p["figures"]["gen1_eye_width_ui"], "gen1_eye_width_ui"),
]


def spread_text(values):
    """min to max, mean and sigma of the samples' values; one value when they are all the same."""
    if len(set(values)) == 1:
        return f"{fmt(values[0])} in every sample"
    text = f"{fmt(min(values))} to {fmt(max(values))}, mean {statistics.fmean(values):.4g}"
    return text + f", sigma {statistics.stdev(values):.3g}"


def mismatch_section(run, rows, figures):
    rec = run["record"]
    lines = ["## Mismatch of the whole driver at tt (model)", "",
             f"`make mismatch`: the model bench at {rec['corner']} (1.8 V, 27 C) with "
             f"{rec['samples']} mismatch samples: signoff sim runs the bench once a sample, each with "
             "its own fixed seed (the kit's mismatch models in every block simulation of that run), "
             "and once without mismatch (\"nominal\") for the bench's rows, which have no samples. "
             "Every simulation of a sample gets that sample's seed; the bench's decks hold different "
             "circuits, and nothing here shows that two decks draw the same mismatch for the same "
             "device. The model's comparator keeps its stated offset (one sigma, positive) and noise "
             "in every run. " + SOURCE, ""]
    lines += run_lines(run)
    lines.append("")
    covered = {fig for _, _, fig in MISMATCH_QUANTITIES if fig}
    if set(figures) - covered:
        raise InputError(f"the mismatch table has no line for {sorted(set(figures) - covered)}")
    good = [p for p in run["points"] if "failed" not in p]
    samples = [p for p in good if p["seed"]]
    head = ["Quantity", "Row: limit"] + [p["label"] for p in run["points"]] + [
        f"spread of the {len(samples)} samples that finished (of {rec['samples']})"]
    lines += ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    misses = []
    for title, get, fig in MISMATCH_QUANTITIES:
        row_list = rows[fig] if fig else []
        cells = [title, "; ".join(f"{r['name']}: {limit_text(r)}" for r in row_list) or "(not a row's figure)"]
        for point in run["points"]:
            if "failed" in point:
                cells.append("run failed")
                continue
            value = get(point)
            text = fmt(value)
            for row in row_list:
                if judged(value, row) == "MISSED":
                    text = f"**{text} MISSED**"
                    misses.append(f"{row['name']} in {point['label']}: {fmt(value)} ({limit_text(row)})")
            cells.append(text)
        cells.append(spread_text([get(p) for p in samples]) if samples else "no sample finished")
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    lines.append("Each figure is judged against the specification's rows on it (MISSED: a binding row "
                 "missed; a stretch row gates nothing). signoff sim judges the rows on the nominal run "
                 "alone, since they have no samples; it printed:")
    said = [(row["name"], run["sim"]["rows"].get(row["name"])) for name in figures for row in rows[name]]
    lines += [f"- {name}: {verdict[0]}: {verdict[1]}" for name, verdict in said if verdict] or [
        "- (no verdict on these rows was printed)"]
    lines.append("")
    failures = failure_lines([run])
    lines.append("Missed binding rows: " + ("; ".join(misses) if misses else "none") + ".")
    lines.append("Failed runs: " + ("; ".join(failures) if failures else "none") + ".")
    return lines


# ---------------------------------------------------------------- the document
def markers(section):
    return f"<!-- sweep_table:{section}:begin -->", f"<!-- sweep_table:{section}:end -->"


DOC_HEAD = """# Sweeps on the model and the lane

Longer runs than the sign-off makes, recorded here with their failures: the model bench at the
skewed process corners sf and fs, and at typical with mismatch samples; the transistor lane at the
skewed process corners with the slow corner's supply, temperature and passives. They are not a
sign-off: `make corners`, `make mismatch` and `make lane-skew` run them (not part of `make test`),
and scripts/sweep_table.py writes each section from the run's own record (build/sweeps/, not
committed).
"""


def replace_section(text, section, body):
    begin, end = markers(section)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise InputError(f"the document lacks one pair of markers {begin} ... {end}")
    head, _, rest = text.partition(begin)
    _, _, tail = rest.partition(end)
    return head + begin + "\n" + body.rstrip("\n") + "\n" + end + tail


def new_doc():
    parts = [DOC_HEAD]
    for section in SECTIONS:
        begin, end = markers(section)
        parts.append(f"{begin}\n(not run yet)\n{end}\n")
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("section", choices=SECTIONS)
    parser.add_argument("doc", type=Path)
    parser.add_argument("runs", nargs="+", type=Path)
    args = parser.parse_args(argv)
    bench = SECTION_BENCH[args.section]
    try:
        figures, integers = bench_figures(bench)
        runs = [read_run(r, figures, integers, bench) for r in args.runs]
        configs = {run["record"]["config"] for run in runs}
        rows = None
        for config in sorted(configs):
            found = model_rows(config_rows(config), figures, bench)
            if rows is not None and found != rows:
                raise InputError("the runs' configurations hold different rows on the bench's figures")
            rows = found
        if args.section == "corners":
            body = corners_section(runs, rows, figures)
        elif args.section == "lane_skew":
            body = lane_skew_section(runs, rows, figures)
        else:
            if len(runs) != 1 or runs[0]["record"]["samples"] < 2:
                raise InputError("the mismatch section takes one run with --samples 2 or more")
            body = mismatch_section(runs[0], rows, figures)
        text = args.doc.read_text() if args.doc.exists() else new_doc()
        text = replace_section(text, args.section, "\n".join(body))
    except InputError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 2
    args.doc.write_text(text)
    failures = failure_lines(runs)
    print(f"sweep_table: wrote the {args.section} section of {args.doc}"
          + (f"; {len(failures)} failed run(s): " + "; ".join(failures) if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
