"""Differential return loss at the pad from small-signal (AC) results: the rl rows.

Definition (the rl rows): rl_min_db = the worst (lowest) of -20 log10 |S11dd| from 10 MHz to
1.5 GHz, S11dd being the differential-mode reflection of the pad pair with a 100 ohm differential
reference.

How it is computed here:
  - the pad pair is a two-port of single-ended ports, port 1 on txp and port 2 on txn, both to
    ground, described at each frequency by its impedance matrix Z (V = Z I, I into the ports),
    its admittance matrix Y (I = Y V), or its single-ended S-parameters in 50 ohm;
  - its single-ended S-parameters with 50 ohm at each port (scikit-rf z2s or y2s), converted to
    mixed-mode with scikit-rf (Network.se2gmm with one differential pair: the reference is
    2 x 50 = 100 ohm differential, 25 ohm common), give S11dd, the mixed-mode port 0 to port 0
    term; swapping the two ports leaves it unchanged;
  - return loss at each frequency: -20 log10 |S11dd| (infinite where S11dd is exactly 0);
    rl_min_db is its lowest over the points in the band, f_worst_hz the frequency of that point
    (the first of equal ones);
  - over several states (driving high and low): worst_return_loss(), the lowest rl_min_db.
The points must cover the band: a first point at or below 10 MHz and a last at or above 1.5 GHz
(within BAND_TOLERANCE, as ngspice's decade sweep may end at 1.499999999999999e9), and no two
adjacent points in it further apart than both a ratio of MAX_STEP_RATIO (10 points a decade) and
MAX_STEP_HZ (10 MHz), so that the worst is not missed between them: a decade sweep of 10 points
a decade or more, or a linear one in steps of 10 MHz or less, is enough. A passive pad reflects
no more than it receives: |S11dd| > 1 means a current of the wrong sign, and is refused.

From ngspice, either way, each pad's voltages written with `wrdata FILE v(txp) v(txn)` after each
AC run and read with txlane.wave.read_ac_table:
  - current injection: two AC runs, each with an AC current source into one pad
    (`i1 0 txp dc 0 ac 1` pushes 1 A into txp) and none into the other, which is then open for
    the AC analysis; z_from_current_runs() makes Z of them. A current source with 0 A DC leaves
    the operating point as it is;
  - 50 ohm ports: each pad through 50 ohm to a source (its DC value the port's bias), two AC runs
    with an AC voltage on one port's source and none on the other's; s_from_port_runs() makes
    the single-ended S of them: S_ij = 2 V_i / V_s - (1 if i = j else 0).
"""

from dataclasses import dataclass

import numpy as np

BAND_HZ = (10e6, 1.5e9)
Z0_SE_OHM = 50.0          # single-ended reference of each port: 100 ohm differential
BAND_TOLERANCE = 1e-6     # relative, on the band edges
MAX_STEP_RATIO = 10 ** (1 / 10)
MAX_STEP_HZ = 10e6


@dataclass(frozen=True, eq=False)
class ReturnLoss:
    """rl_min_db and where it is, and the return loss at each point in the band."""

    rl_min_db: float
    f_worst_hz: float
    freq_hz: np.ndarray     # the points in the band
    rl_db: np.ndarray       # -20 log10 |S11dd| at each of them


def s11dd(freq_hz, *, z=None, y=None, s=None):
    """S11dd (complex, one a frequency) of the pad pair from its Z, Y or single-ended S in 50 ohm
    (exactly one given).

    freq_hz: N frequencies (Hz), strictly increasing and positive; z, y or s: N x 2 x 2 complex,
    port 1 txp, port 2 txn, each single-ended to ground. Mixed-mode with a 100 ohm differential
    reference (module docstring). Raises ValueError on bad shapes, values that are not finite,
    or more or fewer than one of z, y and s.
    """
    import skrf

    freq = _checked_frequency(freq_hz)
    given = [(name, value) for name, value in (("z", z), ("y", y), ("s", s)) if value is not None]
    if len(given) != 1:
        raise ValueError("give exactly one of z, y and s")
    kind, matrix = given[0]
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (len(freq), 2, 2):
        raise ValueError(f"need a {len(freq)} x 2 x 2 matrix (one 2 x 2 a frequency), got "
                         f"{matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise ValueError("the matrix holds a value that is not a finite number (nan or inf)")
    if kind == "z":
        s = skrf.network.z2s(matrix, Z0_SE_OHM)
    elif kind == "y":
        s = skrf.network.y2s(matrix, Z0_SE_OHM)
    else:
        s = matrix
    if not np.all(np.isfinite(s)):
        raise ValueError("the single-ended S-parameters are not finite: is the matrix singular "
                         "at the reference (a port that is an ideal source)?")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s,
                           z0=Z0_SE_OHM)
    network.se2gmm(p=1)  # in place: port 0 is the differential mode, port 1 the common mode
    return network.s[:, 0, 0].copy()


def return_loss(freq_hz, *, z=None, y=None, s=None, band_hz=BAND_HZ):
    """ReturnLoss of the pad pair from its Z, Y or S over frequency (module docstring).

    Raises ValueError when the points do not cover the band or are too sparse in it, on what
    s11dd() refuses, and when |S11dd| exceeds 1 at a point in the band.
    """
    freq = _checked_frequency(freq_hz)
    inside, band = _band_points(freq, band_hz)
    magnitude = np.abs(s11dd(freq, z=z, y=y, s=s)[inside])
    return _from_magnitude(magnitude, band, "|S11dd|", "check the sign of the currents")


def return_loss_se(freq_hz, s11, band_hz=BAND_HZ):
    """ReturnLoss of one single-ended port from its S11 over frequency: -20 log10 |S11| at each
    point in the band, its lowest (rl_min_db) and where (f_worst_hz, the first of equal ones).
    The points must cover the band as return_loss() requires; |S11| > 1 is refused, as are
    values that are not finite and an S11 of another length than the frequencies.
    """
    freq = _checked_frequency(freq_hz)
    s11 = np.asarray(s11, dtype=complex)
    if s11.shape != freq.shape:
        raise ValueError(f"S11 of shape {s11.shape} against {freq.shape} frequencies")
    if not np.all(np.isfinite(s11)):
        raise ValueError("S11 holds a value that is not a finite number (nan or inf)")
    inside, band = _band_points(freq, band_hz)
    return _from_magnitude(np.abs(s11[inside]), band, "|S11|", "check the port's wiring")


def _band_points(freq, band_hz):
    """The mask of the points in the band and those points; raises ValueError when they do not
    cover the band or are too sparse in it (module docstring)."""
    lo, hi = band_hz
    if not 0 < lo < hi:
        raise ValueError(f"bad band {band_hz!r}")
    if freq[0] > lo * (1 + BAND_TOLERANCE):
        raise ValueError(f"the first point, {freq[0]:.6g} Hz, lies above the band's lower edge "
                         f"{lo:.6g} Hz: the band is not covered")
    if freq[-1] < hi * (1 - BAND_TOLERANCE):
        raise ValueError(f"the last point, {freq[-1]:.6g} Hz, lies below the band's upper edge "
                         f"{hi:.6g} Hz: the band is not covered")
    inside = (freq >= lo * (1 - BAND_TOLERANCE)) & (freq <= hi * (1 + BAND_TOLERANCE))
    band = freq[inside]
    if len(band) < 2:
        raise ValueError(f"{len(band)} points in the band: need two or more")
    ratio, step = band[1:] / band[:-1], np.diff(band)
    sparse = ((ratio > MAX_STEP_RATIO * (1 + BAND_TOLERANCE))
              & (step > MAX_STEP_HZ * (1 + BAND_TOLERANCE)))
    if np.any(sparse):
        k = int(np.argmax(sparse))
        raise ValueError(f"the points at {band[k]:.6g} and {band[k + 1]:.6g} Hz lie a ratio of "
                         f"{ratio[k]:.4g} and {step[k]:.4g} Hz apart: need at most "
                         f"{MAX_STEP_RATIO:.4g} (10 points a decade) or {MAX_STEP_HZ:.4g} Hz")
    return inside, band


def _from_magnitude(magnitude, band, what, hint):
    """ReturnLoss from the reflection's magnitude at the band's points; refuses one above 1."""
    if np.any(magnitude > 1 + 1e-12):
        k = int(np.argmax(magnitude))
        raise ValueError(f"{what} = {magnitude[k]:.6g} > 1 at {band[k]:.6g} Hz: a passive pad "
                         f"reflects less than it receives; {hint}")
    with np.errstate(divide="ignore"):
        rl = -20.0 * np.log10(magnitude)
    k = int(np.argmin(rl))
    return ReturnLoss(float(rl[k]), float(band[k]), band, rl)


def worst_return_loss(results):
    """The ReturnLoss of lowest rl_min_db among several (the states the pad is driven in); the
    first of equal ones. Raises ValueError when there are none."""
    results = list(results)
    if not results:
        raise ValueError("no return-loss results to take the worst of")
    return min(results, key=lambda result: result.rl_min_db)


def s_from_port_runs(v_source, run1, run2):
    """Single-ended S (N x 2 x 2) in 50 ohm of the pad pair from two AC runs of 50 ohm ports.

    Each pad is connected through Z0_SE_OHM (50 ohm) to its port's source; run j puts the AC
    voltage v_source (V; a number or one a frequency) on port j's source alone (1: txp, 2: txn),
    the other source carrying none; run1 and run2 are each (v_txp, v_txn), the complex pad
    voltages over frequency of that run. Then S[:, i, j] = 2 v_i of run j / v_source, less 1
    where i = j. Raises ValueError as z_from_current_runs() does.
    """
    s = 2.0 * _per_run_matrix(v_source, run1, run2, "source voltage")
    s[:, 0, 0] -= 1.0
    s[:, 1, 1] -= 1.0
    return s


def z_from_current_runs(i_ac, run1, run2):
    """Z (N x 2 x 2) of the pad pair from two AC runs of current injection.

    Run j pushes the AC current i_ac (A; a number or one a frequency) into port j alone (1: txp,
    2: txn); run1 and run2 are each (v_txp, v_txn), the complex pad voltages over frequency of that
    run. Then Z[:, i, j] = v_i of run j / i_ac. Raises ValueError on shapes that differ, values
    that are not finite, or a zero current.
    """
    return _per_run_matrix(i_ac, run1, run2, "injected current")


def _per_run_matrix(drive, run1, run2, what):
    """M[:, i, j] = v_i of run j / drive, after checking the runs and the drive."""
    columns = []
    for run in (run1, run2):
        if len(run) != 2:
            raise ValueError("each run gives two voltages: (v_txp, v_txn)")
        columns.append([np.asarray(v, dtype=complex) for v in run])
    n = columns[0][0].shape
    if len(n) != 1 or any(v.shape != n for column in columns for v in column):
        raise ValueError("the runs' voltages must be 1-D arrays of one length")
    drive = np.broadcast_to(np.asarray(drive, dtype=complex), n)
    values = np.concatenate([np.ravel(v) for column in columns for v in column] + [drive])
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a voltage or the {what} is not a finite number (nan or inf)")
    if np.any(drive == 0):
        raise ValueError(f"the {what} is zero")
    matrix = np.empty(n + (2, 2), dtype=complex)
    for j, (v_txp, v_txn) in enumerate(columns):
        matrix[:, 0, j] = v_txp / drive
        matrix[:, 1, j] = v_txn / drive
    return matrix


def _checked_frequency(freq_hz):
    freq = np.asarray(freq_hz, dtype=float)
    if freq.ndim != 1 or len(freq) < 2:
        raise ValueError(f"need a 1-D list of two frequencies or more, got shape {freq.shape}")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be finite, positive and strictly increasing")
    return freq
