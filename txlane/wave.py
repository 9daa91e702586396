"""Reading ngspice tables written by `wrdata`: transient waveforms and AC sweeps.

The benches write their waveforms from a .control block with

    set wr_singlescale
    set wr_vecnames
    set numdgt=15
    wrdata FILE v(a) v(b) ...

which gives one header line of vector names, the first being the scale (`time`), then one row per
time point: the time, then one column per vector, separated by spaces, each line ending in a
newline. (`numdgt=15` is advised: with ngspice's default of 9 digits, time points closer than a
part in 1e8 would print as equal and the reader would refuse them as not increasing.)

After an AC analysis the same commands write the scale `frequency` (real) and each vector, which is
complex, as two columns, its real then its imaginary part, the name given twice in the header:

    frequency v(a) v(a) v(b) v(b)

read_ac_table() reads those. After an operating point (`op`) they write one row, under a header
whose first name is whatever vector ngspice takes as the op plot's scale (a node's name, say),
then the vectors asked for; read_op() reads that. (ngspice writes no file at all when a vector is
unknown, such as i(I1) of a current source: the reader then fails on the missing file.)
"""

import re
from pathlib import Path

import numpy as np

# A decimal number as ngspice prints it: no nan, no inf, no underscores, no hex.
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# A run is truncated when its last time falls short of the requested stop time by more than this
# fraction of the stop time.
T_STOP_TOLERANCE = 1e-3


class WaveformError(ValueError):
    """A waveform file that is missing, truncated, garbled or lacks what was asked of it."""


def read_table(path, names, t_stop=None):
    """Read an ngspice `wrdata` table (wr_singlescale, wr_vecnames) into arrays.

    Definition: the file is a header line of vector names, the first of which is the scale `time`,
    followed by rows of numbers, one field per header name; every line ends in a newline. The result
    maps 'time' and each requested name to a numpy array of its column.

    names: the vectors wanted, spelt as in the header. SPICE names are case-insensitive (ngspice
    writes the name as the deck spelt it), so they are matched ignoring case; the result uses the
    requested spelling.
    t_stop: the stop time the run asked for, in seconds, or None. When given, a last time more than
    0.1 % of t_stop short of it means the run stopped early, and the file is refused.

    Raises WaveformError on: a missing or empty file; a scale other than time; a header name given
    twice; a requested name missing from the header; a row with the wrong number of fields,
    including a last line cut short (it lacks its newline); a field that is not a finite decimal
    number; time not strictly increasing; fewer than two rows; a run short of t_stop.
    Nothing is defaulted.
    """
    if isinstance(names, str):
        raise TypeError("names must be a list of vector names, not one string")
    path = Path(path)
    header, table = _read_rows(path, lambda header: _check_header(path, header, names, "time"))
    time = table[:, 0]
    _check_increasing(path, time, "time")
    if t_stop is not None:
        if not t_stop > 0:
            raise WaveformError(f"{path}: t_stop must be positive, got {t_stop!r}")
        if time[-1] < t_stop * (1.0 - T_STOP_TOLERANCE):
            raise WaveformError(
                f"{path}: the run ends at {time[-1]:.6g} s, short of t_stop {t_stop:.6g} s: "
                "the simulation stopped early")

    column = {name.lower(): index for index, name in enumerate(header)}
    result = {"time": time}
    for name in names:
        result[name] = table[:, column[name.lower()]]
    return result


def read_ac_table(path, names):
    """Read an ngspice `wrdata` table of an AC analysis (wr_singlescale, wr_vecnames).

    Definition: the header is the scale `frequency` and then each complex vector's name twice, its
    real and its imaginary column side by side; then rows of numbers, one field per header name;
    every line ends in a newline. The result maps 'frequency' (Hz, real) and each requested name
    to a complex numpy array, real column + 1j * imaginary column.

    names: the vectors wanted, matched ignoring case as for read_table().
    Raises WaveformError on what read_table() refuses (frequency in place of time), and on a
    header whose vectors are not each named twice in a row (a real vector, or a transient table).
    The band that a figure needs is the caller's to check (txlane.rl does).
    """
    if isinstance(names, str):
        raise TypeError("names must be a list of vector names, not one string")
    path = Path(path)
    header, table = _read_rows(path, lambda header: _check_ac_header(path, header, names))
    pairs = [name.lower() for name in header[1::2]]
    frequency = table[:, 0]
    _check_increasing(path, frequency, "frequency")
    if frequency[0] <= 0:
        raise WaveformError(f"{path}: frequency {frequency[0]:.6g} Hz is not positive")
    result = {"frequency": frequency}
    for name in names:
        index = 1 + 2 * pairs.index(name.lower())
        result[name] = table[:, index] + 1j * table[:, index + 1]
    return result


def read_op(path, names):
    """Read an ngspice `wrdata` table of one operating point (wr_singlescale, wr_vecnames).

    Definition: the header is the op plot's scale (any name) and then the vectors written; then
    exactly one row of numbers, one field per header name, ending in a newline. The result maps
    each requested name (matched ignoring case, among the names after the scale) to its value.
    Raises WaveformError on what read_table() refuses (but the scale), a requested name that is
    only the scale, and any number of rows other than one.
    """
    if isinstance(names, str):
        raise TypeError("names must be a list of vector names, not one string")
    path = Path(path)

    def check(header):
        if len(header) < 2:
            raise WaveformError(f"{path}: the header {header} names no vector after the scale")
        _check_header(path, ["scale"] + header[1:], names, "scale")

    header, table = _read_rows(path, check, min_rows=1)
    if len(table) != 1:
        raise WaveformError(f"{path}: {len(table)} rows where one operating point has one")
    column = {name.lower(): index for index, name in enumerate(header) if index}
    return {name: float(table[0, column[name.lower()]]) for name in names}


def _check_ac_header(path, header, names):
    """Raise WaveformError unless the header is frequency and pairs of names, every name there."""
    if header[0].lower() != "frequency":
        raise WaveformError(f"{path}: the scale is {header[0]!r}, not frequency: not an AC table")
    vectors = header[1:]
    if len(vectors) % 2 or [n.lower() for n in vectors[0::2]] != [n.lower() for n in vectors[1::2]]:
        raise WaveformError(f"{path}: the header {header} does not name each vector twice in a "
                            "row (real and imaginary part): not a table of complex vectors")
    _check_header(path, [header[0]] + vectors[0::2], names, "frequency")


def _read_rows(path, check_header, min_rows=2):
    """(header names, rows as a float array) of a wrdata file: check_header(header) runs on the
    header before the rows are read; the rows are checked field by field, at least min_rows."""
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise WaveformError(f"{path}: empty waveform file")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line has no end of line: the file is truncated")

    lines = text[:-1].split("\n")
    header = lines[0].split()
    if not header:
        raise WaveformError(f"{path}: the first line holds no vector names")
    for name in header:
        if _NUMBER.fullmatch(name):
            raise WaveformError(f"{path}: the header holds a number {name!r}: "
                                "was the file written without wr_vecnames?")
    check_header(header)
    fields = []
    for line_no, line in enumerate(lines[1:], start=2):
        row = line.split()
        if len(row) != len(header):
            raise WaveformError(
                f"{path}:{line_no}: {len(row)} fields where the header names {len(header)}")
        for field in row:
            if not _NUMBER.fullmatch(field):
                raise WaveformError(f"{path}:{line_no}: field {field!r} is not a finite number")
        fields.append(row)
    if len(fields) < min_rows:
        raise WaveformError(f"{path}: {len(fields)} data rows, at least {min_rows} are needed")
    table = np.array(fields, dtype=float)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a field overflows to infinity")
    return header, table


def _check_increasing(path, scale, what):
    """Raise WaveformError unless the scale increases strictly."""
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3  # line number of the second of the two rows
        raise WaveformError(f"{path}:{bad}: {what} does not increase strictly")


def _check_header(path, header, names, scale):
    """Raise WaveformError unless the header starts with the scale, is unique and has every name."""
    lowered = [name.lower() for name in header]
    if lowered[0] != scale:
        raise WaveformError(f"{path}: the scale is {header[0]!r}, not {scale}")
    if len(set(lowered)) != len(lowered):
        raise WaveformError(f"{path}: the header names a vector twice: {header}")
    missing = [name for name in names if name.lower() not in lowered]
    if missing:
        raise WaveformError(f"{path}: no column {missing} in the header {header}")
