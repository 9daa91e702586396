"""The logic bench's power-up, repair and mode cases (benches/logic/logic.py runs them), on the
plain SystemVerilog bench benches/logic/tb_lane_logic.sv (benches/logic/runs.py).

The comparator of these runs is behavioural: a table of the model's nominal replica
(model/replica.py ReplicaModel.nominal(), 1.8 V, 27 C, rext 422 ohm unless a case says
otherwise) with no offset and no noise, so that a run is a function of the power-up state alone.
Every run starts with one reset of the documented minimum width (docs/logic.md, RST_MIN_NS) at
a time that is not tied to ld, then the ordinary bring-up; word clocks (w) are counted at tx_logic's
wclk output from the reset pin's fall.

Power-up states (powerup_states, powerup_wrong): N_STATES runs in Verilator, each from seeded
random values of every variable of tx_logic and of everything it instantiates (--x-initial
unique, +verilator+rand+reset+2 +verilator+seed+N for N = 1..N_STATES: Verilator draws every
register the design has, so no list of registers can go stale), against the run from X in
Icarus. The Verilator build triggers the edges of the initial values (--x-initial-edge), as
Icarus does for X: an asynchronous reset net that starts at 1 then resets its flops at time 0, as
a flop's reset input does in silicon (without it a flop whose reset net starts high and stays
high sees no edge and keeps its random value, a difference of the simulator, not of the design). A state is wrong when any entry differs from the X run's at the same word clock and ld
phase: the halves at d0..d15 (so the order of the bits and the low half of each word first), post,
the driver's and the replica's codes, the flags (cal_done, cal_timeout, cal_unreachable,
cal_stuck, reg_refused, oob_busy, en, cal_pd, cmp_clk, cal_probe, cal_search) and reg_rdata;
electrical idle until the host's LINK.send write is checked in every run as well.

Each repair case's docstring says how it fails on the logic before its repair: fix_divider_upset,
fix_random_comparator, fix_enable_restart, fix_comreset_from_data, fix_gap_polarity, the burst's
post 0 in mode_comreset and mode_comwake, the inverted idle in mode_polarity and the counters of
fix_illegal_states on commit e130a86's rtl/ (a copy outside the repository, the bench's register
lists cut to that RTL's registers; docs/logic.md names the run); the earlier ones on commit 68999e1's
rtl/, run on a copy outside the repository behind a port adapter that gives it the present port
list: wclk taken from inside, reg_rdata, cal_stuck and oob_busy tied to 0, writes to addresses
8..15 dropped; its reset pulse 21.333 ns, the 4 ld periods its notes ask for).
"""
import re
from pathlib import Path

import numpy as np

from benches.logic import runs
from model import replica
from txlane import oob, pipeline, prbs

ROOT = Path(__file__).resolve().parents[2]
MODEL = replica.ReplicaModel.nominal()
VDD, TEMP, REXT = replica.NOMINAL_VDD, replica.NOMINAL_TEMP, replica.REXT_OHM

# Register map (docs/logic.md; the interface of tx_logic).
A_CTRL, A_DATA_SEL, A_POST_SEL, A_LINK, A_OOB, A_PRESET_GEN1, A_STATUS = 0, 1, 2, 6, 7, 8, 9
CTRL_ENABLE, CTRL_START, CTRL_WATCH = 1, 2, 4
LINK_SEND, LINK_GEN1, LINK_INVERT = 1, 2, 4
OOB_COMRESET, OOB_COMWAKE = 1, 2
IDLE_POST = oob.IDLE_POST

N_STATES = 64
PRE_PS = 37 * runs.LD_PERIOD_PS + 1234     # the reset pin rises here (not on an ld edge)
SEND_W = 400                               # the host writes LINK.send here (after the bring-up)
POWERUP_END_W = 520
WATCH_PERIOD = 512                         # tx_logic's default (rtl/tx_logic.sv)
START_CODE = 32                            # tx_logic's default (rtl/tx_logic.sv)
BUSY_SLACK_LD = 3                          # oob_busy against the sequence's words at d
DIVIDER = ("u_clkgen.div_q", "u_clkgen.wclk_q")   # the divider's registers (fix_divider_upset)
RANDOM_SEEDS = (1, 2, 3, 4, 5, 6)          # the random comparator's seeds (fix_random_comparator)
RANDOM_W = 30000                           # word clocks of each random-comparator run


class CaseFailure(Exception):
    """A check of a case failed (the bench goes on)."""


def check(cond, msg):
    if not cond:
        raise CaseFailure(msg)


def therm(k):
    return (1 << k) - 1


def rst_min_ps(doc=None):
    """The documented minimum reset pulse (docs/logic.md: `RST_MIN_NS = x`), in ps."""
    text = Path(doc or ROOT / "docs" / "logic.md").read_text()
    m = re.findall(r"RST_MIN_NS\s*=\s*([0-9]+(?:\.[0-9]+)?)", text)
    if not m:
        raise RuntimeError("docs/logic.md gives no RST_MIN_NS = <ns>")
    if len(set(m)) != 1:
        raise RuntimeError(f"docs/logic.md gives RST_MIN_NS more than once, differently: {m}")
    return int(round(float(m[0]) * 1000))


def rtl_parameter(name, rtl_dir=None):
    """A parameter's default in rtl/tx_logic.sv (an int)."""
    text = (Path(rtl_dir or ROOT / "rtl") / "tx_logic.sv").read_text()
    m = re.search(rf"parameter\s+(?:int\s+)?(?:unsigned\s+)?{name}\s*=\s*(\d+)", text)
    if not m:
        raise CaseFailure(f"rtl/tx_logic.sv has no parameter {name}")
    return int(m.group(1))


# ---------------------------------------------------------------------- the design's state machines
def _strip_comments(text):
    """The source without comments and attributes ((* ... *), e.g. fsm_encoding)."""
    text = re.sub(r"\(\*\s*[A-Za-z_]\w*[^()*]*\*\)", "", text)
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def rtl_modules(rtl_dir=None):
    """{module name: body text} of every module in rtl/*.sv (comments removed)."""
    mods = {}
    for f in sorted(Path(rtl_dir or ROOT / "rtl").glob("*.sv")):
        text = _strip_comments(f.read_text())
        for m in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
            mods[m.group(1)] = m.group(2)
    return mods


def instances(mods, top="tx_logic"):
    """[(hierarchical path below the top, module name)] of every instance under top, top first ('')."""
    out = [("", top)]
    names = "|".join(re.escape(n) for n in mods)
    pat = re.compile(rf"^\s*({names})\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*(\w+)\s*\(", re.M)
    for m in pat.finditer(mods[top]):
        for sub, mod in instances(mods, m.group(1)):
            out.append((m.group(2) + ("." + sub if sub else ""), mod))
    return out


def state_registers(rtl_dir=None, top="tx_logic"):
    """Every state machine of the design, read from the source: each register (assigned with <=)
    of an enum type. [(path below the top, width, legal values)], e.g. ("u_cal.st_q", 3, {0..4})."""
    mods = rtl_modules(rtl_dir)
    if top not in mods:
        raise RuntimeError(f"no module {top} in the RTL")
    found = []
    for path, mod in instances(mods, top):
        body = mods[mod]
        for m in re.finditer(r"typedef\s+enum\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*\{([^}]*)\}\s*(\w+)\s*;", body):
            width, members, tname = int(m.group(1)) + 1, m.group(2), m.group(3)
            values, nxt = set(), 0
            for item in (x.strip() for x in members.split(",") if x.strip()):
                vm = re.match(r"\w+\s*=\s*(?:\d+\s*'\s*([bdh])\s*)?([0-9a-fA-F_]+)$", item)
                if vm:
                    base = {"b": 2, "d": 10, "h": 16, None: 10}[vm.group(1)]
                    nxt = int(vm.group(2).replace("_", ""), base)
                elif not re.match(r"\w+$", item):
                    raise RuntimeError(f"{mod}: cannot read enum member {item!r} of {tname}")
                values.add(nxt)
                nxt += 1
            for d in re.finditer(rf"^\s*{tname}\s+([\w\s,]+);", body, re.M):
                for var in (v.strip() for v in d.group(1).split(",")):
                    if var and re.search(rf"\b{var}\s*<=", body):
                        found.append(((path + "." if path else "") + var, width, values))
    return found


def deposit_include(regs):
    """The bench's deposit block (tb_deposit.svh) for these registers [(path, width, ...)]: with
    +dep_reg=K +dep_val=V +dep_w=W it writes V into register K 1 ns after the falling wclk edge in
    word clock W, then records the register's value at the next 16 falling wclk edges
    ("S w K value")."""
    lines = ["// Generated by benches/logic/modes.py (deposit_include) for this run; not committed.",
             "initial begin : deposit",
             "    integer dep_reg, dep_val, dep_w;",
             "    if ($value$plusargs(\"dep_reg=%d\", dep_reg)) begin",
             "        if (!$value$plusargs(\"dep_val=%d\", dep_val)) $fatal(1, \"tb: no +dep_val=\");",
             "        if (!$value$plusargs(\"dep_w=%d\", dep_w)) $fatal(1, \"tb: no +dep_w=\");",
             "        #1;",
             "        wait (released == 1);",
             "        do @(negedge wclk); while (nw < dep_w);",
             "        #1;",
             "        case (dep_reg)"]
    for k, (path, width, *_) in enumerate(regs):
        lines.append(f"            {k}: dut.{path} = {width}'(dep_val);")
    lines += ["            default: $fatal(1, \"tb: no state register %0d\", dep_reg);",
              "        endcase",
              "        repeat (16) begin",
              "            @(negedge wclk);",
              "            case (dep_reg)"]
    for k, (path, *_) in enumerate(regs):
        lines.append(f"                {k}: $fwrite(fd, \"S %0d %0d %0d\\n\", nw, dep_reg, dut.{path});")
    lines += ["                default: ;", "            endcase", "        end", "    end", "end", ""]
    return "\n".join(lines)


# Every other register of the design, by instance path below the top: (width, legal values,
# unused values) for the counters and registers with values that the design never reaches, and
# the reason for those whose every value is used. register_table() checks that this list and the
# enum registers (state_registers) together hold every register that the RTL assigns with <=, so
# that a register added to the RTL and left out here fails the case that deposits them.
def counter_table(rtl_dir=None):
    """{path: (width, legal, unused)}: the counters and the registers with unused values, their
    bounds from rtl/tx_logic.sv's parameters (legal is a range or a set; unused a list)."""
    par = lambda n: rtl_parameter(n, rtl_dir)      # noqa: E731
    step = par("CODE_STEP_WCLK")
    tick_w = (step - 1).bit_length() if step > 2 else 1

    def bounded(width, hi):                       # legal 0..hi
        return (width, range(0, hi + 1), list(range(hi + 1, 1 << width)))

    tab = {
        "u_cal.dcnt_q": bounded(3, 4),                            # word clocks of a decision, 0..4
        "u_cal.ccnt_q": bounded(3, par("MOVE_DECISIONS") - 1),    # confirmations at a probe code
        "u_cal.fcnt_q": bounded(3, par("STUCK_CHECKS") - 1),      # failed checks in a row
        "u_cal.pin_q": bounded(3, 7),                             # decisions at a rail (saturates)
        "u_cal.pidx_q": bounded(2, 3),                            # the probe of a check, 0..3
        "u_cal.tmr_q": bounded(10, 1023),                         # timer (saturates)
        "u_mode.cnt_q": bounded(5, 29),                           # word clocks of a burst or gap
        "u_mode.nb_q": bounded(3, 5),                             # burst number, 0..5
        "u_mode.aidx_q": bounded(3, 4),                           # ALIGN word, 0..4
        "u_slew.tick_q": (tick_w, range(0, step), list(range(step, 1 << tick_w))),
        "u_regs.data_sel_q": bounded(2, 2),                       # 3 is refused
        "u_word.u_prbs7.s_q": (7, range(1, 1 << 7), [0]),         # the all-zero state
        "u_word.u_prbs31.s_q": (31, range(1, 1 << 31), [0]),
        "u_mode.wset": bounded(5, 16),                            # a post setting, 0..16
        "u_ser2.hset_q": bounded(5, 16),
    }
    if par("IDLE_POST_DELAY_LD") >= 1:
        tab["u_ser2.g_delay.line_q[0]"] = bounded(5, 16)
    return tab


# Registers whose every value is used (by module and name), with the reason.
DATA_REGISTERS = {
    "tx_clkgen": {"rs_q": "the ld domain's reset synchroniser (a shift register of the reset)",
                  "wr_q": "the word-clock domain's reset synchroniser",
                  "seen_q": "one bit", "div_q": "one bit (fix_divider_upset upsets it)",
                  "wclk_q": "one bit (fix_divider_upset upsets it)"},
    "tx_regs": {n: "a port sample, a one-bit control or flag, a 0..15 setting or the read-back"
                for n in ("we_s", "addr_s", "wdata_s", "we_q", "enable_q", "watch_q", "start_q",
                          "reseed_q", "clear_q", "refused_q", "short_q", "long_q", "direct_q",
                          "gen1_set_q", "send_q", "gen1_q", "invert_q", "go_q", "wake_q", "rdata_q")},
    "tx_word": {"user_q": "the user word (every value is data)"},
    "tx_mode": {n: "one bit, or the word register (every value is data)"
                for n in ("wake_q", "lead_q", "ready_q", "gen1_q", "inv_q", "word", "oob_busy", "idle")},
    "tx_ser2": {"h_q": "a half (data)", "d_q": "a half (data)",
                "post_q": "the thermometer, reloaded from the setting at every falling ld edge"},
    "tx_cal": {n: "a code 0..63 or one bit"
               for n in ("side_q", "boot_q", "arr_q", "rpu_q", "rpd_q", "puh_q", "pdh_q", "en_q", "repen_q",
                         "cmpclk_q", "done_q", "tout_q", "unr_q", "stuck_q", "sync1_q", "sync2_q",
                         "apu_q", "apd_q", "fail_q", "hold_q")} | {
        n: "a code 0..63 or one bit: a term of the step rule, reloaded at every word clock from the"
           " present registers (held one word clock ahead of the decision)"
        for n in ("pin_up_q", "pin_dn_q", "rail_up_q", "rail_dn_q", "cur_p1_q", "cur_m1_q",
                  "ne_cur_q", "ne_m1_q")},
    "tx_slew": {"pu_q": "a code 0..63", "pd_q": "a code 0..63"},
}

_ASSIGNED = re.compile(r"(?:^|[;)]|\bbegin\b|\belse\b)\s*([A-Za-z_]\w*)\s*(?:\[[^\]]*\]\s*)?<=", re.M)


def assigned_registers(rtl_dir=None, top="tx_logic"):
    """{(instance path, module, register name)}: every name assigned with <= in the design."""
    mods = rtl_modules(rtl_dir)
    out = set()
    for path, mod in instances(mods, top):
        for m in _ASSIGNED.finditer(mods[mod]):
            out.add((path, mod, m.group(1)))
    return out


def register_table(rtl_dir=None, top="tx_logic"):
    """[(path, width, legal, unused)] of every state register and counter with its unused values:
    the enum registers read from the source, then counter_table(). Raises CaseFailure when a
    register that the RTL assigns is in neither list nor DATA_REGISTERS (or a listed one is
    gone)."""
    enums = state_registers(rtl_dir, top)
    counters = counter_table(rtl_dir)
    # A register inside a generate block (u_ser2.g_delay.line_q) is found under its module.
    listed = {p for p, _, _ in enums} | {re.sub(r"\.g_\w+", "", p.split("[")[0]) for p in counters}
    unknown, found = [], set()
    for path, mod, name in sorted(assigned_registers(rtl_dir, top)):
        full = (path + "." if path else "") + name
        found.add(full)
        if full in listed or name in DATA_REGISTERS.get(mod, {}):
            continue
        unknown.append(f"{full} ({mod})")
    gone = sorted(p for p in listed if p not in found)
    check(not unknown, f"registers in the RTL that the bench does not classify: {unknown}")
    check(not gone, f"registers the bench lists that the RTL does not assign: {gone}")
    out = [(p, w, legal, sorted(set(range(1 << w)) - legal)) for p, w, legal in enums]
    out += [(p, w, legal, unused) for p, (w, legal, unused) in counters.items()]
    return out


# ---------------------------------------------------------------------- reading a record
def by_word(rec):
    """{(w, wclk level): entry index} for w >= 1 (each word clock has two entries)."""
    out = {}
    for i in range(rec.n):
        if rec.w[i] >= 1:
            out[(int(rec.w[i]), int(rec.wclk[i]))] = i
    return out


COMPARED = ("d", "post", "pu", "pd", "rpu", "rpd") + runs.FLAG_NAMES + ("reg_rdata",)


def compare_runs(ref, rec, last_w):
    """The first difference of rec from ref over word clocks 1..last_w: None or (w, field,
    ref value, rec value). A missing entry is a difference too."""
    a, b = by_word(ref), by_word(rec)
    for w in range(1, last_w + 1):
        for lvl in (1, 0):
            ia, ib = a.get((w, lvl)), b.get((w, lvl))
            if ia is None or ib is None:
                return (w, "entry", ia, ib)
            for f in COMPARED:
                va, vb = int(getattr(ref, f)[ia]), int(getattr(rec, f)[ib])
                if va != vb:
                    return (w, f, va, vb)
    return None


def entry_of_w(rec, w):
    """The first entry of word clock w."""
    k = rec.first(rec.w == w)
    if k is None:
        raise CaseFailure(f"word clock {w} not in the record")
    return k


def data_start(rec, from_k):
    """The first entry at or after from_k whose d is not 0 (the first data half after idle)."""
    k = rec.first(rec.d != 0, from_k)
    if k is None:
        raise CaseFailure(f"no data after entry {from_k}")
    return k


def post_at_legs(rec):
    """post per entry shifted to meet the d half of the same entry at the legs
    (txlane/pipeline.py POST_AFTER_D_LD); entries beyond the record repeat the last value."""
    lag = pipeline.POST_AFTER_D_LD
    p = rec.post
    idx = np.clip(np.arange(rec.n) + lag, 0, rec.n - 1)
    return p[idx]


def ui_streams(rec, k0, k1):
    """(bits, post per UI) at the legs for entries k0..k1-1."""
    bits = runs.halves_to_bits(rec.d[k0:k1])
    post = np.repeat(post_at_legs(rec)[k0:k1], 16)
    return bits, post


def idle_run_check(rec, k0, k1, what, level=0):
    """Every entry k0..k1-1 electrical idle at the pins: d = level (0, or 0xffff with polarity
    inverted) and post (at the legs) = 16."""
    pl = post_at_legs(rec)
    bad = [k for k in range(k0, k1) if rec.d[k] != level or pl[k] != IDLE_POST]
    check(not bad, f"{what}: {len(bad)} of {k1 - k0} entries not electrical idle, first at word "
                   f"clock {rec.w[bad[0]] if bad else None}: d {rec.d[bad[0]] if bad else 0:#06x}, "
                   f"post {pl[bad[0]] if bad else 0:#010x}")


def prbs_from_seed_check(rec, k0, k1, gen, what, doubled=False, inverted=False):
    """Entries k0..k1-1 carry the generator's sequence from its seed (low half first; with
    doubled, each bit twice; with inverted, every bit inverted)."""
    bits = runs.halves_to_bits(rec.d[k0:k1])
    if doubled:
        odd = np.flatnonzero(bits[0::2] != bits[1::2])
        check(not len(odd), f"{what}: not every bit sent twice ({len(odd)} of {len(bits) // 2} "
                            f"pairs differ, first at UI {int(odd[0]) * 2 if len(odd) else 0})")
        bits = bits[0::2]
    want = gen(len(bits))
    if inverted:
        want = 1 - want
    wrong = np.flatnonzero(bits != want)
    check(not len(wrong), f"{what}: {len(wrong)} of {len(bits)} bits differ from txlane/prbs.py "
                          f"from its seed, first at bit {int(wrong[0]) if len(wrong) else 0}")
    return len(bits)


# ---------------------------------------------------------------------- the cases
class Modes:
    """The power-up, repair and mode cases; bench = the logic bench (its figures)."""

    def __init__(self, workdir, rtl_dir=None, rst_ps=None):
        self.workdir = Path(workdir) / "sv"
        self.rtl_dir = Path(rtl_dir or ROOT / "rtl")
        self._rst_ps = rst_ps
        self.exe = {}
        self.table = runs.comparator_table(MODEL, REXT, VDD, TEMP)
        self.states = None
        self.powerup_states = 0
        self.powerup_wrong = None
        self.powerup_notes = None
        self.oob_sequences = 0      # sequences requested by the cases that ran
        self.oob_passed = 0         # of them, those whose every check passed
        self.mode_cases = 0         # mode cases whose every check passed
        self.regs = None

    @property
    def oob_errors(self):
        """Sequences requested that did not pass every check of their case (a case that stops
        before its checks leaves its sequence counted)."""
        return self.oob_sequences - self.oob_passed

    @property
    def rst_ps(self):
        """The reset pulse of every run: docs/logic.md's RST_MIN_NS (read at first use)."""
        if self._rst_ps is None:
            self._rst_ps = rst_min_ps()
        return self._rst_ps

    # -- builds and runs
    def build(self, kind):
        if kind not in self.exe:
            self.regs = register_table(self.rtl_dir)
            # The deposit block: every register with unused values, then the divider's two.
            self.dep_paths = [p for p, *_ in self.regs] + list(DIVIDER)
            dep = [(p, w) for p, w, *_ in self.regs] + [(p, 1) for p in DIVIDER]
            inc = self.workdir / "inc"
            inc.mkdir(parents=True, exist_ok=True)
            (inc / "tb_deposit.svh").write_text(deposit_include(dep))
            # The deposit block is in the Verilator build only (Icarus refuses an integer written
            # into an enum-typed register without a cast to the design's own type).
            dep = kind == "verilator"
            self.exe[kind] = runs.build(kind, self.workdir, rtl_dir=self.rtl_dir,
                                        defines=["TB_DEPOSIT"] if dep else [],
                                        incdirs=[inc] if dep else [])
        return self.exe[kind]

    def run(self, script, tag, kind="icarus", seed=None, table=None, rst_ofs_ps=1000, plus=()):
        exe = self.build(kind)
        return runs.run(exe, script, table or self.table, self.workdir, tag, pre_ps=PRE_PS,
                        rst_ps=self.rst_ps, seed=seed, rst_ofs_ps=rst_ofs_ps, plusargs=plus)

    def standard_script(self, end=POWERUP_END_W):
        return runs.Script().write(SEND_W, A_LINK, LINK_SEND).end(end)

    def check_standard(self, rec, what):
        """A run of the standard script: the bring-up done before SEND_W; electrical idle from
        the release to the first data half; from there PRBS7 from its seed to the end."""
        k_send = entry_of_w(rec, SEND_W)
        check(rec.cal_done[k_send] == 1, f"{what}: cal_done not up by word clock {SEND_W}")
        k1 = data_start(rec, k_send)
        idle_run_check(rec, 0, k1, f"{what}: from the release to the first data half")
        check(rec.w[k1] <= SEND_W + 6, f"{what}: the first data half at word clock {rec.w[k1]}, "
                                       f"more than 6 after the LINK.send write at {SEND_W}")
        prbs_from_seed_check(rec, k1, rec.n, prbs.prbs7, f"{what}: data after LINK.send")

    # -- power-up states (repair 1's case and the two figures)
    def powerup_runs(self):
        """The X run and the N_STATES random states (made once; two cases read them)."""
        if self.states is None:
            x = self.run(self.standard_script(), "powerup_x", "icarus")
            states = []
            for n in range(1, N_STATES + 1):
                states.append(self.run(self.standard_script(), f"powerup_{n}", "verilator", seed=n))
            self.states = (x, states)
        return self.states

    def powerup(self):
        """powerup_states, powerup_wrong: every state against the run from X; the run from X
        must itself be right (idle until LINK.send, then PRBS7 from its seed)."""
        x, states = self.powerup_runs()
        wrong, kinds = [], {}
        for n, rec in enumerate(states, 1):
            diff = compare_runs(x, rec, POWERUP_END_W - 1)
            if diff is not None:
                wrong.append(n)
                kinds.setdefault(diff[1], []).append((n, diff[0]))
        # The random initialisation took effect: the pins at time 0 differ between states (not
        # in every state: where a reset synchroniser flop starts set, the design resets itself
        # at time 0, and its pins show the reset values).
        distinct = len({r.powerup_pins for r in states})
        ref_bad = None
        if distinct <= 1:
            ref_bad = (f"the {len(states)} power-up states show one and the same pin state at time "
                       "0: the random initialisation did not take effect")
        elif "x" not in x.powerup_pins:
            ref_bad = f"the run from X shows known pins before the reset: {x.powerup_pins}"
        codes = (int(x.pu[-1]), int(x.pd[-1]))
        self.powerup_notes = (f"{len(states)} states (Verilator, seeds 1..{len(states)}; "
                              f"{distinct} distinct pin states at time 0), each "
                              f"after one reset of {self.rst_ps / 1000:.3f} ns, against the run "
                              f"from X (Icarus: codes {codes}): {len(wrong)} differ"
                              + "".join(f"; first in {f}: (state, word clock) {v[:6]}"
                                        for f, v in kinds.items()))
        try:
            self.check_standard(x, "the run from X")
        except CaseFailure as e:
            ref_bad = ref_bad or str(e)
        # The figures, after the checks: the states that equal a right run from X, and the rest
        # (all of them when the run from X is itself wrong).
        self.powerup_states = 0 if ref_bad else len(states) - len(wrong)
        self.powerup_wrong = len(states) if ref_bad else len(wrong)
        check(not wrong and not ref_bad,
              self.powerup_notes + (f"; and the comparison is void: {ref_bad}" if ref_bad else ""))
        return self.powerup_notes

    def fix_halves(self):
        """Repair 1 (the word halves swapped after some power-up states): in every power-up
        state (and in the run from X) the bits at d after LINK.send obey PRBS7's recurrence
        b[k] = b[k-7] XOR b[k-6] from the 8th on, i.e. the halves come in the order sent (low half
        first). On the base RTL (68999e1) tx_clkgen's seen_q has no reset and div_q and wclk_q
        toggle independently; a state that starts with seen_q = 1 and div_q != wclk_q sends the
        high half of each word before its low half (and each pair from two words), which breaks
        the recurrence: there 14 of the 64 states fail ("777 of 3577 bits break PRBS7's
        recurrence"), and powerup_wrong is 23 (the 14, and 9 whose bring-up runs one word clock
        later than from X)."""
        x, states = self.powerup_runs()
        bad = []
        for n, rec in enumerate([x] + states):
            k = entry_of_w(rec, SEND_W + 8)
            b = runs.halves_to_bits(rec.d[k:])
            viol = np.flatnonzero(b[7:] != (b[:-7] ^ b[1:-6]))
            if len(viol):
                bad.append(f"{'the run from X' if n == 0 else f'state {n}'}: {len(viol)} of "
                           f"{len(b) - 7} bits break PRBS7's recurrence")
        check(not bad, f"{len(bad)} of {len(states) + 1} runs: {bad[:4]}")
        return (f"the run from X and {len(states)} power-up states: the data at d obeys PRBS7's "
                f"recurrence over {len(b)} bits each")

    # -- repair 2: a dead comparator after bring-up
    def fix_dead_comparator(self):
        """Repair 2: cmp_out stuck at 0 from word clock 400 for five watchdog periods, then at 1
        for five more: the driver's codes stay at the bring-up's, cal_stuck rises (and stays).
        On the base RTL the first failed probe starts a search that walks the replica to a rail
        and the driver takes the rail code at the search's time-out: "driver codes left the held
        (10, 8) with the comparator dead: first (927, 31, 8), last (5519, 0, 31)"."""
        t0, t1 = SEND_W, SEND_W + 5 * WATCH_PERIOD
        t2 = t1 + 5 * WATCH_PERIOD
        s = runs.Script().cmp(t0, 0).cmp(t1, 1).end(t2)
        rec = self.run(s, "dead_comparator")
        k0, k1 = entry_of_w(rec, t0), entry_of_w(rec, t1)
        held = (int(rec.pu[k0]), int(rec.pd[k0]))
        check(rec.cal_done[k0] == 1, "bring-up not done before the comparator died")
        moved = [(int(rec.w[k]), int(rec.pu[k]), int(rec.pd[k])) for k in range(k0, rec.n)
                 if (rec.pu[k], rec.pd[k]) != held]
        check(not moved, f"driver codes left the held {held} with the comparator dead: first "
                         f"{moved[0] if moved else None}, last {moved[-1] if moved else None}")
        for k_a, k_b, v in ((k0, k1, 0), (k1, rec.n, 1)):
            up = np.flatnonzero(rec.cal_stuck[k_a:k_b])
            check(len(up), f"cmp_out stuck at {v}: cal_stuck never rose")
        first = k0 + int(np.flatnonzero(rec.cal_stuck[k0:])[0])
        check(np.all(rec.cal_stuck[first:] == 1), "cal_stuck fell again (it is sticky)")
        return (f"driver codes held at {held} over {t2 - t0} word clocks of a dead comparator; "
                f"cal_stuck from word clock {int(rec.w[first])}")

    # -- repair 3: unused states left
    def fix_illegal_states(self):
        """Repair 3: every state machine and counter leaves an unused value. Every register with
        values that the design never reaches (register_table: the enum registers read from
        rtl/*.sv, tx_cal's search mode among them, and the counters of counter_table, each
        checked against the registers that the RTL assigns) gets each of those values deposited
        at word clock 400 (Verilator, seed 1); within 4 word clocks it must hold a legal value,
        and by the end of the run the lane must be calibrated again (cal_done) with the bring-up's
        codes. On commit e130a86's RTL tx_mode's cnt_q keeps 30 and 31 in S_IDLE and DATA_SEL
        keeps 3: 3 of its 122 deposits are not left (its search mode's unused code, a member of
        its enum there, and the slew counter's 4..63 are; the run in docs/logic.md)."""
        check(self.rtl_dir.is_dir(), "no rtl/")
        self.build("verilator")
        check(self.regs, "no register with unused values found in the RTL")
        ref = self.run(runs.Script().end(1400), "illegal_ref", "verilator", seed=1)
        want = (int(ref.pu[-1]), int(ref.pd[-1]))
        notes, bad, none = [], [], []
        for k, (path, width, legal, unused) in enumerate(self.regs):
            if not unused:
                none.append(path)
            for v in unused:
                rec = self.run(runs.Script().end(1400), f"illegal_{k}_{v}", "verilator", seed=1,
                               plus=(f"+dep_reg={k}", f"+dep_val={v}", f"+dep_w={SEND_W}"))
                vals = [(int(e[0]), int(e[2])) for e in rec.extra if int(e[1]) == k]
                if len(vals) != 16:
                    raise RuntimeError(f"deposit of {path}: {len(vals)} records, not 16")
                legal_from = next((w for w, x in vals if x in legal), None)
                if legal_from is None or legal_from > SEND_W + 4 or any(x not in legal for w, x in vals if w >= legal_from):
                    bad.append(f"{path} = {v}: values {[x for _, x in vals[:6]]}...")
                    continue
                if rec.cal_done[-1] != 1 or (int(rec.pu[-1]), int(rec.pd[-1])) != want:
                    bad.append(f"{path} = {v}: left to {vals[-1][1]}, but at the end cal_done "
                               f"{rec.cal_done[-1]}, codes ({rec.pu[-1]}, {rec.pd[-1]}), not {want}")
                    continue
                notes.append((path, v))
        check(notes or bad, f"no register with an unused value among {[p for p, *_ in self.regs]}: "
                            "nothing to deposit")
        check(not bad, f"{len(bad)} of {len(bad) + len(notes)} deposits not left: {bad[:4]}")
        per = {}
        for path, v in notes:
            per.setdefault(path, []).append(v)
        return (f"{len(notes)} unused values of {len(per)} registers left within 4 word clocks, "
                f"lane recalibrated to {want} each time: "
                + ", ".join(f"{p} {vs[0]}..{vs[-1]}" if len(vs) > 2 else f"{p} {vs}" for p, vs in per.items())
                + f"; every value used in {', '.join(none)}")

    # -- repair 8: the divider re-aligns after an upset
    def fix_divider_upset(self):
        """Repair 8: an upset of either divider register (div_q, the 2:1 stage's select, or
        wclk_q, the word clock's) while PRBS7 is sent: 1 is deposited 1 ns after the falling
        wclk edge in word clock 600, where both are 0 (Verilator, seed 1). From 4 word clocks
        after the upset to the end of the run (300 word clocks) the bits at d obey PRBS7's
        recurrence (the halves in the order sent). On commit e130a86's RTL div_q and wclk_q
        toggle independently: either upset leaves them out of step until the next reset, every
        word's halves swapped (the run in docs/logic.md)."""
        self.build("verilator")
        notes, bad = [], []
        for path in DIVIDER:
            k = self.dep_paths.index(path)
            s = runs.Script().write(SEND_W, A_LINK, LINK_SEND).end(900)
            rec = self.run(s, f"divider_{path.split('.')[-1]}", "verilator", seed=1,
                           plus=(f"+dep_reg={k}", "+dep_val=1", "+dep_w=600"))
            k0 = entry_of_w(rec, SEND_W + 8)
            k1 = entry_of_w(rec, 604)
            for a, b, when in ((k0, entry_of_w(rec, 599), "before"), (k1, rec.n, "after")):
                bits = runs.halves_to_bits(rec.d[a:b])
                viol = np.flatnonzero(bits[7:] != (bits[:-7] ^ bits[1:-6]))
                if len(viol):
                    bad.append(f"{path} upset at word clock 600: {len(viol)} of {len(bits) - 7} bits "
                               f"{when} it break PRBS7's recurrence")
            notes.append(path)
        check(not bad, "; ".join(bad))
        return (f"an upset of {' and of '.join(notes)} at word clock 600: PRBS7's recurrence holds "
                f"from 4 word clocks after it to the end of the run")

    # -- repair 9: a comparator that answers at random after the bring-up
    def fix_random_comparator(self):
        """Repair 9: from word clock 400 (the bring-up done, PRBS7 sent) the comparator answers
        at random (the bench's generator, seeds RANDOM_SEEDS), for RANDOM_W word clocks: cal_stuck
        rises within 16 watchdog periods and stays, cal_done stays 1, the driver's codes end at
        most 2 steps from the bring-up's and do not move over the last half of the run, no
        driver code goes more than WATCH_SPAN (12) steps from the bring-up's, and no cal_timeout
        or cal_unreachable. On commit e130a86's RTL the codes walk over the code range with
        cal_done 1 and no flag (the run in docs/logic.md)."""
        notes, bad = [], []
        for seed in RANDOM_SEEDS:
            s = (runs.Script().write(SEND_W - 20, A_LINK, LINK_SEND).cmp(SEND_W, "random", seed)
                 .end(SEND_W + RANDOM_W))
            rec = self.run(s, f"random_{seed}")
            k0 = entry_of_w(rec, SEND_W)
            held = (int(rec.pu[k0]), int(rec.pd[k0]))
            why = []
            if rec.cal_done[k0] != 1:
                why.append("bring-up not done before the comparator went random")
            up = np.flatnonzero(rec.cal_stuck[k0:])
            first = int(rec.w[k0 + up[0]]) if len(up) else None
            if first is None:
                why.append("cal_stuck never rose")
            elif first > SEND_W + 16 * WATCH_PERIOD:
                why.append(f"cal_stuck only at word clock {first}")
            elif not np.all(rec.cal_stuck[k0 + int(up[0]):] == 1):
                why.append("cal_stuck fell again")
            if not np.all(rec.cal_done[k0:] == 1):
                why.append("cal_done fell")
            if np.any(rec.cal_timeout[k0:]) or np.any(rec.cal_unreachable[k0:]):
                why.append("cal_timeout or cal_unreachable rose")
            pu, pd = rec.pu[k0:].astype(int), rec.pd[k0:].astype(int)
            walk = max(int(np.max(np.abs(pu - held[0]))), int(np.max(np.abs(pd - held[1]))))
            end = (int(rec.pu[-1]), int(rec.pd[-1]))
            half = entry_of_w(rec, SEND_W + RANDOM_W // 2)
            if walk > 12:
                why.append(f"the driver went {walk} steps from the bring-up's {held}")
            if max(abs(end[0] - held[0]), abs(end[1] - held[1])) > 2:
                why.append(f"the driver ended at {end}, the bring-up's {held}")
            if len({(int(a), int(b)) for a, b in zip(rec.pu[half:], rec.pd[half:])}) != 1:
                why.append("the driver's codes moved in the run's last half")
            if why:
                bad.append(f"seed {seed}: " + ", ".join(why))
            else:
                notes.append(f"seed {seed}: cal_stuck at word clock {first}, driver {held} -> {end}, "
                             f"at most {walk} steps away")
        check(not bad, "; ".join(bad))
        return f"{len(notes)} seeds of {RANDOM_W} word clocks: " + "; ".join(notes)

    # -- repair 10: cal_done falls with enable
    def fix_enable_restart(self):
        """Repair 10: CTRL.enable 1 -> 0 at word clock 600 while PRBS7 is sent, back to 1 at 620:
        cal_done falls within 4 word clocks of the first write and rises again only after the new
        bring-up, and no data half leaves d (every entry electrical idle) from 4 word clocks after
        the first write until the new cal_done; then PRBS7 from its seed. On commit e130a86's RTL
        cal_done keeps its old 1, so data goes out about 220 word clocks before the new bring-up
        ends (the run in docs/logic.md)."""
        s = (runs.Script().write(SEND_W, A_LINK, LINK_SEND).write(600, A_CTRL, 0)
             .write(620, A_CTRL, CTRL_ENABLE | CTRL_WATCH).end(1100))
        rec = self.run(s, "enable_restart")
        k_off, k_on = entry_of_w(rec, 604), entry_of_w(rec, 620)
        check(rec.cal_done[entry_of_w(rec, 600)] == 1, "bring-up not done before enable fell")
        check(np.all(rec.cal_done[k_off:k_on] == 0), "cal_done did not fall with enable")
        up = rec.first(rec.cal_done == 1, k_on)
        check(up is not None, "cal_done did not rise again after enable rose")
        k1 = data_start(rec, k_off)
        check(k1 >= up, f"data at word clock {int(rec.w[k1])}, before the new cal_done at word "
                        f"clock {int(rec.w[up])}")
        idle_run_check(rec, k_off, k1, "from enable's fall to the data after the new bring-up")
        prbs_from_seed_check(rec, k1, rec.n, prbs.prbs7, "data after the new bring-up")
        return (f"cal_done 0 from word clock 604, up again at {int(rec.w[up])}; electrical idle "
                f"until the first data half at word clock {int(rec.w[k1])}, PRBS7 from its seed")

    # -- repair 11: a sequence asked for during data starts with idle
    def fix_comreset_from_data(self):
        """Repair 11: a COMRESET asked for at word clock 600 while PRBS7 is sent: after the last
        data half, electrical idle for one gap (960 UI, within 3 UI) before the first burst, then
        the sequence (txlane/oob.py check_sequence from the first idle entry; LINK.send is
        written 0 at word clock 640, so that idle follows the sequence). On commit
        e130a86's RTL the first burst follows the data directly (the run in docs/logic.md)."""
        self.oob_sequences += 1
        s = (runs.Script().write(SEND_W, A_LINK, LINK_SEND).write(600, A_OOB, OOB_COMRESET)
             .write(640, A_LINK, 0).end(600 + 30 + 6 * 40 + 60))
        rec = self.run(s, "comreset_from_data")
        pl = post_at_legs(rec)
        k_w = entry_of_w(rec, 600)
        k0 = rec.first((rec.d == 0) & (pl == IDLE_POST), k_w)
        check(k0 is not None, "no idle after the request")
        bits, post = ui_streams(rec, k0, rec.n)
        res = oob.check_sequence(bits, post, "comreset", burst_post=0)
        errs = list(res.errors)
        lead = res.bursts[0][0] if res.bursts else 0
        if abs(lead - oob.GAP_UI["comreset"]) > oob.TOLERANCE_UI:
            errs.append(f"{lead} UI of idle between the data and the first burst, not a gap "
                        f"({oob.GAP_UI['comreset']} UI)")
        check(not errs, f"comreset from data: {errs[:4]}")
        self.oob_passed += 1
        return (f"{lead} UI of idle after the data, then bursts {[n for _, n in res.bursts]} UI "
                f"and gaps {[n for _, n in res.gaps[:-1]]} UI, post 0 in the bursts")

    # -- repair 12: polarity takes the gap's idle too
    def fix_gap_polarity(self):
        """Repair 12: LINK.invert = 1 (send 0) at word clock 380, a COMWAKE at 400: the whole
        window is the sequence inverted (check_sequence on the inverted bits), and in every UI of
        electrical idle (post 16 of 32 at the legs) the bit equals the one before, so that the
        post tap (the last bit's complement) cancels the main tap: no UI at full swing in a gap's
        first UI. On commit e130a86's RTL the gaps stay all zero after bursts that end in 1:
        each gap starts with a UI at full swing (the run in docs/logic.md)."""
        self.oob_sequences += 1
        s = (runs.Script().write(380, A_LINK, LINK_INVERT).write(SEND_W, A_OOB, OOB_COMWAKE)
             .end(SEND_W + 6 * 20 + 60))
        rec = self.run(s, "gap_polarity")
        k_w = entry_of_w(rec, SEND_W)
        bits, post = ui_streams(rec, k_w, rec.n)
        errs = []
        idle_ui = np.flatnonzero(post[1:] == IDLE_POST) + 1
        full = idle_ui[bits[idle_ui] != bits[idle_ui - 1]]
        if len(full):
            errs.append(f"{len(full)} UI of idle whose bit differs from the one before (full swing), "
                        f"at UI {[int(x) for x in full[:6]]}")
        try:
            idle_run_check(rec, entry_of_w(rec, 384), k_w, "idle before the request, inverted", level=0xFFFF)
        except CaseFailure as e:
            errs.append(str(e))
        res = oob.check_sequence(1 - bits, post, "comwake", burst_post=0)
        errs += list(res.errors)
        check(not errs, f"inverted comwake: {errs[:4]}")
        self.oob_passed += 1
        return (f"inverted COMWAKE: bursts {[n for _, n in res.bursts]} UI, gaps "
                f"{[n for _, n in res.gaps[:-1]]} UI, every idle UI equal to the one before")

    # -- repair 4: a reset of one ld period
    def fix_one_ld_reset(self):
        """Repair 4: a reset pulse of one ld period (5.333 ns) reaches every domain, at four
        phases across a word clock. After data (PRBS31, the short preset) the pulse at word clock 600:
        within 8 word clocks cal_done is 0; from then on electrical idle (LINK back to 0), and
        the bring-up runs again to the same codes. On the base RTL tx_clkgen takes rst into the
        word-clock domain only at ld edges where div_q = 1, so a one-ld pulse there is missed: at
        5600 and 8200 ps "cal_done stayed 1"; at 300 and 2900 ps the pulse is caught there, and
        the case fails for want of electrical idle after it (that logic sends PRBS after reset)."""
        notes, bad = [], []
        for ofs in (300, 2900, 5600, 8200):
            s = (runs.Script().write(300, A_DATA_SEL, 1).write(310, A_POST_SEL, 1)
                 .write(SEND_W, A_LINK, LINK_SEND).reset(600, runs.LD_PERIOD_PS).end(1100))
            rec = self.run(s, f"one_ld_{ofs}", rst_ofs_ps=ofs)
            k = entry_of_w(rec, 600)
            k8 = entry_of_w(rec, 609)
            why = None
            if not np.any(rec.cal_done[k:k8] == 0):
                why = "cal_done stayed 1"
            else:
                try:
                    idle_run_check(rec, k8, rec.n, "after the pulse")
                except CaseFailure as e:
                    why = str(e)
            if why is None and (rec.cal_done[-1] != 1 or (rec.pu[-1], rec.pd[-1]) != (rec.pu[k - 1], rec.pd[k - 1])):
                why = f"not recalibrated to the same codes: ({rec.pu[-1]}, {rec.pd[-1]})"
            if why:
                bad.append(f"{ofs} ps after the launch (1 ns after a rising wclk edge): {why}")
            else:
                notes.append(ofs)
        check(not bad, "; ".join(bad))
        return (f"one-ld reset at {notes} ps after the launch (1 ns after a rising wclk edge): idle "
                f"and recalibrated each time")

    # -- repair 5: one write per rising reg_we, at the host's word clock
    def fix_host_writes(self):
        """Repair 5: tx_logic gives the host its word clock (wclk, the bench launches every
        write from it) and makes one write per rising reg_we. reg_we held high for 255 word
        clocks with CTRL = enable | cal_start | watch_en after the bring-up: one restart only (cal_done
        falls once and is up again before reg_we drops). On the base RTL the level restarts the
        bring-up at every word clock, so cal_done stays 0 while reg_we is high and is not up again
        by the end of the run: "cal_done fell 1 and rose 0 times after the write"."""
        s = runs.Script().write(300, A_CTRL, CTRL_ENABLE | CTRL_START | CTRL_WATCH, hold=255).end(700)
        rec = self.run(s, "host_writes")
        k0, k1 = entry_of_w(rec, 300), entry_of_w(rec, 300 + 255)
        cd = rec.cal_done
        check(cd[k0] == 1, "bring-up not done before the write")
        falls = int(np.sum((cd[k0:rec.n - 1] == 1) & (cd[k0 + 1:] == 0)))
        rises = int(np.sum((cd[k0:rec.n - 1] == 0) & (cd[k0 + 1:] == 1)))
        check(falls == 1 and rises == 1, f"cal_done fell {falls} and rose {rises} times after the write")
        up = k0 + int(np.flatnonzero((cd[k0:rec.n - 1] == 0) & (cd[k0 + 1:] == 1))[0]) + 1
        check(up < k1, f"cal_done up again only at word clock {rec.w[up]}, after reg_we fell "
                       f"(word clock {300 + 255})")
        check(np.all(rec.reg_we[k0 + 2:k1 - 2] == 1), "reg_we was not held high by the bench")
        return (f"reg_we high for 255 word clocks: one restart, cal_done up again at word clock "
                f"{int(rec.w[up])}")

    # -- repair 6: driver codes one step at a time
    def fix_code_steps(self):
        """Repair 6: the driver's codes move one step at a time. A bring-up at rext 640 ohm (the
        pull-up settles near 0, 32 steps from the start code): no change of pu or pd at the
        driver's pins by more than one code between two ld entries, and the driver ends at the
        model's settled codes. On the base RTL the driver takes the settled code in one edge:
        "2 driver-code jumps of more than one step, first [(150, 'pu', 16, 0), (235, 'pd', 16, 0)]"."""
        table = runs.comparator_table(MODEL, 640.0, VDD, TEMP)
        rec = self.run(runs.Script().end(900), "code_steps", table=table)
        want = MODEL.settled_codes(VDD, TEMP, 640.0)
        jumps = [(int(rec.w[k]), side, int(a[k - 1]), int(a[k])) for side, a in (("pu", rec.pu), ("pd", rec.pd))
                 for k in range(1, rec.n) if abs(int(a[k]) - int(a[k - 1])) > 1]
        check(not jumps, f"{len(jumps)} driver-code jumps of more than one step, first {jumps[:2]}")
        got = (int(rec.pu[-1]), int(rec.pd[-1]))
        check(got == tuple(want), f"driver codes {got} at the end, the model settles at {want}")
        return f"driver {START_CODE} -> {got} one step at a time"

    # -- repair 7: electrical idle from reset, not PRBS7
    def fix_idle_before_cal(self):
        """Repair 7: from the reset's release, through the bring-up, until the host writes
        LINK.send, every word is electrical idle (d = 0, post = 16 of 32). On the base RTL PRBS7
        goes out from the release, with the long preset on post: "800 of 800 entries not
        electrical idle, first at word clock 0: d 0x0000, post 0x000007ff"."""
        rec = self.run(self.standard_script(), "idle_before_cal")
        self.check_standard(rec, "idle before calibration")
        k = entry_of_w(rec, SEND_W)
        done = rec.first(rec.cal_done == 1)
        return (f"idle over {k} entries from the release (cal_done at word clock {int(rec.w[done])}), "
                f"then PRBS7 from its seed")

    # -- mode cases
    def mode_idle(self):
        """Electrical idle: send at 400, idle at 600, send at 800: idle words d = 0 with post = 16
        of 32, the post override at the pins POST_AFTER_D_LD ld periods after the first constant
        half (txlane/pipeline.py: the whole ld periods that follow from the serializer's
        construction; the idle bench measures where that lands at the legs at each corner, which
        this RTL case cannot see), and each return to data from PRBS7's seed."""
        s = (runs.Script().write(SEND_W, A_LINK, LINK_SEND).write(600, A_LINK, 0)
             .write(800, A_LINK, LINK_SEND).end(1000))
        rec = self.run(s, "mode_idle")
        pl = post_at_legs(rec)
        long_post = therm(rtl_parameter("PRESET_LONG", self.rtl_dir))
        notes = []
        k1 = data_start(rec, entry_of_w(rec, SEND_W))
        k_off = entry_of_w(rec, 600)
        k0 = rec.first(rec.d == 0, k_off)            # the first constant half
        check(k0 is not None and rec.w[k0] <= 606, "no idle within 6 word clocks of send = 0")
        k2 = data_start(rec, k0)
        check(rec.w[k2] >= 800, f"data again at word clock {rec.w[k2]} before send = 1")
        # Data stretches: PRBS7 from its seed, post the long preset at the legs.
        prbs_from_seed_check(rec, k1, k0, prbs.prbs7, "first data")
        prbs_from_seed_check(rec, k2, rec.n, prbs.prbs7, "data after idle")
        for a, b, what in ((k1, k0, "first data"), (k2, rec.n, "data after idle")):
            bad = np.flatnonzero(pl[a:b] != long_post)
            check(not len(bad), f"{what}: post at the legs {int(pl[a + bad[0]]) if len(bad) else 0:#x} "
                                f"at word clock {int(rec.w[a + bad[0]]) if len(bad) else 0}, not the long preset")
        idle_run_check(rec, 0, k1, "idle from the release")
        idle_run_check(rec, k0, k2, "idle after send = 0")
        notes.append(f"idle {k2 - k0} entries from word clock {int(rec.w[k0])} (post 16 of 32 from "
                     f"the same entry at the legs; at the pins {pipeline.POST_AFTER_D_LD} ld after "
                     f"d, txlane/pipeline.py{' PLACEHOLDER' if pipeline.PLACEHOLDER else ''})")
        self.mode_cases += 1
        return "; ".join(notes)

    def _oob(self, kind, value, tag, gen1_setting=None, second=None):
        """One sequence requested at SEND_W; with second = (word clock, value) another request
        while the first runs, which the register map refuses (reg_refused; the window must still
        hold one sequence of six bursts)."""
        self.oob_sequences += 1
        s = runs.Script()
        if gen1_setting is not None:
            s.write(300, A_PRESET_GEN1, gen1_setting)
        s.write(SEND_W, A_OOB, value)
        if second is not None:
            s.write(second[0], A_OOB, second[1])
        gap_w = oob.GAP_UI[kind] // 32
        end = SEND_W + 6 * (10 + gap_w) + 60
        rec = self.run(s.end(end), tag)
        k_w = entry_of_w(rec, SEND_W)
        bits, post = ui_streams(rec, k_w, rec.n)
        idle_run_check(rec, 0, k_w, "idle before the request")
        # The bursts carry no de-emphasis (post 0), whatever PRESET_GEN1 holds.
        res = oob.check_sequence(bits, post, kind, burst_post=0)
        # oob_busy (word-clock domain, registered with the word) is one pulse over the sequence:
        # from the first burst word to the end of the last gap, within BUSY_SLACK_LD ld periods
        # of the words at d (the 2:1 stage's latency).
        busy = np.flatnonzero(rec.oob_busy)
        errs = list(res.errors)
        if len(busy) == 0:
            errs.append("oob_busy never rose")
        elif len(busy) != busy[-1] - busy[0] + 1:
            errs.append("oob_busy is not one pulse")
        elif res.bursts:
            seq_first = k_w + res.bursts[0][0] // 16
            seq_end = k_w + (res.bursts[-1][0] + res.bursts[-1][1] + oob.GAP_UI[kind]) // 16
            if abs(int(busy[0]) - seq_first) > BUSY_SLACK_LD or abs(int(busy[-1]) + 1 - seq_end) > BUSY_SLACK_LD:
                errs.append(f"oob_busy over entries {int(busy[0])}..{int(busy[-1])}, the sequence at d "
                            f"over {seq_first}..{seq_end - 1}")
        refused = ""
        if second is not None:
            k2 = entry_of_w(rec, second[0])
            if rec.reg_refused[k2] != 0 or not np.any(rec.reg_refused[k2:k2 + 8]):
                errs.append(f"the request at word clock {second[0]}, while the sequence ran, was "
                            "not refused (reg_refused)")
            refused = f"; a second request at word clock {second[0]} refused"
        check(not errs, f"{kind}: {errs[:4]}")
        self.oob_passed += 1
        self.mode_cases += 1
        return (f"{kind}: bursts {[n for _, n in res.bursts]} UI, gaps "
                f"{[n for _, n in res.gaps[:-1]]} UI, doubled ALIGN, post 0 of 32 in the bursts "
                f"(PRESET_GEN1 {gen1_setting if gen1_setting is not None else 'at reset'}) and 16 in "
                f"the gaps, then idle{refused}")

    def mode_comreset(self):
        """COMRESET (= COMINIT): six bursts of 320 UI of doubled ALIGN with post 0 (no
        de-emphasis), gaps of 960 UI of electrical idle, then idle; oob_busy over the sequence.
        Repair 13's case with mode_comwake: on commit e130a86's RTL the bursts carry PRESET_GEN1
        (post 10 of 32)."""
        return self._oob("comreset", OOB_COMRESET, "mode_comreset")

    def mode_comwake(self):
        """COMWAKE: as COMRESET with gaps of 320 UI, after a PRESET_GEN1 write of 7 (the bursts
        stay at post 0); a COMRESET request 20 word clocks into it is refused (one sequence only
        in the window)."""
        return self._oob("comwake", OOB_COMWAKE, "mode_comwake", gen1_setting=7,
                         second=(SEND_W + 20, OOB_COMRESET))

    def mode_gen1(self):
        """1.5 Gb/s: LINK = send | gen1 with PRBS7, then (send 0, DATA_SEL PRBS31, send | gen1):
        every bit twice, the undoubled stream PRBS7 and then PRBS31 from their seeds, post =
        PRESET_GEN1 (written 9) at the legs."""
        s = (runs.Script().write(300, A_PRESET_GEN1, 9).write(SEND_W, A_LINK, LINK_SEND | LINK_GEN1)
             .write(600, A_LINK, 0).write(620, A_DATA_SEL, 1).write(640, A_LINK, LINK_SEND | LINK_GEN1)
             .end(840))
        rec = self.run(s, "mode_gen1")
        pl = post_at_legs(rec)
        k1 = data_start(rec, entry_of_w(rec, SEND_W))
        k0 = rec.first(rec.d == 0, entry_of_w(rec, 600))
        # PRBS31 from its seed starts with 28 zeros (56 UI doubled: the first words are all zero
        # at d), so its start is where post at the legs leaves idle (the idle case checks that
        # post and d meet at the legs).
        k2 = rec.first(pl != IDLE_POST, entry_of_w(rec, 640))
        check(k2 is not None, "no data after the second send | gen1")
        n7 = prbs_from_seed_check(rec, k1, k0, prbs.prbs7, "gen1 PRBS7", doubled=True)
        n31 = prbs_from_seed_check(rec, k2, rec.n, prbs.prbs31, "gen1 PRBS31", doubled=True)
        for a, b in ((k1, k0), (k2, rec.n)):
            bad = np.flatnonzero(pl[a:b] != therm(9))
            check(not len(bad), f"gen1: post at the legs {int(pl[a + bad[0]]) if len(bad) else 0:#x}, "
                                f"not PRESET_GEN1 = 9")
        self.mode_cases += 1
        return f"every bit twice; {n7} bits of PRBS7 and {n31} of PRBS31 from their seeds; post 9 of 32"

    def mode_polarity(self):
        """Polarity: PRBS7 from send at 400; LINK = send | invert at 500: from one word boundary
        on, every bit inverted; then send = 0 with invert = 1: the idle words are inverted too
        (constant ones: electrical idle, and the post tap's complement of an inverted data stream
        is the same as of a plain one)."""
        s = (runs.Script().write(SEND_W, A_LINK, LINK_SEND).write(500, A_LINK, LINK_SEND | LINK_INVERT)
             .write(600, A_LINK, LINK_INVERT).end(700))
        rec = self.run(s, "mode_polarity")
        k1 = data_start(rec, entry_of_w(rec, SEND_W))
        pl = post_at_legs(rec)
        k0 = rec.first((rec.d == 0xFFFF) & (pl == IDLE_POST), entry_of_w(rec, 600))
        check(k0 is not None, "no idle (inverted) after send = 0")
        bits = runs.halves_to_bits(rec.d[k1:k0])
        want = prbs.prbs7(len(bits))
        diff = bits != want
        flip = int(np.flatnonzero(diff)[0]) if diff.any() else None
        check(flip is not None, "no bit inverted")
        check(flip % 32 == 0, f"inversion starts at bit {flip} of the data, not at a word boundary")
        check(not diff[:flip].any() and diff[flip:].all(),
              f"not every bit inverted from bit {flip}: {int((~diff[flip:]).sum())} not inverted")
        w_flip = int(rec.w[k1 + flip // 16])
        check(500 < w_flip <= 506, f"inverted from word clock {w_flip}, not within 6 of the write at 500")
        idle_run_check(rec, k0, rec.n, "idle with invert = 1", level=0xFFFF)
        self.mode_cases += 1
        return f"every bit inverted from data bit {flip} (a word boundary, word clock {w_flip}); idle inverted (all ones)"
