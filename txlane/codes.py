"""The calibration's trim codes, as tx_sst_half and tx_replica take them.

A code is 0..63 on six static bits pu0..pu5 (pd0..pd5): bit 0 is the half-weight unit of every
leg's trim network, bits 1..5 the binary units of weight 1, 2, 4, 8 and 16, so that code c puts
about c / 2 units in parallel with the leg's base. A larger code is a stronger (lower-impedance)
side. Every bench and model function that turns a code into levels or nets takes it from here.
"""

CODE_BITS = 6
NCODES = 1 << CODE_BITS
CODE_MAX = NCODES - 1


class CodeError(ValueError):
    """A code that is not an integer 0..CODE_MAX."""


def check(code, what="code"):
    """The code as an int, or CodeError for anything but an integer 0..CODE_MAX (bools too)."""
    if isinstance(code, bool) or not isinstance(code, int) and not hasattr(code, "__index__"):
        raise CodeError(f"{what} {code!r} is not an integer 0..{CODE_MAX}")
    c = int(code)
    if c != code or not 0 <= c <= CODE_MAX:
        raise CodeError(f"{what} {code!r} is not an integer 0..{CODE_MAX}")
    return c


def bits(code, what="code"):
    """[bit 0, ..., bit 5] of a code (bit 0 the half-weight unit)."""
    c = check(code, what)
    return [(c >> k) & 1 for k in range(CODE_BITS)]


def ports(side):
    """The port names of one side's code bits: ports('pu') = ['pu0', ..., 'pu5']."""
    return [f"{side}{k}" for k in range(CODE_BITS)]
