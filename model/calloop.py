"""Closed calibration loop: tx_logic (rtl/) in Icarus, driven by cocotb, against a comparator object.

    run(workdir, comparator, scenario) -> dict

comparator = {"factory": "package.module:callable", "args": {...}}. Inside the cocotb process the
harness calls callable(**args) once; the object's decide(pu, pd, cal_pd, en, t_ns, t_change_ns)
is called at each rising cmp_clk edge and must return 0 or 1; the harness drives cmp_out with the
answer 1 ns later. Any exception in the factory or in decide() fails the run. decide()'s en is the
replica's enable, tx_logic's rep_en (the lane's en enables the driver); an object that has
replica_enable(t_ns, rep_en) is also told each change of rep_en (the model's comparator models the
replica's wake-up with it).
decide()'s pu and pd arguments are the REPLICA's codes, tx_logic's rpu and rpd outputs (the
signature keeps its names): the comparator answers for tx_replica, which gets the search and
probe codes. t_ns is the time of the cmp_clk edge, t_change_ns the time of the last change of
rpu, rpd, cal_pd or rep_en. tx_logic's pu and pd outputs are the DRIVER's codes (the held codes).

scenario (unknown keys are refused):
  word_clocks        run length in word clocks after the reset is released (required)
  reset_word_clocks  word clocks with rst held high at the start (default 8)
  registers          [[addr, value], ...] written from word clock 2 (the first the port takes after
                     the reset), in order, each with reg_we high for one word clock and low for the
                     next (a write is made once per rising reg_we); [addr, value, wclk] is written
                     at word clock wclk (at least 2) instead (addr 0..15). A write at word clock n
                     is launched 1 ns after the rising wclk edge in word clock n, as a host launches
                     it, sampled at the falling edge after, and takes effect at the rising edge in
                     word clock n + 1
  user_word          the user_word input from the start (default 0)
  user_words         [[wclk, value], ...] later changes of user_word, launched as the writes are
  capture_words      M: the harness records M consecutive d values, and post with each (default 0)
  capture_from       "cal_done" (default: from the first rising ld edge after cal_done rises), a
                     word clock number, or "send": from the first d word of data after the write
                     of LINK (address 6) with send = 1 (the scenario must make one): the first half
                     of the first word that tx_mode's word register holds outside electrical idle
                     after that write; d and post are read at each rising ld edge, half an ld
                     period after the falling ld edge that launched them
  cmp_out_initial    cmp_out before the first decision (default 0)
  samples            [wclk, ...]: the outputs are read in the middle of each of these word clocks
  cmp_stuck_after    {"wclk": N, "value": 0 or 1}: from word clock N on, cmp_out answers value at
                     every decision and decide() is no longer called (a comparator that stops
                     answering); default none
  parameters         {name: value} overrides of tx_logic's parameters (default none); each set of
                     parameters gets its own build folder inside workdir

Word clock numbers (wclk) count word periods from the release of the reset:
wclk = floor((t_ns - reset_release_ns) / word_period_ns). The result dict holds
  final      {"pu", "pd" (the driver's codes), "rpu", "rpd" (the replica's), "post", "en", "rep_en", "cal_pd",
              "cal_done", "cal_timeout", "cal_unreachable", "cal_stuck", "reg_refused", "oob_busy",
              "reg_rdata"} at the end of the run
  flags      {"cal_done", "cal_timeout", "cal_unreachable", "cal_stuck", "oob_busy"}: wclk of the
             first rise, or None
  trace      [{"wclk", "t_ns", "pu", "pd", "rpu", "rpd", "cal_pd", "en", "rep_en", "probe", "search"}, ...]:
             one record at the release and one at each change of any of them. "pu", "pd" are the
             DRIVER's codes (START_CODE after reset; they follow the held codes one step at a
             time, and a held code changes only where its search settles); "rpu", "rpd" the
             REPLICA's codes. "probe" (cal_probe) is 1
             while the replica side that cal_pd selects carries a watchdog probe code, "search"
             (cal_search) while it carries a search code; otherwise, and always for the other
             side, the replica carries the held code
  decisions  [{"wclk", "t_ns", "t_change_ns", "pu", "pd", "rpu", "rpd", "cal_pd", "en", "rep_en",
             "cmp_out"}, ...]: "pu", "pd" here are decide()'s arguments, i.e. the REPLICA's codes
             ("rpu", "rpd" repeat them under the trace's names); "en" and "rep_en" are both rep_en
  words      the captured d values (16-bit ints, d0 = bit 0 = first in time); words_start_wclk
  posts      post (32-bit ints) read at the same instants as words
  samples    [{"wclk", "post", "pu", "pd", "rpu", "rpd", "en", "rep_en", "cal_pd", "cal_done", "cal_timeout",
              "cal_unreachable", "cal_stuck", "cal_probe", "cal_search", "reg_refused", "oob_busy",
              "reg_rdata"}, ...] at the scenario's samples ("pu", "pd" the driver's codes, as in
             the trace)
  unknown_after_reset  {"count", "bits"}: output bits X or Z at the end of the reset (the falling ld
             edge where rst is released) and at the next falling ld edge (every input is driven
             from time 0)
  ld_period_ns, word_period_ns, reset_release_ns, sim_wall_s, word_clocks_per_s

The build (iverilog -g2012) is made once per work folder and parameter set and reused while the
RTL is unchanged; callers that run at the same time must use different work folders. Every
failure (Icarus missing, a compile error, an exception in the test or the comparator, a missing
result) raises RuntimeError.
"""
import hashlib
import json
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
TOPLEVEL = "tx_logic"
# The sources, top last; each module is one file.
RTL_FILES = ("tx_clkgen.sv", "tx_prbs.sv", "tx_word.sv", "tx_align.sv", "tx_mode.sv", "tx_ser2.sv",
             "tx_regs.sv", "tx_cal.sv", "tx_slew.sv", "tx_logic.sv")
SCENARIO_KEYS = {"word_clocks", "reset_word_clocks", "registers", "user_word", "user_words",
                 "capture_words", "capture_from", "cmp_out_initial", "parameters", "samples",
                 "cmp_stuck_after"}
LINK_ADDR = 6
# The word-clock domain leaves reset at the second rising wclk edge after the release of rst (at a
# falling ld edge), in word clock 2; the register port takes writes launched from that edge on.
FIRST_WRITE_WCLK = 2
# ld: 187.5 MHz; the simulator's step is 1 ps (the top's timescale), so the period is 5333 ps
# with 2667 ps high (187.51 MHz).
LD_PERIOD_PS = 5333
LD_HIGH_PS = 2667


class CalloopError(RuntimeError):
    """The closed-loop run could not be made or did not finish."""


def _check_scenario(scenario):
    if not isinstance(scenario, dict):
        raise CalloopError(f"scenario must be a dict, got {type(scenario).__name__}")
    unknown = set(scenario) - SCENARIO_KEYS
    if unknown:
        raise CalloopError(f"unknown scenario keys: {sorted(unknown)}")
    n = scenario.get("word_clocks")
    if not isinstance(n, int) or isinstance(n, bool) or n <= 0:
        raise CalloopError(f"scenario word_clocks must be a positive int, got {n!r}")
    r = scenario.get("reset_word_clocks", 8)
    if not isinstance(r, int) or r < 2:
        raise CalloopError(f"reset_word_clocks must be an int of at least 2, got {r!r}")
    for w in scenario.get("registers", []):
        if not (isinstance(w, (list, tuple)) and len(w) in (2, 3)
                and all(isinstance(v, int) for v in w)):
            raise CalloopError(f"register write must be [addr, value] or [addr, value, wclk]: {w!r}")
        if not 0 <= w[0] <= 15 or not 0 <= w[1] <= 255:
            raise CalloopError(f"register write out of range: {w!r}")
        if len(w) == 3 and w[2] < FIRST_WRITE_WCLK:
            raise CalloopError(f"register write at word clock {w[2]}: the port takes writes from "
                               f"word clock {FIRST_WRITE_WCLK} after the release of the reset")
    for w in scenario.get("user_words", []):
        if not (isinstance(w, (list, tuple)) and len(w) == 2 and all(isinstance(v, int) for v in w)
                and w[0] >= 0 and 0 <= w[1] < 1 << 32):
            raise CalloopError(f"user_words entry must be [wclk, 32-bit value]: {w!r}")
    if not 0 <= scenario.get("user_word", 0) < 1 << 32:
        raise CalloopError("user_word must be a 32-bit value")
    m = scenario.get("capture_words", 0)
    if not isinstance(m, int) or m < 0:
        raise CalloopError(f"capture_words must be a non-negative int, got {m!r}")
    cf = scenario.get("capture_from", "cal_done")
    if not (cf in ("cal_done", "send") or (isinstance(cf, int) and not isinstance(cf, bool)
                                           and cf >= 0)):
        raise CalloopError(f"capture_from must be 'cal_done', 'send' or a word clock, got {cf!r}")
    if cf == "send" and m and not any(w[0] == LINK_ADDR and w[1] & 1
                                      for w in scenario.get("registers", [])):
        raise CalloopError("capture_from 'send' needs a write of LINK (address 6) with send = 1")
    smp = scenario.get("samples", [])
    if not isinstance(smp, list) or not all(isinstance(v, int) and not isinstance(v, bool)
                                            and 0 <= v < n for v in smp):
        raise CalloopError(f"samples must be word clocks within the run, got {smp!r}")
    if len(set(smp)) != len(smp):
        raise CalloopError(f"samples must not repeat a word clock, got {smp!r}")
    if scenario.get("cmp_out_initial", 0) not in (0, 1):
        raise CalloopError("cmp_out_initial must be 0 or 1")
    st = scenario.get("cmp_stuck_after")
    if st is not None and not (isinstance(st, dict) and set(st) == {"wclk", "value"}
                               and isinstance(st["wclk"], int) and not isinstance(st["wclk"], bool)
                               and st["wclk"] >= 0 and st["value"] in (0, 1)
                               and not isinstance(st["value"], bool)):
        raise CalloopError(f"cmp_stuck_after must be {{'wclk': N, 'value': 0 or 1}}, got {st!r}")
    p = scenario.get("parameters", {})
    if not isinstance(p, dict) or not all(isinstance(v, int) for v in p.values()):
        raise CalloopError(f"parameters must map names to ints, got {p!r}")


def _check_comparator(comparator):
    if not isinstance(comparator, dict) or set(comparator) - {"factory", "args"} \
            or "factory" not in comparator:
        raise CalloopError(f"comparator must be {{'factory': 'module:callable', 'args': {{...}}}}, "
                           f"got {comparator!r}")
    f = comparator["factory"]
    if not isinstance(f, str) or f.count(":") != 1 or not all(f.split(":")):
        raise CalloopError(f"comparator factory must be 'package.module:callable', got {f!r}")
    if not isinstance(comparator.get("args", {}), dict):
        raise CalloopError("comparator args must be a dict")


def build(workdir, parameters=None):
    """Compile tx_logic for this work folder (once; reused while the RTL is unchanged).
    Returns (runner, build_dir)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CalloopError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise CalloopError(f"cocotb is not installed: {e}") from e
    parameters = dict(parameters or {})
    tag = "default"
    if parameters:
        tag = hashlib.sha1(json.dumps(parameters, sort_keys=True).encode()).hexdigest()[:10]
    build_dir = Path(workdir).resolve() / f"sim_build_{tag}"
    sources = [RTL_DIR / f for f in RTL_FILES]
    missing = [str(s) for s in sources if not s.is_file()]
    if missing:
        raise CalloopError(f"RTL files missing: {missing}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_args=["-g2012"],
                     parameters=parameters, build_dir=build_dir,
                     log_file=build_dir.parent / f"build_{tag}.log")
    except (RuntimeError, SystemExit) as e:
        log = build_dir.parent / f"build_{tag}.log"
        tail = log.read_text()[-3000:] if log.is_file() else ""
        raise CalloopError(f"tx_logic build failed ({e}):\n{tail}") from None
    return runner, build_dir


def run(workdir, comparator, scenario):
    """Run tx_logic against the comparator for the scenario; return the result dict."""
    _check_comparator(comparator)
    _check_scenario(scenario)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner, build_dir = build(workdir, scenario.get("parameters"))
    scenario_file = workdir / "calloop_scenario.json"
    result_file = workdir / "calloop_result.json"
    log_file = workdir / "calloop_sim.log"
    for f in (result_file, log_file):
        if f.exists():
            f.unlink()
    full = {"comparator": comparator, "scenario": scenario,
            "ld_period_ps": LD_PERIOD_PS, "ld_high_ps": LD_HIGH_PS}
    scenario_file.write_text(json.dumps(full))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))   # the runner passes sys.path to the cocotb process
    t0 = time.monotonic()
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)   # keep the runner's plain behaviour
    try:
        xml = runner.test(test_module="model.calloop_tb", hdl_toplevel=TOPLEVEL,
                          build_dir=build_dir, test_dir=workdir, results_xml="calloop_results.xml",
                          extra_env={"CALLOOP_SCENARIO": str(scenario_file),
                                     "CALLOOP_RESULT": str(result_file),
                                     # cocotb rewrites the asserts of every imported file by
                                     # default, which triples the import time of scipy; only the
                                     # test module needs it.
                                     "COCOTB_REWRITE_ASSERTION_FILES": "calloop_tb.py"},
                          log_file=log_file)
    except (RuntimeError, SystemExit) as e:
        raise CalloopError(f"the simulation failed ({e}):\n{_tail(log_file)}") from None
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved
    wall = time.monotonic() - t0
    from cocotb_tools.check_results import get_results
    try:
        n_tests, n_failed = get_results(Path(xml))
    except RuntimeError as e:
        raise CalloopError(f"{e}\n{_tail(log_file)}") from None
    if n_tests != 1 or n_failed:
        raise CalloopError(f"the cocotb test failed ({n_failed} of {n_tests}):\n{_tail(log_file)}")
    if not result_file.is_file():
        raise CalloopError(f"no result file {result_file}:\n{_tail(log_file)}")
    result = json.loads(result_file.read_text())
    result["sim_wall_s"] = wall
    result["word_clocks_per_s"] = (scenario["word_clocks"] + scenario.get("reset_word_clocks", 8)) / wall
    return result


def _tail(path, n=4000):
    path = Path(path)
    return path.read_text(errors="replace")[-n:] if path.is_file() else "(no log)"
