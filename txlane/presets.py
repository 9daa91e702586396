"""De-emphasis presets: how many of the 32 legs of each half sit on the post tap.

Setting k gives a post-cursor de-emphasis of -20 log10(1 - 2k/32) dB. The logic's preset registers
hold the same values (the lane bench uses these until the logic drives it).
"""
import math

LONG_POST = 8    # long channel (14 dB at 1.5 GHz): 6.0 dB; docs/design.md gives the choice
SHORT_POST = 2   # short channel (4 dB at 1.5 GHz)
LEGS = 32


def deemphasis_db(k):
    """Nominal de-emphasis of setting k, from the leg split alone."""
    if not 0 <= k < LEGS // 2:
        raise ValueError(f"post setting {k} outside 0..{LEGS // 2 - 1}")
    return -20 * math.log10(1 - 2 * k / LEGS)
