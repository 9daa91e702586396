"""Pseudo-random bit sequences (PRBS7, PRBS31) and 16-bit words, as the lane sends them.

Both generators are Fibonacci shift registers of n bits s[0..n-1], s[0] the newest. One step:

    new = s[n-1] XOR s[m-1]            (polynomial x^n + x^m + 1)
    s[i] = s[i-1] for i = n-1 .. 1;  s[0] = new
    output new

The seed gives the starting register: bit i of the seed is s[i]. Equivalently the output b
obeys b[k] = b[k-n] XOR b[k-m], the seed bits standing for the n bits before the first output
(s[i] = b[-1-i]). Both polynomials are primitive, so any non-zero seed gives the full period
2^n - 1 (127 for PRBS7, 2147483647 for PRBS31).
"""

import numpy as np


def prbs7(n, seed=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1: new = s[6] XOR s[5], shifted in at s[0] and output.

    Period 127. With the default seed 0x7F (all ones) the output starts 0000001.
    """
    return _lfsr(n, order=7, tap=6, seed=seed)


def prbs31(n, seed=0x7FFFFFFF):
    """n bits of PRBS31, x^31 + x^28 + 1: new = s[30] XOR s[27], shifted in at s[0] and output.

    Period 2^31 - 1. With the default seed 0x7FFFFFFF (all ones) the output starts with 28 zeros
    and then a one.
    """
    return _lfsr(n, order=31, tap=28, seed=seed)


def _lfsr(n, order, tap, seed):
    """Output b[k] = b[k-order] XOR b[k-tap] of the register defined in the module docstring."""
    if n < 0:
        raise ValueError(f"bit count must not be negative, got {n}")
    if not 0 < seed < 1 << order:
        raise ValueError(f"seed must be a non-zero {order}-bit value, got {seed:#x}")
    # History: the seed's bits oldest first (s[order-1] .. s[0]), then the outputs.
    history = np.zeros(order + n, dtype=np.uint8)
    history[:order] = [(seed >> i) & 1 for i in range(order - 1, -1, -1)]
    # b[k] depends on bits at least `tap` older, so `tap` bits at a time can be formed at once.
    for start in range(order, order + n, tap):
        stop = min(start + tap, order + n)
        history[start:stop] = (history[start - order:stop - order]
                               ^ history[start - tap:stop - tap])
    return history[order:]


def words16(bits):
    """Pack bits into 16-bit words: bit j of word w is bits[16 w + j] (d0 is the first in time)."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) % 16:
        raise ValueError(f"need a flat list of a multiple of 16 bits, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    weights = 1 << np.arange(16)
    return [int(word) for word in bits.reshape(-1, 16).astype(np.int64) @ weights]


def bits_from_words16(words):
    """Unpack 16-bit words into bits, the inverse of words16: bit j of each word is d_j, d0 first."""
    out = []
    for word in words:
        if not 0 <= word <= 0xFFFF:
            raise ValueError(f"not a 16-bit word: {word!r}")
        out.extend((int(word) >> j) & 1 for j in range(16))
    return np.array(out, dtype=np.uint8)
