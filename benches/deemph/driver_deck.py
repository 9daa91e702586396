"""The driver as the lane wires it, for the driver benches (deemph, rl, short).

Two tx_predrv (main, post) and two tx_sst_half, wired as circuits/tx_lane.spice wires them:
p half: m = main y, p = post yb -> txp; n half: m = main yb, p = post y -> txn. The tx_ cells run
from their own supply vddd (source vdrv); the bench's kit standard cells from vddb (vbench).

Sources (real source impedance and edges, no ideal source on a tx_ pin):
- each data stream (main, post) is a PWL of logic levels with EDGE-long ramps, through a kit
  sky130_fd_sc_hd__inv_2 into the predriver's input a (the PWL holds the complement);
- every static level (codes, en, the post legs held at one level) hangs on one of two kit
  inverters, s_hi and s_lo, as in the lane bench (they carry no current once settled);
- a post leg whose level changes during the run (the de-emphasis sweep) has its own PWL and kit
  inverter.

The deck text is returned as a list of lines; the caller adds the load, the analysis and the
.control block, and includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST first.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from txlane import codes as trim_codes  # noqa: E402
from txlane import timegrid  # noqa: E402

LEGS = 32
EDGE = 40e-12            # bench source edges (as in the lane bench)
PAD_F = 200e-15          # pad and ESD capacitance at each pad (the channel models carry the same)
# Kit standard cells that the sources use (the bench's cell list must hold them).
KIT_CELLS = ("sky130_fd_sc_hd__inv_2",)
TX_CELLS = ("tx_predrv", "tx_sst_half")


def bits_of(code):
    """The six bits of a trim code, bit 0 (the half unit) first (txlane/codes.py); a code that is
    not an integer 0..63 raises CodeError (a ValueError)."""
    if not isinstance(code, int):
        raise trim_codes.CodeError(f"code {code!r} is not an integer 0..{trim_codes.CODE_MAX}")
    return trim_codes.bits(code)


def pwl(points, vdd):
    """PWL text of logic levels: points [(t, level), ...], level 0 or 1, times increasing.

    Each level is held from its time; the change to it takes EDGE. The first point sets the level
    at t = 0 (its time is ignored). Every time is on the source grid (txlane/timegrid.py: whole
    1/9 ps ticks, printed at 17 digits, so that corners that coincide by design are one number);
    a time off the grid raises timegrid.OffGridError (a ValueError)."""
    if not points:
        raise ValueError("a PWL needs at least one point")
    out = [(0.0, points[0][1] * vdd)]
    for t, level in points[1:]:
        if level not in (0, 1):
            raise ValueError(f"level {level!r} is not a logic level")
        if t < out[-1][0] + EDGE:
            raise ValueError(f"PWL change at {t:.6g} s comes before the previous edge ends")
        if level * vdd == out[-1][1]:
            continue
        t = timegrid.at(t)
        out += [(t, out[-1][1]), (timegrid.at(t + EDGE), level * vdd)]
    return "pwl(" + " ".join(f"{timegrid.fmt(t)} {v:.4f}" for t, v in out) + ")"


def stream_points(bits, t_first, ui):
    """PWL points of a bit stream: bit k holds from t_first + k ui (level 1 - bit: the kit
    inverter inverts). Before t_first the stream holds bit 0's level."""
    points = [(0.0, 1 - int(bits[0]))]
    for k, b in enumerate(bits):
        points.append((t_first + k * ui, 1 - int(b)))
    return points


def driver_lines(vdd, pu_code, pd_code, main_bits, post_bits, t_first, ui, post, post_steps=None,
                 en_net=None):
    """Deck lines of the driver with its sources.

    main_bits, post_bits: the bits on the main and post streams (bit k at the bench source from
    t_first + k ui); a single bit gives a static stream from a DC source (vmain, vpost: 0 or vdd
    at the kit inverter's input), which a .control block may change with `alter vmain dc = ...`.
    post: the number of legs on the post tap held statically (legs 0..post-1).
    post_steps: optional {leg: [(t, level), ...]} for legs whose post bit changes during the run
    (level 1 = on the post tap); these legs' bits come from their own PWL and kit inverter.
    en_net: the net that drives both halves' en, for a bench that gives en its own source;
    by default en hangs on s_hi (driving throughout).
    """
    if not 0 <= post <= LEGS:
        raise ValueError(f"post {post} outside 0..{LEGS}")
    post_steps = dict(post_steps or {})
    for leg in post_steps:
        if not 0 <= leg < LEGS:
            raise ValueError(f"post leg {leg} outside 0..{LEGS - 1}")
    def stream(bits):
        if len(bits) == 1:
            return "dc {vdd}" if int(bits[0]) == 0 else "dc 0"     # the inverter inverts
        return pwl(stream_points(bits, t_first, ui), vdd)

    lines = ["vdrv vddd 0 {vdd}", "vbench vddb 0 {vdd}",
             f"vmain smain 0 {stream(main_bits)}",
             "ximain smain 0 0 vddb vddb am sky130_fd_sc_hd__inv_2",
             f"vpost spost 0 {stream(post_bits)}",
             "xipost spost 0 0 vddb vddb ap sky130_fd_sc_hd__inv_2",
             "vs_lo ns_lo 0 {vdd}", "xs_lo ns_lo 0 0 vddb vddb s_lo sky130_fd_sc_hd__inv_2",
             "vs_hi ns_hi 0 0", "xs_hi ns_hi 0 0 vddb vddb s_hi sky130_fd_sc_hd__inv_2"]
    static = {f"pu{i}": b for i, b in enumerate(bits_of(pu_code))}
    static |= {f"pd{i}": b for i, b in enumerate(bits_of(pd_code))}
    static |= {"en": 1}
    level = {net: ("s_hi" if value else "s_lo") for net, value in static.items()}
    if en_net is not None:
        level["en"] = en_net
    post_nets = []
    for leg in range(LEGS):
        if leg in post_steps:
            points = [(t, 1 - lv) for t, lv in post_steps[leg]]   # the inverter inverts
            lines += [f"vpl{leg} npl{leg} 0 {pwl(points, vdd)}",
                      f"xipl{leg} npl{leg} 0 0 vddb vddb post{leg} sky130_fd_sc_hd__inv_2"]
            post_nets.append(f"post{leg}")
        else:
            post_nets.append("s_hi" if leg < post else "s_lo")
    codes = " ".join(level[port] for port in trim_codes.ports("pu") + trim_codes.ports("pd"))
    posts = " ".join(post_nets)
    lines += ["xpdm am mainy mainyb vddd 0 tx_predrv",
              "xpdp ap posty postyb vddd 0 tx_predrv",
              f"xhp mainy postyb {codes} {posts} {level['en']} txp vddd 0 tx_sst_half",
              f"xhn mainyb posty {codes} {posts} {level['en']} txn vddd 0 tx_sst_half"]
    return lines


def pad_lines():
    """The 200 fF of pad and ESD capacitance at each pad (bench model of the package side,
    as in the channel models), for benches without a channel."""
    return [f"cpadp txp 0 {PAD_F:.4g}", f"cpadn txn 0 {PAD_F:.4g}"]
