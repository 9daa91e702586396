"""Measurement code of the 3 Gb/s SST transmitter lane: waveform tables, PRBS, and the figures.

The de-emphasis from a waveform is in txlane.deemph, the return loss in txlane.rl.
"""

from .measure import (EyeResult, Segment, align, compare_bits, compare_segments, deemph_db,
                      deemph_summary, energy_pj_per_bit, latency_scores, mean_power, sample,
                      zout_ohm)
from .prbs import bits_from_words16, prbs7, prbs31, words16
from .wave import WaveformError, read_ac_table, read_op, read_table

__all__ = [
    "EyeResult", "Segment", "WaveformError", "align", "bits_from_words16", "compare_bits",
    "compare_segments", "deemph_db", "deemph_summary", "energy_pj_per_bit", "latency_scores",
    "mean_power", "prbs7", "prbs31", "read_ac_table", "read_op", "read_table", "sample", "words16",
    "zout_ohm",
]
