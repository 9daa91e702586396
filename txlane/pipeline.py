"""Pipeline latency of the lane from tx_logic's pins to the driver's legs, the delay rule of the
post override in electrical idle, and the logic bench's counts.

Electrical idle is constant words on d and post = 16 of 32 legs on the post tap. The post
thermometer goes from tx_logic straight to the legs of both tx_sst_half; the data goes d ->
tx_mux16to4 -> tx_mux4to1 -> tx_predrv -> the legs, about one ld period longer. tx_logic therefore
launches its post override IDLE_POST_DELAY_LD ld periods after the half it belongs to, so that it
reaches the legs as close after the first constant bit as whole ld periods allow (post_delay_ld():
never before it).

The contract with tx_logic (rtl/tx_ser2.sv): d[15:0] and post[31:0] are both launched on the
FALLING edge of ld by flops of the same kind; the post value that goes with the half launched on
falling ld edge n is launched on falling edge n + IDLE_POST_DELAY_LD. (The harness of
model/calloop.py reads d and post at the same instant, so its capture holds each post value with
the half launched together with it, IDLE_POST_DELAY_LD halves after its own data.)

No latency is stored here. The idle bench (benches/idle/idle.py) measures them on the transistor
lane in its own run at its corner (benches/idle/latency.py's deck) and hands them to the
functions below as a Latencies; IDLE_POST_DELAY_LD is read from the RTL (rtl_idle_post_delay_ld).

A Latencies holds, in ns:
- d_launch: the falling ld edge at the lane's ld (vdd/2) to d0 at vdd/2 (the bench's launch flop,
  sky130_fd_sc_hd__dfxtp_1 clocked through one sky130_fd_sc_hd__inv_2, as the lane bench);
- d_to_legs: the falling ld edge that launches a half to that half's first bit at the legs' m
  input (the main predriver's y at vdd/2), launch flop included, one value per half that starts
  with an edge (rising and falling first bits);
- m_to_gate: m to the tap select's output g of a main leg (the leg's own select, vdd/2), per edge;
- post_launch: the falling ld edge to post0 at vdd/2 (the same flop type), per post edge;
- post_pin_to_gate: post0 at vdd/2 to g of post leg 0 (its post inverter and tap select), per edge.
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UI_NS = 1e9 / 3e9            # 0.3333 ns
LD_NS = 16 * UI_NS            # 5.333 ns: one ld period, one half on d
WORD_CLOCK_NS = 2 * LD_NS     # 10.667 ns, 32 UI
UI_PER_LD = 16
RTL_FILES = ("tx_logic.sv", "tx_ser2.sv")   # both declare the parameter; their defaults must agree
_PARAMETER = re.compile(r"parameter\s+int\s+unsigned\s+IDLE_POST_DELAY_LD\s*=\s*(\d+)")


def rtl_idle_post_delay_ld(rtl_dir=ROOT / "rtl"):
    """The default of tx_logic's (and tx_ser2's) parameter IDLE_POST_DELAY_LD, read from the RTL.
    ValueError when a file is missing, declares it other than once, or the two disagree."""
    found = {}
    for name in RTL_FILES:
        path = Path(rtl_dir) / name
        if not path.is_file():
            raise ValueError(f"{path} does not exist: no IDLE_POST_DELAY_LD to read")
        values = _PARAMETER.findall(path.read_text())
        if len(values) != 1:
            raise ValueError(f"{path} declares IDLE_POST_DELAY_LD {len(values)} times, not once")
        found[name] = int(values[0])
    if len(set(found.values())) != 1:
        raise ValueError(f"the RTL's defaults of IDLE_POST_DELAY_LD disagree: {found}")
    return found[RTL_FILES[0]]


@dataclass(frozen=True)
class Latencies:
    """The lane's latencies at one corner, measured in one run (ns; the module docstring)."""
    corner: str
    d_launch: tuple
    d_to_legs: tuple
    m_to_gate: tuple
    post_launch: tuple
    post_pin_to_gate: tuple

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner {self.corner!r} is not a name")
        for name in ("d_launch", "d_to_legs", "m_to_gate", "post_launch", "post_pin_to_gate"):
            values = tuple(float(x) for x in getattr(self, name))
            if not values:
                raise ValueError(f"{name} at {self.corner}: no value measured")
            if not all(math.isfinite(x) and 0.0 < x < 4 * LD_NS for x in values):
                raise ValueError(f"{name} at {self.corner}: {values} ns is not a latency of "
                                 f"0 to 4 ld periods")
            object.__setattr__(self, name, values)
        if len(self.d_to_legs) != len(self.m_to_gate):
            raise ValueError(f"at {self.corner}: {len(self.d_to_legs)} data edges to the legs but "
                             f"{len(self.m_to_gate)} to a main leg's gate")
        if len(self.post_launch) != len(self.post_pin_to_gate):
            raise ValueError(f"at {self.corner}: {len(self.post_launch)} post launches but "
                             f"{len(self.post_pin_to_gate)} post edges at the gate")

    @staticmethod
    def _mean(values):
        return sum(values) / len(values)

    def data_at_gate_ns(self):
        """Each measured first bit at a main leg's gate, from its falling ld edge (ns)."""
        return [a + b for a, b in zip(self.d_to_legs, self.m_to_gate)]

    def post_at_gate_ns(self):
        """Each measured post change at a post leg's gate, from its falling ld edge (ns)."""
        return [a + b for a, b in zip(self.post_launch, self.post_pin_to_gate)]


def _check(lat):
    if not isinstance(lat, Latencies):
        raise ValueError(f"{lat!r} is not a Latencies measured at a corner")
    return lat


def d_to_legs_ld(lat):
    """The data's mean latency to the legs in ld periods."""
    return Latencies._mean(_check(lat).d_to_legs) / LD_NS


def d_to_legs_ui(lat):
    """The data's mean latency to the legs in UI."""
    return Latencies._mean(_check(lat).d_to_legs) / UI_NS


def post_gate_offset_ui(lat, delay_ld):
    """Where a post change launched delay_ld ld periods after a half reaches a post leg's gate,
    against that half's first bit at a main leg's gate, in UI, taken at its worst: the earliest
    measured post change (rising or falling) against the latest measured first bit (rising or
    falling). 0 to 1: within the first constant bit."""
    _check(lat)
    return (delay_ld * LD_NS + min(lat.post_at_gate_ns()) - max(lat.data_at_gate_ns())) / UI_NS


def post_pin_after_m_ns(lat):
    """When the post value launched with a half reaches the post pins, against that half's first
    bit at the legs' m input (ns, means; negative: the post pins lead it, by about an ld period)."""
    _check(lat)
    return Latencies._mean(lat.post_launch) - Latencies._mean(lat.d_to_legs)


def post_delay_ld(lat):
    """The delay rule: the smallest whole number of ld periods whose post change reaches the post
    leg's gate no earlier than the first constant bit reaches a main leg's gate
    (post_gate_offset_ui >= 0). An earlier post change would move the legs while the half before
    is still at the pads: the last bits of a burst sent with idle's 16 legs on the post tap (their
    level near 0 V differential), or, leaving idle, the last idle UIs sent with the burst's
    setting (a differential step in the gap). The residue, post_gate_offset_ui at that delay, is
    within the first constant bit when it is below 1 UI."""
    for n in range(0, 4):
        if post_gate_offset_ui(lat, n) >= 0.0:
            return n
    raise ValueError(f"no delay of 0 to 3 ld periods puts the post change at or after the first "
                     f"constant bit at {lat.corner}")


def check_rule(lat, delay_ld):
    """ValueError when delay_ld (the RTL's IDLE_POST_DELAY_LD) is not the rule's delay at this
    corner: too short (the post change reaches the legs before the first constant bit) or longer
    than the smallest that meets the rule (it lands a whole ld period later than it need).
    Returns the residue, post_gate_offset_ui at delay_ld."""
    want = post_delay_ld(lat)
    residue = post_gate_offset_ui(lat, delay_ld)
    if delay_ld != want:
        why = ("reaches the post leg's gate before the first constant bit reaches a main leg's "
               "gate" if delay_ld < want else "lands a whole ld period later than the rule's delay")
        raise ValueError(f"IDLE_POST_DELAY_LD = {delay_ld} breaks the delay rule at {lat.corner}: "
                         f"the post change {why} ({residue:+.3f} UI from it; the rule gives "
                         f"{want} ld periods)")
    return residue


# ------------------------------------------------------------------ the logic bench's counts
# The logic bench (benches/logic) counts both latencies in whole UI from its sampling instant of a
# d half and of post: SAMPLE_BEFORE_LOAD_NS before the rising ld edge at which tx_mux16to4 loads
# that half, i.e. half an ld period after the falling edge that launched both, less 0.5 ns:
#   D_TO_LEGS_D_UI     a bit of a d half at tx_logic's d pins -> that bit at the legs
#   D_TO_LEGS_POST_UI  a post value at tx_logic's post pins   -> that value at the legs
#
# They follow from the serializer's construction:
# - d: the half sits in the logic's word register from the falling ld edge that launches it and
#   is sampled 0.5 ns (1.5 UI) before ld rises. ld rises t_cq (tx_div4's clock-to-ld) after a
#   rising phase-0 edge; tx_mux16to4's load pulse takes the word at the next rising ck edge, one
#   ck period (T = 4 UI) after that one, and its first window carrying d0 opens one ck period
#   after the load, when c0 rises at tx_mux4to1 (window 0: c270 AND c0). So d0's window opens
#   1.5 + 4 + 4 UI - t_cq = 9.5 UI - t_cq after the sampling instant, and d0 reaches a main leg's
#   gate delta = t_mux4to1 + t_predrv + t_select - t_cq later. Whenever 0.5 UI <= delta < 1.5 UI
#   (the gates' delays from a phase's edge to the leg, less the divider's clock-to-ld: about 0.6
#   to 1.0 UI), the bit starts in UI D_TO_LEGS_D_UI = 10 from the sampling instant. That
#   condition is analog: the idle bench checks it at every corner it runs, from its own run's
#   latencies (d_from_sample_ui).
# - post: the post pins drive the legs' selects directly (no register between), so post reaches
#   the legs within the ld period of its launch; the logic moves post by whole ld periods only,
#   and tx_ser2 launches the post value of a half IDLE_POST_DELAY_LD falling edges after that
#   half. The post latency is therefore counted on the ld grid, by the delay rule (never before
#   the first constant bit, which the idle bench checks at every corner it runs):
#   D_TO_LEGS_POST_UI = D_TO_LEGS_D_UI - UI_PER_LD * IDLE_POST_DELAY_LD.
# - So a post entry of the logic's record meets at the legs the d half of the entry
#   POST_AFTER_D_LD = IDLE_POST_DELAY_LD ld periods earlier (post_after_d_ld()).
PLACEHOLDER = False
SAMPLE_BEFORE_LOAD_NS = 0.5
_SAMPLE_AFTER_LAUNCH_NS = LD_NS / 2 - SAMPLE_BEFORE_LOAD_NS
D_TO_LEGS_D_UI = 10
IDLE_POST_DELAY_LD = rtl_idle_post_delay_ld()
D_TO_LEGS_POST_UI = D_TO_LEGS_D_UI - UI_PER_LD * IDLE_POST_DELAY_LD


def d_from_sample_ui(lat):
    """Each measured first bit at a main leg's gate, from the logic bench's sampling instant (UI)."""
    return [(x - _SAMPLE_AFTER_LAUNCH_NS) / UI_NS for x in _check(lat).data_at_gate_ns()]


def post_from_sample_ui(lat):
    """Each measured post change at a post leg's gate, from the logic bench's sampling instant (UI)."""
    return [(x - _SAMPLE_AFTER_LAUNCH_NS) / UI_NS for x in _check(lat).post_at_gate_ns()]


def check_logic_counts(lat, d_ui=D_TO_LEGS_D_UI):
    """ValueError unless every measured first bit at a main leg's gate starts in UI d_ui from the
    logic bench's sampling instant (d_ui <= d_from_sample_ui < d_ui + 1), the count that the
    construction gives. Returns the measured values."""
    got = d_from_sample_ui(lat)
    bad = [x for x in got if not d_ui <= x < d_ui + 1]
    if bad:
        raise ValueError(f"at {lat.corner} the data's bit reaches a main leg's gate "
                         f"{', '.join(f'{x:.3f}' for x in got)} UI after the logic bench's "
                         f"sampling instant, not in UI {d_ui} as the serializer's construction "
                         f"gives (D_TO_LEGS_D_UI)")
    return got


def post_after_d_ld(d_ui=None, post_ui=None):
    """ld periods by which a post change at the pins must come after the d half (at the pins)
    whose bits it is to meet at the legs (negative: before). Refuses a difference that is not a
    whole number of ld periods (the logic moves post by whole ld periods only)."""
    d_ui = D_TO_LEGS_D_UI if d_ui is None else d_ui
    post_ui = D_TO_LEGS_POST_UI if post_ui is None else post_ui
    diff = d_ui - post_ui
    if diff % UI_PER_LD:
        raise ValueError(f"D_TO_LEGS_D_UI - D_TO_LEGS_POST_UI = {diff} UI is not a whole number "
                         f"of ld periods ({UI_PER_LD} UI)")
    return diff // UI_PER_LD


POST_AFTER_D_LD = post_after_d_ld()
