"""Runs of the plain SystemVerilog bench benches/logic/tb_lane_logic.sv around tx_logic, in Icarus
(every register starts at X) or in Verilator (every register starts at a seeded random value), and
the reader of its record.

    exe = build("icarus" | "verilator", workdir, rtl_dir=ROOT/"rtl")
    rec = run(exe, script, table, workdir, tag, pre_ps=..., rst_ps=..., seed=None)

script is a Script (the host's register writes, user words, the comparator's stuck intervals,
later reset pulses, the end); table is comparator_table(...) (the model's nominal replica with no
noise, as a 8192-entry 0/1 table indexed {cal_pd, rpu, rpd}, six bits a code). The record is a Record: one entry a
rising ld edge from the first one after the reset pin falls, taken 0.5 ns before that edge:

    ld (count from 1), w (word clocks counted at tx_logic's wclk output since the release),
    wclk, d, post, pu, pd, rpu, rpd, en, cal_pd, cmp_clk, cal_done, cal_timeout,
    cal_unreachable, cal_probe, cal_search, reg_refused, cal_stuck, oob_busy, reg_rdata, reg_we

d at an entry is the half launched on the falling ld edge half a period before it: the
entries' d values in order are the halves in the order they are sent (d0 first in time). A
missing tool, a compile error, a simulator failure, an unknown (x or z) bit or a garbled or
truncated record raises RunError.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from txlane import codes

ROOT = Path(__file__).resolve().parents[2]
TB = Path(__file__).resolve().parent / "tb_lane_logic.sv"
TOP = "tb_lane_logic"
FLAG_NAMES = ("en", "cal_pd", "cmp_clk", "cal_done", "cal_timeout", "cal_unreachable", "cal_probe",
              "cal_search", "reg_refused", "cal_stuck", "oob_busy")
FIELDS = ("ld", "w", "wclk", "d", "post", "pu", "pd", "rpu", "rpd") + FLAG_NAMES + ("reg_rdata", "reg_we")
LD_PERIOD_PS = 5333
# The comparator's table: one answer for each {cal_pd, rpu, rpd}, six bits a code.
TABLE_SIZE = 2 * codes.NCODES * codes.NCODES
WORD_PERIOD_PS = 2 * LD_PERIOD_PS
# Simulator limits: a run is killed (and fails) after this many seconds of wall time. This bounds a
# hung simulator only; every run's length is set in word clocks by its script.
RUN_WALL_LIMIT_S = 600


class RunError(RuntimeError):
    """A run of the bench could not be made, or its record is unusable."""


# ---------------------------------------------------------------------- the host's script
class Script:
    """The host's commands in word clocks counted from the reset's release (word clock 1 is the
    first rising wclk edge after the reset pin falls). Each command is launched 1 ns after the
    rising wclk edge that starts its word clock; commands must be in time order, and a register
    write keeps reg_we high for `hold` word clocks and then low for at least one."""

    OPS = {"write": 1, "user": 2, "cmp": 3, "reset": 4, "end": 5}

    def __init__(self):
        self.cmds = []          # (op, wclk, arg)
        self.busy_until = 0     # the first word clock at which the next command may start

    def _add(self, op, wclk, arg, length=1):
        if not isinstance(wclk, int) or wclk < 1:
            raise ValueError(f"a command's word clock must be an int of at least 1, got {wclk!r}")
        if self.cmds and self.cmds[-1][0] == self.OPS["end"]:
            raise ValueError("no command may follow the end")
        if wclk < self.busy_until:
            raise ValueError(f"command at word clock {wclk} overlaps the last one (free from "
                             f"{self.busy_until})")
        self.cmds.append((self.OPS[op], wclk, arg))
        self.busy_until = wclk + length

    def write(self, wclk, addr, data, hold=1):
        if not (0 <= addr <= 15 and 0 <= data <= 255 and 1 <= hold <= 255):
            raise ValueError(f"register write out of range: addr {addr}, data {data}, hold {hold}")
        # reg_we high for `hold` word clocks, then low for one: the next command starts after it.
        self._add("write", wclk, (hold << 16) | (addr << 8) | data, hold + 1)
        return self

    def user(self, wclk, value):
        if not 0 <= value < 1 << 32:
            raise ValueError("user word must be 32 bits")
        self._add("user", wclk, value)
        return self

    def cmp(self, wclk, mode, seed=None):
        """mode 0 or 1: cmp_out stuck at that value from this word clock; 'table': the comparator
        again; 'random': answers at random from the bench's generator seeded with seed (1..2^24-1)."""
        if mode == "random":
            if not isinstance(seed, int) or not 1 <= seed < 1 << 24:
                raise ValueError(f"a random comparator needs a seed 1..2^24-1, got {seed!r}")
            arg = 3 | (seed << 8)
        else:
            if seed is not None:
                raise ValueError("only a random comparator takes a seed")
            arg = {0: 0, 1: 1, "table": 2}[mode]
        self._add("cmp", wclk, arg)
        return self

    def reset(self, wclk, width_ps):
        if not 0 < width_ps < 1 << 31:
            raise ValueError(f"reset width {width_ps} ps out of range")
        self._add("reset", wclk, int(width_ps), 2)
        return self

    def end(self, wclk):
        self._add("end", wclk, 0)
        return self

    @property
    def end_wclk(self):
        if not self.cmds or self.cmds[-1][0] != self.OPS["end"]:
            raise ValueError("the script has no end")
        return self.cmds[-1][1]

    def memh(self):
        self.end_wclk  # noqa: B018 - refuses a script with no end
        lines = [f"{(op << 56) | (w << 32) | arg:016x}" for op, w, arg in self.cmds]
        return "\n".join(lines + ["0" * 16]) + "\n"


# ---------------------------------------------------------------------- the comparator's table
def comparator_table(model, rext_ohm, vdd, temp):
    """The model's nominal replica with no offset and no noise, as cmp_out for every
    {cal_pd, rpu, rpd}: cmp_out = 1 when the selected level (rext for cal_pd = 0, pdn for
    cal_pd = 1) is above ref (model/replica.py, the decision's equation with offset and noise 0).
    Returns TABLE_SIZE (8192) ints 0/1, index (cal_pd << 12) | (rpu << 6) | rpd."""
    ref = model.ref(vdd, temp)
    n = codes.NCODES
    up = [1 if model.v_rext(c, vdd, temp, rext_ohm) - ref > 0 else 0 for c in range(n)]
    out = []
    for cal_pd in (0, 1):
        for pu in range(n):
            for pd in range(n):
                if cal_pd == 0:
                    out.append(up[pu])
                else:
                    out.append(1 if model.v_pdn(pu, pd, vdd, temp) - ref > 0 else 0)
    return out


# ---------------------------------------------------------------------- build and run
def rtl_sources(rtl_dir):
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not any(f.name == "tx_logic.sv" for f in files):
        raise RunError(f"no tx_logic.sv in {rtl_dir}")
    return files


def build(kind, workdir, rtl_dir=None, defines=(), incdirs=(), tag="default"):
    """Compile the bench with tx_logic for one simulator; returns (kind, executable path)."""
    rtl_dir = Path(rtl_dir or ROOT / "rtl")
    out = Path(workdir).resolve() / f"tb_{kind}_{tag}"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    sources = [str(TB)] + [str(f) for f in rtl_sources(rtl_dir)]
    if kind == "icarus":
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RunError("Icarus Verilog (iverilog, vvp) is not on PATH")
        exe = out / "tb.vvp"
        cmd = (["iverilog", "-g2012", "-s", TOP, "-o", str(exe)]
               + [f"-D{d}" for d in defines] + [f"-I{i}" for i in incdirs] + sources)
    elif kind == "verilator":
        if shutil.which("verilator") is None:
            raise RunError("verilator is not on PATH")
        exe = out / "obj" / f"V{TOP}"
        # Every variable of the design starts at a value drawn at run time (x-initial unique,
        # seeded by +verilator+seed+N with +verilator+rand+reset+2); an X assignment likewise.
        # ENUMVALUE off: the logic bench's deposit block writes integers into enum registers.
        cmd = (["verilator", "--binary", "--timing", "--top-module", TOP, "-Mdir", str(out / "obj"),
                "--x-assign", "unique", "--x-initial", "unique", "--x-initial-edge", "-Wno-fatal", "-Wno-lint",
                "-Wno-style", "-Wno-ENUMVALUE", "--build-jobs", "1", "-CFLAGS", "-O1"]
               + [f"+define+{d}" for d in defines] + [f"+incdir+{i}" for i in incdirs] + sources)
    else:
        raise RunError(f"unknown simulator {kind!r}")
    p = subprocess.run(cmd, cwd=out, capture_output=True, text=True)
    (out / "build.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not exe.is_file():
        raise RunError(f"{kind} build failed (exit {p.returncode}):\n{(p.stdout + p.stderr)[-3000:]}")
    return kind, exe


def run(exe, script, table, workdir, tag, pre_ps, rst_ps, seed=None, rst_ofs_ps=1000, plusargs=()):
    """One run; returns its Record. seed: Verilator's random-initialisation seed (required for a
    Verilator build, refused for Icarus). plusargs: more +name=value arguments for the bench."""
    kind, path = exe
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cmds, tab, out = work / f"{tag}.cmds", work / f"{tag}.tab", work / f"{tag}.rec"
    cmds.write_text(script.memh())
    if len(table) != TABLE_SIZE or any(v not in (0, 1) for v in table):
        raise RunError(f"the comparator table must hold {TABLE_SIZE} values 0/1")
    tab.write_text("\n".join(str(v) for v in table) + "\n")
    if out.exists():
        out.unlink()
    args = [f"+cmds={cmds}", f"+table={tab}", f"+out={out}", f"+pre_ps={int(pre_ps)}",
            f"+rst_ps={int(rst_ps)}", f"+rst_ofs_ps={int(rst_ofs_ps)}"] + list(plusargs)
    if kind == "icarus":
        if seed is not None:
            raise RunError("an Icarus run starts from X: no seed")
        cmd = ["vvp", "-n", str(path)] + args
    else:
        if not isinstance(seed, int) or seed < 1:
            raise RunError(f"a Verilator run needs a seed of at least 1, got {seed!r}")
        cmd = [str(path), "+verilator+rand+reset+2", f"+verilator+seed+{seed}"] + args
    try:
        p = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=RUN_WALL_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"{kind} run {tag} did not finish within {RUN_WALL_LIMIT_S} s") from None
    log = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"\b(FATAL|ERROR|Error|fatal)\b", log):
        raise RunError(f"{kind} run {tag} failed (exit {p.returncode}):\n{log[-3000:]}")
    return read_record(out, script.end_wclk)


# ---------------------------------------------------------------------- the record
class Record:
    """The bench's record as numpy arrays, one entry a rising ld edge (attribute per field)."""

    def __init__(self, cols, extra):
        self.cols = cols
        self.extra = extra           # other lines of the record ("S name value ..." from a deposit)
        for k, v in cols.items():
            setattr(self, k, v)
        self.n = len(cols["ld"])

    def first(self, cond, start=0):
        """Index of the first entry from start where cond (a bool array) holds, or None."""
        idx = np.flatnonzero(np.asarray(cond)[start:])
        return int(idx[0]) + start if len(idx) else None



_LINE = re.compile(r"^R (\d+) (\d+) ([01]) ([0-9a-f]{4}) ([0-9a-f]{8}) ([0-9a-f]{2}) ([0-9a-f]{2}) "
                   r"([0-9a-f]{2}) ([0-9a-f]{2}) ([01]{11}) ([0-9a-f]{2}) ([01])$")


def read_record(path, end_wclk=None):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no record {path}")
    rows, extra, ended, pre = [], [], False, None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("R "):
            if ended:
                raise RunError(f"{path}:{n}: an entry after the end line")
            m = _LINE.match(line)
            if not m:
                bad = "an unknown (x or z) bit" if re.search(r"[xzXZ]", line) else "a garbled line"
                raise RunError(f"{path}:{n}: {bad}: {line!r}")
            g = m.groups()
            flags = [int(c) for c in g[9]]
            rows.append([int(g[0]), int(g[1]), int(g[2]), int(g[3], 16), int(g[4], 16),
                         int(g[5], 16), int(g[6], 16), int(g[7], 16), int(g[8], 16)] + flags
                        + [int(g[10], 16), int(g[11])])
        elif line.startswith("E "):
            parts = line.split()
            if len(parts) != 3 or not all(p.isdigit() for p in parts[1:]):
                raise RunError(f"{path}:{n}: a garbled end line: {line!r}")
            if end_wclk is not None and int(parts[2]) != end_wclk:
                raise RunError(f"{path}: ended at word clock {parts[2]}, the script's end is {end_wclk}")
            ended = True
        elif line.startswith("S "):
            extra.append(line.split()[1:])
        elif line.startswith("P "):
            if rows or pre is not None:
                raise RunError(f"{path}:{n}: a second power-up line, or one after the entries")
            pre = line[2:]
        else:
            raise RunError(f"{path}:{n}: a garbled line: {line!r}")
    if not ended:
        raise RunError(f"{path}: truncated (no end line)")
    if not rows:
        raise RunError(f"{path}: no entries")
    a = np.array(rows, dtype=np.int64)
    cols = {k: a[:, i] for i, k in enumerate(FIELDS)}
    if not np.array_equal(cols["ld"], np.arange(1, len(rows) + 1)):
        raise RunError(f"{path}: the ld counts are not 1, 2, 3, ...")
    for k in ("pu", "pd", "rpu", "rpd"):
        if cols[k].max() > codes.CODE_MAX:
            raise RunError(f"{path}: {k} above {codes.CODE_MAX}")
    if pre is None:
        raise RunError(f"{path}: no power-up line")
    rec = Record(cols, extra)
    rec.powerup_pins = pre      # the pins before the reset, as printed (x from X)
    return rec


def halves_to_bits(halves):
    """16-bit d values in the order sent -> the bits in time order (d0 of each first)."""
    h = np.asarray(halves, dtype=np.int64)
    return ((h[:, None] >> np.arange(16)[None, :]) & 1).astype(np.uint8).reshape(-1)
