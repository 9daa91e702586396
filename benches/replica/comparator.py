"""The transistor comparator: tx_replica in ngspice answers each decision that tx_logic asks for.

make(**args) returns an object with decide(pu, pd, cal_pd, en, t_ns, t_change_ns) -> 0 or 1, the
comparator interface of model/calloop.py (factory "benches.replica.comparator:make"). It holds one
ngspice session (pipe mode) with benches/replica/replica_deck.spice loaded once, without its
driver section, so that every decision of a mismatch sample sees the same random draw.

One decision, one transient (times from the start of the transient, every source time on the
1/9 ps grid of txlane/timegrid.py and printed at full precision; the logic's times are whole
picoseconds):
  - t = 0: the operating point at the previous decision's inputs (pu, pd, cal_pd, en), cmp_clk low.
    Before the first decision the previous inputs are taken as en = 0 with the same codes and
    cal_pd: with en = 0 every trim gate, leg and the divider of tx_replica are off whatever the
    codes, which is the state before the logic's bring-up raises en.
  - t = LEAD_NS: every input that differs steps to this decision's level (kit buffers, 50 ps
    edges at their inputs): the change that the logic made at t_change_ns.
  - t_clk = LEAD_NS + (t_ns - t_change_ns): cmp_clk rises (kit buffer), as the logic raised it.
  - t_read: where cmp_out is read and the transient ends. First t_clk + WINDOW_NS; only if the
    comparator has not resolved and settled by then is the decision simulated again to the
    logic's own read time, t_clk + high_ns (one word clock: the logic's synchronizer takes cmp_out
    one word clock after the edge, and cmp_clk stays high at least that long). Between the two
    nothing reaches the comparator: its inputs are isolated from the rising edge on, the
    StrongARM holds its regenerated outputs while cmp_clk is high and the SR latch holds cmp_out;
    the next inputs come where cmp_clk falls, three word clocks after the edge (the continuous
    transient of benches/replica/continuous.py reads cmp_out at the logic's own read time at the
    corners). The slowest resolution in the searches of the corner runs at tt and ss was 657 and
    1042 ps (`signoff sim signoff/tx.toml replica --corner tt|ss --samples 0` at 5fbf61f), so
    WINDOW_NS leaves more than twice the slowest; a slower decision costs a second transient,
    never a wrong answer.
A decision counts only if the comparator resolved: its StrongARM outputs (xrep.outm, xrep.outp)
apart by more than RESOLVED_FRACTION of vdd before t_read, and cmp_out settled at a logic level
(above 0.8 vdd or below 0.2 vdd at every time point of the last SETTLED_NS before t_read, the
same level at t_read); otherwise decide() raises, which fails the logic's run.

The deck of the search (and of the continuous transient) holds tx_replica, its external resistor,
the kit buffers of its inputs and the kit inverter that cmp_out drives, and nothing else that is
simulated (the driver section is left out). Its operating points skip ngspice's direct Newton
iteration (.options noopiter): at every decision's start it failed after its 100 iterations and
dynamic gmin stepping found the point (171 iterations in all, a tt decision in a scratch copy of
the deck); from the start, gmin stepping takes about 70. The point is the same: the bench checks
that the driver's deck, on the sparse solver with the direct iteration, finds the replica where
the search did within SAME_DRAW_V (benches/replica/replica.py), and a tt search's first points
were the same to the printed digit with and without it. Gmin stepping starts from a factor of
100 (OPTIONS; about 54 iterations a point at tt), and the comparator's SR latch is held at a logic
level through each transient's operating point (LATCH_IC): the stepping alone left it at its
metastable point in the corner runs (docs/failures/replica-latch-metastable-start.md).

Every decision is appended to DECISIONS_FILE in the work folder (one JSON object a line): the
inputs, the answer, the resolution time, the comparator's input difference at the edge and the
replica's node levels, for the bench to check and report.
"""
import atexit
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from txlane import codes, timegrid, wave  # noqa: E402

TEMPLATE = Path(__file__).resolve().parent / "replica_deck.spice"
DECISIONS_FILE = "comparator_decisions.jsonl"
# The inputs change this long after the transient starts. At 0 they start their edges at t = 0
# (a PULSE is at its first level there, so the operating point is at the previous inputs): a
# lead of 0.25 ns cost about 6 time points a decision before anything changed (module docstring
# of benches/replica/replica.py).
LEAD_NS = 0.0
EDGE_S = 50e-12            # source edges (at the kit buffers' inputs)
RESOLVED_FRACTION = 0.8    # StrongARM outputs apart by more than this fraction of vdd: resolved
LOGIC_HIGH, LOGIC_LOW = 0.8, 0.2   # cmp_out above / below this fraction of vdd: a logic level
# The first read, this long after the cmp_clk edge (module docstring); cmp_out must have held its
# logic level over the last SETTLED_NS before a read.
WINDOW_NS = 2.5
SETTLED_NS = 0.5
TSTEP_S = 20e-12
# Largest time step: TMAX_S, or gap / TMAX_GAP_STEPS for a long wait (the bring-up's 683 ns), at
# most TMAX_LONG_S; the sources' edges are breakpoints and the error control does the rest.
# Against 0.1 ns at tt, 0.5 ns moves the comparator's input at the clock edge by about 1 uV and
# 2 ns by up to 9 uV (a code step is about 4 mV there); the 683 ns decision is the same to 0.1 uV
# at 2 ns. A whole tt search (29 decisions, the same codes) at 1 ns against 0.5 ns: every
# decision's input at its edge within 0.75 uV, its resolution within 4.6 ps, for 17 % less CPU
# time (scratch runs of the search alone on one header and netlist, at commit acdbb7a).
# The bring-up's decision (704 ns from en rising) at 4 ns: every input at its edge within 0.74 uV
# of the run at 2 ns (its own input 47.2 mV, 0.8 uV from it), 44 % fewer of its time points
# (scratch runs of a tt search, benches/replica/replica.py's docstring).
TMAX_S = 1e-9
TMAX_GAP_STEPS = 175
TMAX_LONG_S = 4e-9
# The SR latch's held level in the operating point that starts each transient of the search and
# the replay (deck_text); .ic holds a node through the whole operating point of a transient (not
# that of an `op` command) and releases it at the transient's start.
LATCH_IC = ".ic v(xrep.qb)=0"
# The search's and the replay's solver options (deck_text).
OPTIONS = ".options klu noopiter gminfactor=100"
COLUMNS = ["v(cmp_clk)", "v(cmp_out)", "v(xrep.outm)", "v(xrep.outp)", "v(xrep.inp)",
           "v(xrep.inn)", "v(rext)", "v(xrep.pdn)", "v(xrep.ref)", "v(vdd)"]
# ngspice reports failures on lines like these, sometimes without stopping.
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|simulation\(s\) aborted|"
                   r"no such vector|unknown subckt|could not find|doanalyses:|cannot open",
                   re.IGNORECASE | re.MULTILINE)


class ComparatorError(RuntimeError):
    """A decision's simulation failed, or the comparator did not resolve."""


def deck_text(header, netlist, driver):
    """The replica deck with its includes filled in; the driver section kept or dropped."""
    text = TEMPLATE.read_text().replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
    begin, end = "* @DRIVER_BEGIN@", "* @DRIVER_END@"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ComparatorError(f"{TEMPLATE} lacks its driver section markers")
    if driver:
        text = text.replace(begin, "* driver section:").replace(end, "* end of driver section")
    else:
        text = text[:text.index(begin)] + text[text.index(end) + len(end):]
        # The search's and the replay's transients on KLU: six decisions of a tt sample's search
        # in 38.6 s against 60.5 s on ngspice's sparse solver, the comparator's input at each
        # clock edge the same within 0.43 uV (the first decision, 683 ns from en rising) and
        # 2e-9 V after it. The driver's operating points (driver=True, DC) stay on the sparse
        # solver: on tx_replica's DC sweeps KLU failed the Newton step at nearly every point
        # (docs/failures/ci-time-six-bit-tables.md).
        if text.count("\n.control") != 1:
            raise ComparatorError(f"{TEMPLATE} has not one .control section")
        # The comparator's SR latch (two cross-coupled NAND gates, xrep.q and xrep.qb) held at a
        # logic level in each transient's operating point: gmin stepping, which every point of
        # these decks takes, finds the latch at its metastable point (q = qb = 0.84 V, cmp_out
        # 1.01 V at tt), where its gates and cmp_out's inverter draw about 137 uA; from there each
        # decision's transient first regenerated the latch. qb held at 0 V gives q = 1 and
        # cmp_out = 1, a state of the latch (docs/failures/replica-latch-metastable-start.md).
        # gmin stepping's first factor 100 instead of ngspice's 10: 54 iterations a point
        # instead of 73 to 79 at tt, every point of a tt search the same within 1 nV but the
        # bring-up's en = 0 point (ref there, a node of leakage alone: 0.37 uV); 1000 failed
        # its stepping at 11 of 29 points (scratch runs, benches/replica/replica.py).
        text = text.replace("\n.control", "\n" + OPTIONS + "\n" + LATCH_IC + "\n.control")
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise ComparatorError(f"{TEMPLATE} has an unfilled @...@ field")
    return text


def header_vdd(header):
    """The supply that the header sets (.param vdd=...); the deck's sources use it."""
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text(),
                  re.M | re.I)
    if not m:
        raise ComparatorError(f"header {header} sets no .param vdd")
    return float(m.group(1))


def bits(code):
    """The code's bits (txlane/codes.py), bit 0 the half unit; a bad code is a ComparatorError."""
    try:
        return codes.bits(code)
    except codes.CodeError as error:
        raise ComparatorError(str(error)) from None


def input_levels(pu, pd, cal_pd, en, data=None):
    """{source name: 0 or 1} of the deck's static sources for these inputs; the driver's data
    source (vdat, in the driver section alone) only when data is given."""
    for name, value in (("cal_pd", cal_pd), ("en", en)) + ((("data", data),) if data is not None
                                                           else ()):
        if value not in (0, 1):
            raise ComparatorError(f"{name} = {value!r} is not 0 or 1")
    levels = {f"vpu{k}": b for k, b in enumerate(bits(pu))}
    levels.update({f"vpd{k}": b for k, b in enumerate(bits(pd))})
    levels.update({"vcal": cal_pd, "ven": en})
    if data is not None:
        levels["vdat"] = data
    return levels


class Session:
    """One ngspice process in pipe mode holding one deck; commands are sent and waited for."""

    def __init__(self, deck, workdir, name, timeout_s=1800):
        self.workdir = Path(workdir)
        self.name = name
        self.timeout_s = timeout_s
        self.logpath = self.workdir / f"{name}_ngspice.log"
        self.log_offset = 0
        self.ncmd = 0
        self.logfile = open(self.logpath, "w")
        try:
            self.proc = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                         stdout=self.logfile, stderr=subprocess.STDOUT, text=True,
                                         cwd=self.workdir)
        except FileNotFoundError:
            raise ComparatorError("ngspice is not on PATH") from None
        self.command([], "load")

    def command(self, lines, tag):
        """Send lines, wait until ngspice has done them (it touches a marker file), then check the
        new part of the log for failures."""
        self.ncmd += 1
        marker = self.workdir / f"{self.name}_{self.ncmd:04d}.done"
        if marker.exists():
            marker.unlink()
        try:
            self.proc.stdin.write("\n".join(lines + [f"shell touch {marker}"]) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise ComparatorError(f"ngspice exited (see {self.logpath})") from None
        t0 = time.monotonic()
        while not marker.exists():
            if self.proc.poll() is not None:
                raise ComparatorError(f"ngspice exited with code {self.proc.returncode} during "
                                      f"'{tag}' (see {self.logpath})")
            if time.monotonic() - t0 > self.timeout_s:
                raise ComparatorError(f"ngspice did not finish '{tag}' in {self.timeout_s} s")
            time.sleep(0.02)
        marker.unlink()
        self.logfile.flush()
        text = self.logpath.read_text(errors="replace")
        new, self.log_offset = text[self.log_offset:], len(text)
        bad = FATAL.search(new)
        if bad:
            raise ComparatorError(f"ngspice reported '{bad.group(0).strip()}' during '{tag}' "
                                  f"(see {self.logpath})")

    def work(self):
        """ngspice's own counts since the deck was loaded (rusage): {"iterations", "points",
        "analysis_s", "parse_s"}: Newton iterations, transient time points, analysis time and the
        deck's loading, expansion and parsing time (s)."""
        self.command(["rusage all"], "rusage")
        text = self.logpath.read_text(errors="replace")
        keys = {"iterations": r"Total iterations = (\d+)", "points": r"Transient timepoints = (\d+)",
                "analysis_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
                "load_s": r"Netlist loading time = ([0-9.eE+-]+)",
                "expand_s": r"Subckt and Param expansion time = ([0-9.eE+-]+)",
                "parsing_s": r"Netlist parsing time = ([0-9.eE+-]+)"}
        out = {}
        for key, pattern in keys.items():
            found = re.findall(pattern, text)
            if not found:
                raise ComparatorError(f"ngspice's rusage gave no '{pattern}' (see {self.logpath})")
            out[key] = float(found[-1])
        out["parse_s"] = out.pop("load_s") + out.pop("expand_s") + out.pop("parsing_s")
        return out

    def close(self):
        if self.logfile.closed:
            return
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.logfile.close()


def pulse_alter(source, v_from, v_to, t_change_s):
    """alter line: source steps from v_from to v_to at t_change_s and holds (pw, per beyond any run)."""
    return (f"alter @{source}[pulse] = [ {v_from:.17g} {v_to:.17g} {timegrid.fmt(t_change_s)} "
            f"{timegrid.fmt(EDGE_S)} {timegrid.fmt(EDGE_S)} 1 2 ]")


def first_crossing(t, y, level, t_from):
    """First time at or after t_from at which y rises through level (linear interpolation), or None."""
    idx = np.flatnonzero(t >= t_from)
    for i in idx[:-1]:
        a, b = y[i] - level, y[i + 1] - level
        if a < 0 <= b:
            return float(t[i] + (t[i + 1] - t[i]) * a / (a - b))
    return None


class TransistorComparator:
    """decide() by one transient of tx_replica each (module docstring)."""

    def __init__(self, header, netlist, workdir, high_ns, forced=()):
        self.workdir = Path(workdir)
        # forced[n - 1]: the answer of decision n, which the continuous transient of the whole
        # search gave where it differed from this co-simulation (benches/replica/replica.py);
        # the decision is still simulated and recorded ("cosim_cmp_out").
        self.forced = list(forced)
        if any(b not in (0, 1) for b in self.forced):
            raise ComparatorError(f"forced answers must be 0 or 1, got {self.forced!r}")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = header_vdd(header)
        if not high_ns > 0:
            raise ComparatorError(f"high_ns must be positive, got {high_ns!r}")
        self.high_ns = float(high_ns)
        deck = self.workdir / "search_deck.spice"
        deck.write_text(deck_text(header, netlist, driver=False))
        self.log = self.workdir / DECISIONS_FILE
        self.log.write_text("")
        self.previous = None
        self.n = 0
        self.work = {}
        self.session = Session(deck, self.workdir, "search")
        # The harness has no end call: quit ngspice (and wait for it) when the process ends.
        atexit.register(self.session.close)

    def decide(self, pu, pd, cal_pd, en, t_ns, t_change_ns):
        gap_ns = float(t_ns) - float(t_change_ns)
        if not gap_ns >= 0:
            raise ComparatorError(f"cmp_clk edge at {t_ns} ns precedes the input change at "
                                  f"{t_change_ns} ns")
        now = input_levels(pu, pd, cal_pd, en)
        if self.previous is None:
            before = input_levels(pu, pd, cal_pd, 0)
            prev = {"pu": pu, "pd": pd, "cal_pd": cal_pd, "en": 0}
        else:
            prev = self.previous
            before = input_levels(prev["pu"], prev["pd"], prev["cal_pd"], prev["en"])
        self.n += 1
        t_change = timegrid.at(LEAD_NS * 1e-9)
        t_clk = timegrid.at(t_change + timegrid.at(gap_ns * 1e-9))
        lines = [pulse_alter(src, before[src] * self.vdd, now[src] * self.vdd, t_change)
                 for src in now]
        lines.append(pulse_alter("vclk", 0.0, self.vdd, t_clk))
        tmax = min(TMAX_LONG_S, max(TMAX_S, gap_ns * 1e-9 / TMAX_GAP_STEPS))
        # The first read WINDOW_NS after the edge; the logic's own read time only if the
        # comparator had not resolved and settled by then (module docstring).
        first_why = ""
        for window_ns in (WINDOW_NS, self.high_ns):
            t_read = timegrid.at(t_clk + timegrid.at(window_ns * 1e-9))
            record = self._transient(lines, t_clk, t_read, tmax)
            if record["resolved"] or window_ns >= self.high_ns:
                break
            first_why = record["why"]
        record["read_after_edge_ns"] = (t_read - t_clk) * 1e9
        record["first_read_why"] = first_why
        # ngspice's counts of this decision (its transients and their operating points)
        work = self.session.work()
        record["ngspice"] = {k: work[k] - self.work.get(k, 0.0)
                             for k in ("iterations", "points", "analysis_s")}
        record["ngspice_session"] = work
        self.work = work
        record.update({"n": self.n, "pu": pu, "pd": pd, "cal_pd": cal_pd, "en": en,
                       "t_ns": float(t_ns), "t_change_ns": float(t_change_ns), "gap_ns": gap_ns,
                       "previous": prev})
        self._forced(record)
        with open(self.log, "a") as f:
            f.write(json.dumps(record) + "\n")
        self.previous = {"pu": pu, "pd": pd, "cal_pd": cal_pd, "en": en}
        if not record["resolved"]:
            raise ComparatorError(f"decision {self.n} (pu {pu}, pd {pd}, cal_pd {cal_pd}, en {en}):"
                                  f" {record['why']}")
        return record["cmp_out"]

    def _transient(self, lines, t_clk, t_read, tmax):
        """One transient of the decision to t_read, judged there."""
        wave_name = f"decision_{self.n:03d}.dat"
        wave_path = self.workdir / wave_name
        if wave_path.exists():
            wave_path.unlink()
        cmd = lines + [f"tran {TSTEP_S:.3e} {timegrid.fmt(t_read)} 0 {tmax:.3e}",
                       f"wrdata {wave_name} " + " ".join(COLUMNS), "destroy all"]
        self.session.command(cmd, f"decision {self.n}")
        w = wave.read_table(wave_path, COLUMNS, t_stop=t_read)
        wave_path.unlink()      # the record keeps what the bench uses
        return self._judge(w, t_clk, t_read)

    def _forced(self, record):
        """The answer that decide() returns: the co-simulation's, or the forced one."""
        record["cosim_cmp_out"] = record["cmp_out"]
        record["forced"] = self.n <= len(self.forced)
        if record["forced"] and record["resolved"]:
            record["cmp_out"] = self.forced[self.n - 1]

    def _judge(self, w, t_clk, t_read):
        t = w["time"]
        vdd = self.vdd

        def at(name, when):
            return float(np.interp(when, t, w[name]))

        rec = {"levels_t0": {k: at(f"v({k})", 0.0) for k in ("rext", "xrep.pdn", "xrep.ref")},
               "levels_read": {k: at(f"v({k})", t_read) for k in ("rext", "xrep.pdn", "xrep.ref")}}
        edge = first_crossing(t, w["v(cmp_clk)"], vdd / 2, t_clk - 0.2e-9)
        if edge is None or edge > t_read:
            rec.update(resolved=False, cmp_out=None, why="cmp_clk did not rise at the replica")
            return rec
        rec["input_diff_mv"] = (at("v(xrep.inp)", edge) - at("v(xrep.inn)", edge)) * 1e3
        split = np.abs(w["v(xrep.outm)"] - w["v(xrep.outp)"])
        t_res = first_crossing(t, split, RESOLVED_FRACTION * vdd, edge)
        v_out = at("v(cmp_out)", t_read)
        rec["cmp_out_v"] = v_out
        rec["t_resolve_ps"] = None if t_res is None else (t_res - edge) * 1e12
        if t_res is None or t_res > t_read:
            rec.update(resolved=False, cmp_out=None,
                       why=f"the StrongARM outputs were not {RESOLVED_FRACTION:g} vdd apart "
                           f"within {(t_read - edge) * 1e9:.3f} ns of the clock edge")
            return rec
        if v_out > LOGIC_HIGH * vdd:
            bit = 1
        elif v_out < LOGIC_LOW * vdd:
            bit = 0
        else:
            rec.update(resolved=False, cmp_out=None,
                       why=f"cmp_out = {v_out:.3f} V at the read time is not a logic level")
            return rec
        # Settled: cmp_out at that logic level at every point of the last SETTLED_NS.
        t_from = t_read - SETTLED_NS * 1e-9
        last = (t > t_from) & (t < t_read)
        held = np.concatenate(([at("v(cmp_out)", t_from), v_out], w["v(cmp_out)"][last]))
        if bit == 1 and held.min() <= LOGIC_HIGH * vdd or bit == 0 and held.max() >= LOGIC_LOW * vdd:
            rec.update(resolved=False, cmp_out=None,
                       why=f"cmp_out did not hold its logic level over the last {SETTLED_NS:g} ns "
                           f"before the read time")
            return rec
        rec.update(resolved=True, cmp_out=bit, why="")
        return rec


def make(header, netlist, workdir, high_ns, forced=()):
    """The factory that model/calloop.py calls inside its cocotb process."""
    return TransistorComparator(header, netlist, workdir, high_ns, forced)


def read_decisions(workdir):
    """The decisions that the comparator recorded in workdir, in order."""
    path = Path(workdir) / DECISIONS_FILE
    if not path.is_file():
        raise ComparatorError(f"no decision record {path}")
    out = []
    for line_no, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            out.append(json.loads(line))
        except json.JSONDecodeError as error:
            raise ComparatorError(f"{path}:{line_no}: not a JSON record ({error})") from None
    return out


if __name__ == "__main__" and os.environ.get("SIGNOFF_HEADER"):
    # Stand-alone trial: a few decisions at fixed inputs (no logic), on the corner that
    # txlane/spice.py corner_from_env() gives (its header and netlist, not the environment's).
    from model import calloop
    from txlane import spice
    corner = spice.corner_from_env()
    c = make(corner.header, corner.netlist, corner.folder, 2 * calloop.LD_PERIOD_PS / 1000.0)
    t = 1000.0
    for args in [(32, 32, 0, 1, 683.0), (31, 32, 0, 1, 21.332), (20, 32, 0, 1, 21.332),
                 (21, 32, 0, 1, 21.332), (20, 16, 1, 1, 21.332), (20, 17, 1, 1, 21.332)]:
        tc = time.monotonic()
        bit = c.decide(*args[:4], t + args[4], t)
        print(args, bit, f"{time.monotonic() - tc:.1f} s")
        t += 53.33
    c.session.close()
