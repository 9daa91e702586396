"""Pipeline latency of the lane from tx_logic's pins to the driver's legs, and the delay of the
post override in electrical idle that follows from it.

Electrical idle is constant words on d and post = 16 of 32 legs on the post tap. The post
thermometer goes from tx_logic straight to the legs of both tx_sst_half; the data goes d ->
tx_mux16to4 -> tx_mux4to1 -> tx_predrv -> the legs, about one ld period longer. tx_logic therefore
launches its post override IDLE_POST_DELAY_LD ld periods after the half it belongs to, so that it
reaches the legs as close after the first constant bit as whole ld periods allow (post_delay_ld():
never before it). Measured, it lands RESIDUE_UI after that bit at a leg's gate: 0.97 UI at ff
(within the first bit's UI), 1.21 at tt and 1.66 at ss (in the next UI, the second constant bit).

The contract with tx_logic (rtl/tx_ser2.sv): d[15:0] and post[31:0] are both launched on the
FALLING edge of ld by flops of the same kind; the post value that goes with the half launched on
falling ld edge n is launched on falling edge n + IDLE_POST_DELAY_LD. (The harness of
model/calloop.py reads d and post at the same instant, so its capture holds each post value with
the half launched together with it, IDLE_POST_DELAY_LD halves after its own data.)

Figures (ns), measured on the transistor lane by benches/idle/latency.py, run as
`signoff sim sweeps/latency.toml latency --corner C` (C = tt, ss, ff) at commit MEASURED_AT, with
tx_sst_half extracted (the sign-off netlist) and the codes of tx_logic on the model at each corner:
- D_LAUNCH_NS: the falling ld edge at the lane's ld (vdd/2) to d0 at vdd/2: the bench's launch
  flop (sky130_fd_sc_hd__dfxtp_1 clocked through one sky130_fd_sc_hd__inv_2, as the lane bench);
- D_TO_LEGS_NS: the falling ld edge that launches a half to that half's first bit at the legs'
  m input (the main predriver's y at vdd/2), launch flop included, over all-ones and all-zeros
  halves (rising and falling first bits; RANGE gives their spread);
- M_TO_GATE_NS: m to the AOI22 output g of a main leg (the leg's own select, vdd/2);
- POST_LAUNCH_NS: the falling ld edge to post0 at vdd/2 (the same flop type);
- POST_PIN_TO_GATE_NS: post0 at vdd/2 to g of post leg 0 (its post inverter and AOI22).
"""

UI_NS = 1e9 / 3e9            # 0.3333 ns
LD_NS = 16 * UI_NS            # 5.333 ns: one ld period, one half on d
WORD_CLOCK_NS = 2 * LD_NS     # 10.667 ns, 32 UI

# benches/idle/latency.py at 517c604 (the blocks' netlists as at 68999e1; the RTL only gives the
# codes): `signoff sim sweeps/latency.toml latency --corner tt` (codes pu 9 pd 8) and
# `... --corner ss --out build/signoff/latency_ss` (codes 24 / 25) and `... --corner ff --out
# build/signoff/latency_ff` at c676998 (the same bench and blocks; the merged RTL: codes 3 / 3).
# All taken at five-bit codes, before the trim's half unit (old code k is about new code 2k).
MEASURED_AT = "517c604"
CORNERS = ("tt", "ss", "ff")
D_LAUNCH_NS = {"tt": 0.4251, "ss": 0.5725, "ff": 0.3375}
D_TO_LEGS_NS = {"tt": 5.4692, "ss": 5.4961, "ff": 5.4472}
D_TO_LEGS_RANGE_NS = {"tt": (5.4630, 5.4753), "ss": (5.4930, 5.4993), "ff": (5.4427, 5.4518)}
M_TO_GATE_NS = {"tt": 0.1202, "ss": 0.1602, "ff": 0.0950}
POST_LAUNCH_NS = {"tt": 0.5268, "ss": 0.6986, "ff": 0.4315}
POST_PIN_TO_GATE_NS = {"tt": 0.1315, "ss": 0.1771, "ff": 0.1003}

# The delay that tx_logic's parameter IDLE_POST_DELAY_LD takes: the post override launched this many
# ld periods after the first constant half (post_delay_ld() gives it at every corner; a test holds
# the two equal).
IDLE_POST_DELAY_LD = 1


def _corner(corner):
    if corner not in D_TO_LEGS_NS:
        raise ValueError(f"no pipeline latency measured at corner {corner!r} (measured: "
                         f"{', '.join(sorted(D_TO_LEGS_NS))})")
    return corner


def d_to_legs_ld(corner):
    """The data's latency to the legs in ld periods."""
    return D_TO_LEGS_NS[_corner(corner)] / LD_NS


def d_to_legs_ui(corner):
    """The data's latency to the legs in UI."""
    return D_TO_LEGS_NS[_corner(corner)] / UI_NS


def post_gate_offset_ui(corner, delay_ld=IDLE_POST_DELAY_LD):
    """Where a post change launched delay_ld ld periods after a half reaches a post leg's gate,
    against that half's first bit at a main leg's gate, in UI (0 to 1: within the first bit)."""
    c = _corner(corner)
    data = D_TO_LEGS_NS[c] + M_TO_GATE_NS[c]
    post = delay_ld * LD_NS + POST_LAUNCH_NS[c] + POST_PIN_TO_GATE_NS[c]
    return (post - data) / UI_NS


def post_pin_after_m_ns(corner):
    """When the post value launched with a half reaches the post pins, against that half's first
    bit at the legs' m input (ns; negative: the post pins lead it, by about an ld period)."""
    c = _corner(corner)
    return POST_LAUNCH_NS[c] - D_TO_LEGS_NS[c]


def post_delay_ld(corner):
    """The delay rule: the smallest whole number of ld periods whose post change reaches the post
    leg's gate no earlier than the first constant bit reaches a main leg's gate
    (post_gate_offset_ui >= 0). An earlier post change would move the legs while the half before
    is still at the pads: the last bits of a burst sent with idle's 16 legs on the post tap (their
    level near 0 V differential), or, leaving idle, the last idle UIs sent with the burst's
    setting (a differential step in the gap). The residue, post_gate_offset_ui at that delay, is
    within the first constant bit when it is below 1 UI."""
    for n in range(0, 4):
        if post_gate_offset_ui(corner, n) >= 0.0:
            return n
    raise ValueError(f"no delay of 0 to 3 ld periods puts the post change at or after the first "
                     f"constant bit at {corner}")


# The figures in ld periods and UI, and where the post change lands at IDLE_POST_DELAY_LD.
D_TO_LEGS_LD = {c: D_TO_LEGS_NS[c] / LD_NS for c in CORNERS}
D_TO_LEGS_UI = {c: D_TO_LEGS_NS[c] / UI_NS for c in CORNERS}
RESIDUE_UI = {c: post_gate_offset_ui(c) for c in CORNERS}


# ------------------------------------------------------------------ the logic bench's counts
# The logic bench (benches/logic) counts both latencies in whole UI from its sampling instant of a
# d half and of post: SAMPLE_BEFORE_LOAD_NS before the rising ld edge at which tx_mux16to4 loads
# that half, i.e. half an ld period after the falling edge that launched both, less 0.5 ns:
#   D_TO_LEGS_D_UI     a bit of a d half at tx_logic's d pins -> that bit at the legs
#   D_TO_LEGS_POST_UI  a post value at tx_logic's post pins   -> that value at the legs
# Measured (from the figures above, to a leg's gate), from that instant:
#   d:    tt 10.27, ss 10.47, ff 10.13 UI: the bit starts in UI 10 at every corner;
#   post: tt -4.52, ss -3.87, ff -4.90 UI (it reaches the legs before the sampling instant).
# Their difference, 14.34 to 15.03 UI, is not a whole number of ld periods, and the logic moves
# post by whole ld periods only. D_TO_LEGS_D_UI is the whole UI in which the data's bit starts;
# D_TO_LEGS_POST_UI is the post latency taken to the ld grid by post_delay_ld()'s rule (never
# before the first constant bit): D_TO_LEGS_D_UI - UI_PER_LD * IDLE_POST_DELAY_LD. The post change
# then lands RESIDUE_UI after the first constant bit, not in its UI at tt and ss.
PLACEHOLDER = False
UI_PER_LD = 16
SAMPLE_BEFORE_LOAD_NS = 0.5
_SAMPLE_AFTER_LAUNCH_NS = LD_NS / 2 - SAMPLE_BEFORE_LOAD_NS
D_FROM_SAMPLE_UI = {c: (D_TO_LEGS_NS[c] + M_TO_GATE_NS[c] - _SAMPLE_AFTER_LAUNCH_NS) / UI_NS
                    for c in CORNERS}
POST_FROM_SAMPLE_UI = {c: (POST_LAUNCH_NS[c] + POST_PIN_TO_GATE_NS[c] - _SAMPLE_AFTER_LAUNCH_NS)
                       / UI_NS for c in CORNERS}
_d_whole = {int(D_FROM_SAMPLE_UI[c] // 1) for c in CORNERS}
if len(_d_whole) != 1:
    raise ValueError(f"the data's bit starts in different UIs at the corners: {D_FROM_SAMPLE_UI}")
D_TO_LEGS_D_UI = _d_whole.pop()
D_TO_LEGS_POST_UI = D_TO_LEGS_D_UI - UI_PER_LD * IDLE_POST_DELAY_LD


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
