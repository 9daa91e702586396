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

Each repair case's docstring says how it fails on the logic before the repairs (commit 68999e1's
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
    """The bench's deposit block (tb_deposit.svh) for these state registers: with +dep_reg=K
    +dep_val=V +dep_w=W it writes V into register K at the falling wclk edge in word clock W,
    then records the register's value at the next 16 falling wclk edges ("S w K value")."""
    lines = ["// Generated by benches/logic/modes.py (deposit_include) for this run; not committed.",
             "initial begin : deposit",
             "    integer dep_reg, dep_val, dep_w;",
             "    if ($value$plusargs(\"dep_reg=%d\", dep_reg)) begin",
             "        if (!$value$plusargs(\"dep_val=%d\", dep_val)) $fatal(1, \"tb: no +dep_val=\");",
             "        if (!$value$plusargs(\"dep_w=%d\", dep_w)) $fatal(1, \"tb: no +dep_w=\");",
             "        #1;",
             "        wait (released == 1);",
             "        do @(negedge wclk); while (nw < dep_w);",
             "        case (dep_reg)"]
    for k, (path, width, _) in enumerate(regs):
        lines.append(f"            {k}: dut.{path} = {width}'(dep_val);")
    lines += ["            default: $fatal(1, \"tb: no state register %0d\", dep_reg);",
              "        endcase",
              "        repeat (16) begin",
              "            @(negedge wclk);",
              "            case (dep_reg)"]
    for k, (path, _, _) in enumerate(regs):
        lines.append(f"                {k}: $fwrite(fd, \"S %0d %0d %0d\\n\", nw, dep_reg, dut.{path});")
    lines += ["                default: ;", "            endcase", "        end", "    end", "end", ""]
    return "\n".join(lines)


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


def idle_run_check(rec, k0, k1, what):
    """Every entry k0..k1-1 electrical idle at the pins: d = 0 and post (at the legs) = 16."""
    pl = post_at_legs(rec)
    bad = [k for k in range(k0, k1) if rec.d[k] != 0 or pl[k] != IDLE_POST]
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
        self.oob_sequences = 0
        self.oob_errors = 0
        self.mode_cases = 0
        self.regs = None

    @property
    def rst_ps(self):
        """The reset pulse of every run: docs/logic.md's RST_MIN_NS (read at first use)."""
        if self._rst_ps is None:
            self._rst_ps = rst_min_ps()
        return self._rst_ps

    # -- builds and runs
    def build(self, kind):
        if kind not in self.exe:
            self.regs = state_registers(self.rtl_dir)
            inc = self.workdir / "inc"
            inc.mkdir(parents=True, exist_ok=True)
            (inc / "tb_deposit.svh").write_text(deposit_include(self.regs))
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
        self.powerup_states = len(states)
        self.powerup_wrong = len(wrong)
        # The random initialisation took effect: the pins at time 0 differ between states (not
        # in every state: where a reset synchroniser flop starts set, the design resets itself
        # at time 0, and its pins show the reset values).
        distinct = len({r.powerup_pins for r in states})
        check(distinct > 1, f"the {len(states)} power-up states show one and the same pin state "
                            "at time 0: the random initialisation did not take effect")
        check("x" in x.powerup_pins, f"the run from X shows known pins before the reset: {x.powerup_pins}")
        codes = (int(x.pu[-1]), int(x.pd[-1]))
        self.powerup_notes = (f"{len(states)} states (Verilator, seeds 1..{len(states)}; "
                              f"{distinct} distinct pin states at time 0), each "
                              f"after one reset of {self.rst_ps / 1000:.3f} ns, against the run "
                              f"from X (Icarus: codes {codes}): {len(wrong)} differ"
                              + "".join(f"; first in {f}: (state, word clock) {v[:6]}"
                                        for f, v in kinds.items()))
        ref_bad = None
        try:
            self.check_standard(x, "the run from X")
        except CaseFailure as e:
            ref_bad = str(e)
        check(not wrong and not ref_bad,
              self.powerup_notes + (f"; and the run from X itself is wrong: {ref_bad}" if ref_bad else ""))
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
        """Repair 3: every state machine leaves an unused state. Each enum-typed register of
        the design (read from rtl/*.sv) gets each unused value deposited at word clock 400
        (Verilator, seed 1); within 4 word clocks it must hold a legal value, and by the end of
        the run the lane must be calibrated again (cal_done) with the bring-up's codes. On the
        base RTL tx_cal's st_q keeps an unused value (its case has `default: ;`)."""
        check(self.rtl_dir.is_dir(), "no rtl/")
        self.build("verilator")
        check(self.regs, "no state machine (enum-typed register) found in the RTL")
        ref = self.run(runs.Script().end(1400), "illegal_ref", "verilator", seed=1)
        want = (int(ref.pu[-1]), int(ref.pd[-1]))
        notes, bad = [], []
        for k, (path, width, legal) in enumerate(self.regs):
            unused = sorted(set(range(1 << width)) - legal)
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
                notes.append(f"{path}={v}")
        check(notes or bad, f"no state register with an unused value among {[p for p, _, _ in self.regs]}: "
                            "nothing to deposit")
        check(not bad, f"{len(bad)} deposits not left: {bad[:4]}")
        return (f"{len(notes)} unused values ({', '.join(notes)}) of {len(self.regs)} state "
                f"registers ({', '.join(p for p, _, _ in self.regs)}) left within 4 word clocks, "
                f"lane recalibrated to {want}")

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
        half (txlane/pipeline.py: the whole ld periods that the lane's measured latency gives; at
        the legs that lands 0.97 / 1.21 / 1.66 UI after the first constant bit at ff / tt / ss,
        so "the same UI" holds at ff only, which this RTL case cannot see), and each return to
        data from PRBS7's seed."""
        self.mode_cases += 1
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
        return "; ".join(notes)

    def _oob(self, kind, value, tag, gen1_setting=None, second=None):
        """One sequence requested at SEND_W; with second = (word clock, value) another request
        while the first runs, which the register map refuses (reg_refused; the window must still
        hold one sequence of six bursts)."""
        self.mode_cases += 1
        s = runs.Script()
        if gen1_setting is not None:
            s.write(300, A_PRESET_GEN1, gen1_setting)
        setting = gen1_setting if gen1_setting is not None else rtl_parameter("PRESET_GEN1", self.rtl_dir)
        s.write(SEND_W, A_OOB, value)
        if second is not None:
            s.write(second[0], A_OOB, second[1])
        gap_w = oob.GAP_UI[kind] // 32
        end = SEND_W + 6 * (10 + gap_w) + 60
        rec = self.run(s.end(end), tag)
        k_w = entry_of_w(rec, SEND_W)
        bits, post = ui_streams(rec, k_w, rec.n)
        idle_run_check(rec, 0, k_w, "idle before the request")
        res = oob.check_sequence(bits, post, kind, burst_post=therm(setting))
        self.oob_sequences += 1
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
        if errs:
            self.oob_errors += 1
        check(not errs, f"{kind}: {errs[:4]}")
        return (f"{kind}: bursts {[n for _, n in res.bursts]} UI, gaps "
                f"{[n for _, n in res.gaps[:-1]]} UI, doubled ALIGN, post {setting} of 32 in the "
                f"bursts and 16 in the gaps, then idle{refused}")

    def mode_comreset(self):
        """COMRESET (= COMINIT): six bursts of 320 UI of doubled ALIGN with post = PRESET_GEN1's
        default, gaps of 960 UI of electrical idle, then idle; oob_busy over the sequence."""
        return self._oob("comreset", OOB_COMRESET, "mode_comreset")

    def mode_comwake(self):
        """COMWAKE: as COMRESET with gaps of 320 UI, after a PRESET_GEN1 write of 7; a COMRESET
        request 20 word clocks into it is refused (one sequence only in the window)."""
        return self._oob("comwake", OOB_COMWAKE, "mode_comwake", gen1_setting=7,
                         second=(SEND_W + 20, OOB_COMRESET))

    def mode_gen1(self):
        """1.5 Gb/s: LINK = send | gen1 with PRBS7, then (send 0, DATA_SEL PRBS31, send | gen1):
        every bit twice, the undoubled stream PRBS7 and then PRBS31 from their seeds, post =
        PRESET_GEN1 (written 9) at the legs."""
        self.mode_cases += 1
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
        return f"every bit twice; {n7} bits of PRBS7 and {n31} of PRBS31 from their seeds; post 9 of 32"

    def mode_polarity(self):
        """Polarity: PRBS7 from send at 400; LINK = send | invert at 500: from one word boundary
        on, every bit inverted; then send = 0 with invert = 1: idle words are not inverted."""
        self.mode_cases += 1
        s = (runs.Script().write(SEND_W, A_LINK, LINK_SEND).write(500, A_LINK, LINK_SEND | LINK_INVERT)
             .write(600, A_LINK, LINK_INVERT).end(700))
        rec = self.run(s, "mode_polarity")
        k1 = data_start(rec, entry_of_w(rec, SEND_W))
        k0 = rec.first(rec.d == 0, entry_of_w(rec, 600))
        check(k0 is not None, "no idle after send = 0")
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
        idle_run_check(rec, k0, rec.n, "idle with invert = 1")
        return f"every bit inverted from data bit {flip} (a word boundary, word clock {w_flip}); idle not inverted"
