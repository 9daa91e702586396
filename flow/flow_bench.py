#!/usr/bin/env python3
"""The logic's flow bench (command bench `flow`, no corners).

Runs the kit's stock OpenROAD flow on tx_logic (flow/run_flow.sh, flow/config.mk) in a fresh work
folder, then times the routed design (6_final.odb with the flow's 6_final.spef) with the design's
SDC (flow/tx_logic.sdc), one Liberty corner loaded at a time (flow/sta_corner.tcl in openroad),
with the clock tree the flow built (propagated clocks). Prints "name = number" lines:

  route_violations              detailedroute__route__drc_errors from logs/.../5_2_route.json
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                                worst slack over all paths, one corner loaded
  crossing_setup_slack_slow_ns, crossing_hold_slack_slow_ns, crossing_setup_slack_fast_ns,
  crossing_hold_slack_fast_ns   worst slack to d[15:0] against tx_mux16to4's capture window
                                (the slow corner against the ss window, the fast one against ff)
  load_period_ns, word_period_ns  the periods of clocks ld and wclk as the timer holds them
  derate_pct                    the smallest of the early and late, cell and net derates, read
                                back from the SDC that the timer writes (write_sdc)
  cells, area_um2               instance count and area of the routed design (6_report.json)

Exits non-zero when the flow or a timing run fails, or a figure is missing or garbled.
Work folder: --workdir, else $SIGNOFF_DIR/flow; nothing is reused from an earlier run.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# The Liberty file of each corner, as in flow/config.mk.
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STA_FIGURES = ("setup_slack", "hold_slack", "crossing_setup_slack", "crossing_hold_slack",
               "load_period", "word_period", "done")


class FigureError(Exception):
    """A report is missing, truncated or garbled."""


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FigureError(f"{what}: not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FigureError(f"{what}: not a finite number: {text!r}")
    return value


def _load_json(path, why_missing):
    """A flow report's JSON; FigureError when the file is missing (why_missing) or garbled."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing ({why_missing})")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise FigureError(f"{path}: garbled JSON: {err}") from None


def read_route_violations(path):
    """detailedroute__route__drc_errors from the flow's 5_2_route.json."""
    data = _load_json(path, "detailed route did not finish")
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or key not in data:
        raise FigureError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: {key} is not a count: {value!r}")
    return value


def read_sta_figures(text, corner):
    """The "tx_figure NAME VALUE" lines of flow/sta_corner.tcl; every one must be there once."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^tx_figure\s+(\S+)\s+(\S+)\s*$", line)
        if not m:
            continue
        name, value = m.groups()
        if name not in STA_FIGURES:
            raise FigureError(f"{corner}: unknown figure {name!r}")
        if name in found:
            raise FigureError(f"{corner}: figure {name} printed twice")
        found[name] = _number(value, f"{corner} {name}")
    missing = [n for n in STA_FIGURES if n not in found]
    if missing:
        raise FigureError(f"{corner}: timing output lacks {', '.join(missing)} (truncated run?)")
    del found["done"]
    return found


def read_derate_pct(sdc_text):
    """The smallest derate, in percent, over early and late, cell and net delays, from the SDC
    that OpenSTA writes back (set_timing_derate lines). Each of the four must be there."""
    factors = {}
    for line in sdc_text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        try:
            value = float(words[-1])
        except ValueError:
            raise FigureError(f"set_timing_derate without a factor: {line!r}") from None
        sides = [s for s in ("early", "late") if f"-{s}" in words]
        if len(sides) != 1:
            raise FigureError(f"set_timing_derate line not understood: {line!r}")
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in words]
        if "-cell_check" in words:
            continue
        if not kinds:   # no type named: cell and net delays alike (OpenSTA's write_sdc merges them)
            kinds = ["cell_delay", "net_delay"]
        for kind in kinds:
            factors.setdefault((sides[0], kind), []).append(value)
    pct = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise FigureError(f"no {side} {kind} derate in the written SDC")
            for value in factors[(side, kind)]:
                pct.append((1.0 - value) * 100.0 if side == "early" else (value - 1.0) * 100.0)
    return min(pct)


def read_design_size(path):
    """Instance count and area (um2) of the finished design from the flow's 6_report.json."""
    data = _load_json(path, "final report did not run")
    out = {}
    for name, key in (("cells", "finish__design__instance__count"),
                      ("area_um2", "finish__design__instance__area")):
        if not isinstance(data, dict) or key not in data:
            raise FigureError(f"{path}: no {key}")
        out[name] = _number(data[key], f"{path} {key}")
    return out


def run_flow(work, log):
    env = dict(os.environ)
    with open(log, "w") as fh:
        proc = subprocess.run([str(FLOW_DIR / "run_flow.sh"), str(work)], stdout=fh,
                              stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if proc.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise RuntimeError("the flow failed (exit %d); last lines of %s:\n%s"
                           % (proc.returncode, log, "\n".join(tail)))


def run_sta(corner, results, work):
    lib = LIB_DIR / CORNER_LIBS[corner]
    env = dict(os.environ, TX_CORNER=corner, TX_LIB=str(lib), TX_ODB=str(results / "6_final.odb"),
               TX_SPEF=str(results / "6_final.spef"), TX_SDC=str(FLOW_DIR / "tx_logic.sdc"),
               TX_FLOW_DIR=str(FLOW_DIR),
               TX_REPORT=str(work / f"sta_{corner}.rpt"), TX_SDC_OUT=str(work / f"sta_{corner}.sdc"))
    return subprocess.Popen(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(FLOW_DIR / "sta_corner.tcl")], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=env, cwd=work)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", help="work folder (default $SIGNOFF_DIR/flow)")
    args = ap.parse_args(argv)
    if args.workdir:
        work = Path(args.workdir).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        print("flow_bench: give --workdir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    flow_home = os.environ.get("FLOW_HOME", "")
    if flow_home and str(work).startswith(str(Path(flow_home).resolve())):
        print("flow_bench: the work folder must not be under FLOW_HOME", file=sys.stderr)
        return 2
    if work.exists():
        shutil.rmtree(work)   # nothing is reused from an earlier run
    work.mkdir(parents=True)

    start = time.monotonic()
    try:
        run_flow(work, work / "flow.log")
        minutes = (time.monotonic() - start) / 60.0
        results = work / "results/sky130hd/tx_logic/base"
        logs = work / "logs/sky130hd/tx_logic/base"
        figures = {"route_violations": read_route_violations(logs / "5_2_route.json")}
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FigureError(f"{results / name}: missing")
        procs = {c: run_sta(c, results, work) for c in ("slow", "fast")}
        outs = {}
        for corner, proc in procs.items():
            text, _ = proc.communicate()
            (work / f"sta_{corner}.log").write_text(text)
            if proc.returncode != 0:
                raise RuntimeError(f"timing at the {corner} corner failed (exit {proc.returncode}):\n"
                                   + "\n".join(text.splitlines()[-20:]))
            outs[corner] = read_sta_figures(text, corner)
        for corner in ("slow", "fast"):
            for name in ("setup_slack", "hold_slack", "crossing_setup_slack", "crossing_hold_slack"):
                figures[f"{name}_{corner}_ns"] = outs[corner][name]
        for name in ("load_period", "word_period"):
            values = {outs[c][name] for c in outs}
            if len(values) != 1:
                raise FigureError(f"{name} differs between the corners: {sorted(values)}")
            figures[f"{name}_ns"] = values.pop()
        derates = []
        for corner in ("slow", "fast"):
            sdc = work / f"sta_{corner}.sdc"
            if not sdc.is_file():
                raise FigureError(f"{sdc}: missing")
            derates.append(read_derate_pct(sdc.read_text()))
        figures["derate_pct"] = min(derates)
        figures.update(read_design_size(logs / "6_report.json"))
    except (FigureError, RuntimeError, OSError) as err:
        print(f"flow_bench: {err}", file=sys.stderr)
        return 1
    figures["flow_minutes"] = minutes
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    from txlane.spice import print_cpu
    try:
        code = main()
    finally:
        print_cpu("flow")    # OpenROAD, Yosys and their children, waited for by make
    sys.exit(code)
