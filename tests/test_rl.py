"""Tests of txlane.rl: differential return loss from Z or Y, on pad pairs of closed-form S11dd.

With 50 ohm single-ended ports, a pad pair whose pads are each an impedance z_p, z_n to ground
and nothing between them has S = diag(s_p, s_n), s = (z - 50) / (z + 50), and the mixed-mode
S11dd = (S11 - S12 - S21 + S22) / 2 = (s_p + s_n) / 2. An admittance y between the pads alone
(nothing to ground) has Y = y [[1, -1], [-1, 1]] and S11dd = (1 - 100 y) / (1 + 100 y), its
reflection against the 100 ohm differential reference: for a resistor R, (R - 100) / (R + 100).
"""

import math
from pathlib import Path

import numpy as np
import pytest

from txlane.rl import (MAX_STEP_HZ, MAX_STEP_RATIO, return_loss, s11dd, s_from_port_runs,
                       worst_return_loss, z_from_current_runs)
from txlane.wave import WaveformError, read_ac_table

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(7, math.log10(1.5e9), 61)  # 10 MHz to 1.5 GHz, 27.6 points a decade


def diagonal_z(z_p, z_n, freq=FREQ):
    z = np.zeros((len(freq), 2, 2), dtype=complex)
    z[:, 0, 0] = z_p
    z[:, 1, 1] = z_n
    return z


def floating_y(y, freq=FREQ):
    y = np.broadcast_to(np.asarray(y, dtype=complex), freq.shape)
    return y[:, None, None] * np.array([[1, -1], [-1, 1]])


# ------------------------------------------------------------------ known answers

def test_100_ohm_differential_resistor_reflects_nothing():
    result = return_loss(FREQ, y=floating_y(1 / 100.0))
    assert np.all(np.abs(s11dd(FREQ, y=floating_y(1 / 100.0))) < 1e-14)
    assert result.rl_min_db > 250  # infinite but for rounding


def test_two_50_ohm_pads_reflect_nothing():
    """50 ohm from each pad to ground is 100 ohm differential: S11dd = 0, infinite but for
    rounding."""
    result = return_loss(FREQ, z=diagonal_z(50.0, 50.0))
    assert result.rl_min_db > 250


@pytest.mark.parametrize("form", ["floating 50 ohm", "25 ohm pads"])
def test_50_ohm_differential_gives_9_54_db(form):
    """(50 - 100) / (50 + 100) = -1/3: 20 log10 3 = 9.542 dB at every frequency."""
    if form == "floating 50 ohm":
        result = return_loss(FREQ, y=floating_y(1 / 50.0))
    else:
        result = return_loss(FREQ, z=diagonal_z(25.0, 25.0))
    assert result.rl_min_db == pytest.approx(20 * math.log10(3), rel=1e-12)
    assert np.allclose(result.rl_db, 20 * math.log10(3), rtol=1e-12)
    assert result.f_worst_hz == FREQ[0]  # all equal: the first


def test_200_ohm_differential_gives_the_same_9_54_db():
    """(200 - 100) / (200 + 100) = +1/3: the sign of the reflection does not matter."""
    result = return_loss(FREQ, y=floating_y(1 / 200.0))
    assert result.rl_min_db == pytest.approx(20 * math.log10(3), rel=1e-12)


def test_shunt_capacitors_give_the_closed_form_at_each_frequency():
    """Each pad 50 ohm || 200 fF to ground: s = (z - 50) / (z + 50) with z = 50 / (1 + j x),
    x = 2 pi f 50 C, so S11dd = s = -j x / (2 + j x), |S11dd| = x / sqrt(4 + x^2). Worst at the
    top of the band: x = 0.09425 at 1.5 GHz, 26.54 dB."""
    c = 200e-15
    w = 2 * np.pi * FREQ
    z = 50.0 / (1 + 1j * w * 50.0 * c)
    result = return_loss(FREQ, z=diagonal_z(z, z))
    x = w * 50.0 * c
    expected = -20 * np.log10(x / np.sqrt(4 + x**2))
    assert np.allclose(result.rl_db, expected, rtol=1e-10)
    assert result.f_worst_hz == FREQ[-1]
    assert result.rl_min_db == pytest.approx(expected[-1], rel=1e-10)
    assert result.rl_min_db == pytest.approx(26.54, abs=0.01)


def test_differential_shunt_capacitor_gives_the_closed_form():
    """100 ohm || C between the pads: y = 1/100 + j w C, S11dd = (1 - 100 y) / (1 + 100 y) =
    -j x / (2 + j x) with x = 100 w C, the same form."""
    c = 100e-15
    w = 2 * np.pi * FREQ
    result = return_loss(FREQ, y=floating_y(1 / 100.0 + 1j * w * c))
    x = 100.0 * w * c
    assert np.allclose(result.rl_db, -20 * np.log10(x / np.sqrt(4 + x**2)), rtol=1e-10)


def test_unequal_halves_convert_modes():
    """40 ohm and 60 ohm pads: 100 ohm in series, yet s = -1/9 and +1/11, S11dd = -1/99: 39.91 dB
    (a purely differential impedance would give none at all)."""
    result = return_loss(FREQ, z=diagonal_z(40.0, 60.0))
    assert result.rl_min_db == pytest.approx(20 * math.log10(99), rel=1e-12)


def test_swapped_ports_give_the_same_return_loss():
    z = diagonal_z(40.0 + 5j, 60.0 - 3j)
    swapped = z[:, ::-1, ::-1]
    assert np.allclose(s11dd(FREQ, z=z), s11dd(FREQ, z=swapped), rtol=1e-12)


# ------------------------------------------------------------------ worst cases in both orders

def test_worst_at_the_bottom_of_the_band():
    """Each pad 50 ohm in series with 100 pF: z = 50 + 1 / (j w C), worst at 10 MHz:
    s = 1 / (1 + j 100 w C) ... |s| = 1 / sqrt(1 + (100 w C)^2)."""
    c = 100e-12
    w = 2 * np.pi * FREQ
    z = 50.0 + 1 / (1j * w * c)
    result = return_loss(FREQ, z=diagonal_z(z, z))
    assert result.f_worst_hz == FREQ[0]
    expected = 10 * math.log10(1 + (100 * w[0] * c) ** 2)
    assert result.rl_min_db == pytest.approx(expected, rel=1e-10)


def test_worst_inside_the_band():
    """Each pad 50 ohm || (50 ohm + L + C in series), resonant at a point of the grid: there the
    pad is 25 ohm, |s| = 1/3; elsewhere less."""
    f_res = FREQ[30]
    l = 100e-9
    c = 1 / ((2 * np.pi * f_res) ** 2 * l)
    w = 2 * np.pi * FREQ
    branch = 50.0 + 1j * w * l + 1 / (1j * w * c)
    z = 1 / (1 / 50.0 + 1 / branch)
    result = return_loss(FREQ, z=diagonal_z(z, z))
    assert result.f_worst_hz == f_res
    assert result.rl_min_db == pytest.approx(20 * math.log10(3), rel=1e-9)


@pytest.mark.parametrize("order", ["high state worse", "low state worse"])
def test_worst_of_two_states_in_both_orders(order):
    good = return_loss(FREQ, z=diagonal_z(45.0, 45.0))    # s = -1/19: 25.58 dB
    bad = return_loss(FREQ, z=diagonal_z(40.0, 40.0))     # s = -1/9: 19.08 dB
    states = [bad, good] if order == "high state worse" else [good, bad]
    assert worst_return_loss(states) is bad
    assert worst_return_loss(states).rl_min_db == pytest.approx(20 * math.log10(9), rel=1e-12)


def test_worst_of_no_states_fails():
    with pytest.raises(ValueError):
        worst_return_loss([])


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("freq", [
    np.logspace(math.log10(20e6), math.log10(1.5e9), 61),      # starts at 20 MHz
    np.logspace(7, math.log10(1.4e9), 61),                      # stops at 1.4 GHz
], ids=["no lower edge", "no upper edge"])
def test_missing_band_edge_fails(freq):
    with pytest.raises(ValueError, match="not covered"):
        return_loss(freq, z=diagonal_z(50.0, 50.0, freq))


def test_band_edges_within_rounding_are_accepted():
    freq = FREQ.copy()
    freq[-1] = 1.499999999999994e9  # as ngspice's decade sweep ends
    return_loss(freq, z=diagonal_z(45.0, 45.0, freq))


@pytest.mark.parametrize("freq", [
    np.logspace(7, math.log10(1.5e9), 9),               # 4 points a decade
    np.linspace(10e6, 1.5e9, 100),                      # linear in steps of 15 MHz
], ids=["decade, 4 a decade", "linear, 15 MHz"])
def test_too_sparse_a_sweep_fails(freq):
    assert np.any((freq[1:] / freq[:-1] > MAX_STEP_RATIO) & (np.diff(freq) > MAX_STEP_HZ))
    with pytest.raises(ValueError, match="a decade"):
        return_loss(freq, z=diagonal_z(45.0, 45.0, freq))


@pytest.mark.parametrize("freq", [
    np.logspace(7, math.log10(1.5e9), 23),              # 10 points a decade
    np.linspace(10e6, 1.5e9, 150),                      # linear in steps of 10 MHz
], ids=["decade, 10 a decade", "linear, 10 MHz"])
def test_sweeps_just_dense_enough_are_accepted(freq):
    return_loss(freq, z=diagonal_z(45.0, 45.0, freq))


def test_a_wrong_current_sign_fails():
    """Z of the wrong sign (currents counted out of the ports) reflects more than it receives."""
    with pytest.raises(ValueError, match="passive"):
        return_loss(FREQ, z=-diagonal_z(45.0, 45.0))


@pytest.mark.parametrize("case", ["nan", "shape", "both", "neither", "frequency down"])
def test_bad_matrix_or_frequency_fails(case):
    z = diagonal_z(45.0, 45.0)
    freq = FREQ
    kwargs = {"z": z}
    if case == "nan":
        z[5, 0, 0] = np.nan
    elif case == "shape":
        kwargs = {"z": z[:, :1, :1]}
    elif case == "both":
        kwargs = {"z": z, "y": z}
    elif case == "neither":
        kwargs = {}
    else:
        freq = FREQ[::-1]
    with pytest.raises(ValueError):
        return_loss(freq, **kwargs)


# ------------------------------------------------------------------ from ngspice AC runs

RL_CASE = CASES / "rl_pads.txt"
RL_COLUMNS = ["v(p1)", "v(n1)", "v(p2)", "v(n2)"]


def pads_y(freq):
    """Y of tests/cases/rl_pads.cir: 45 ohm || 200 fF, 55 ohm || 300 fF, 1 kohm between."""
    w = 2 * np.pi * np.asarray(freq)
    g = 1 / 1000.0
    y = np.zeros((len(w), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 45.0 + 1j * w * 200e-15 + g
    y[:, 1, 1] = 1 / 55.0 + 1j * w * 300e-15 + g
    y[:, 0, 1] = y[:, 1, 0] = -g
    return y


def rl_of_case(path):
    table = read_ac_table(path, RL_COLUMNS)
    z = z_from_current_runs(1.0, (table["v(p1)"], table["v(n1)"]),
                            (table["v(p2)"], table["v(n2)"]))
    return table, z, return_loss(table["frequency"], z=z)


def test_return_loss_of_ngspice_current_runs_matches_the_circuit():
    """ngspice's two AC runs (1 A into each pad in turn), read and turned into Z as the rl bench
    does, give the return loss of the circuit's Y computed here, at every point."""
    table, z, result = rl_of_case(RL_CASE)
    freq = table["frequency"]
    assert len(freq) == 44 and freq[0] == 1e7
    assert np.allclose(z, np.linalg.inv(pads_y(freq)), rtol=1e-9)
    expected = return_loss(freq, y=pads_y(freq))
    assert np.allclose(result.rl_db, expected.rl_db, rtol=1e-9)
    assert result.f_worst_hz == expected.f_worst_hz
    assert result.rl_min_db == pytest.approx(expected.rl_min_db, rel=1e-9)
    # Unequal halves: s of 45 and 55 ohm, -1/19 and +1/21, nearly cancel at low frequency; the
    # capacitors make it worst at the top of the band.
    assert result.f_worst_hz == freq[-1]


def test_ngspice_runs_swapped_in_order_give_another_z_but_the_same_return_loss():
    table = read_ac_table(RL_CASE, RL_COLUMNS)
    z = z_from_current_runs(1.0, (table["v(p1)"], table["v(n1)"]),
                            (table["v(p2)"], table["v(n2)"]))
    swapped = z_from_current_runs(1.0, (table["v(n2)"], table["v(p2)"]),
                                  (table["v(n1)"], table["v(p1)"]))
    assert not np.allclose(z, swapped)
    assert np.allclose(return_loss(table["frequency"], z=swapped).rl_db,
                       return_loss(table["frequency"], z=z).rl_db, rtol=1e-12)


def test_ngspice_runs_short_of_the_band_fail(tmp_path):
    lines = RL_CASE.read_text().splitlines(keepends=True)
    path = tmp_path / "rl_short.txt"
    path.write_text("".join(lines[:-3]))  # the sweep stops near 1.1 GHz
    with pytest.raises(ValueError, match="not covered"):
        rl_of_case(path)


def test_truncated_ngspice_ac_table_fails(tmp_path):
    text = RL_CASE.read_text()
    path = tmp_path / "rl_cut.txt"
    path.write_text(text[:len(text) - 40])
    with pytest.raises(WaveformError, match="truncated"):
        rl_of_case(path)


PORTS_CASE = CASES / "rl_ports.txt"


def s_of_y(y, z0=50.0):
    """Single-ended S of Y with z0 at each port: (I - z0 Y)(I + z0 Y)^-1, by numpy alone."""
    eye = np.eye(2)
    return np.array([(eye - z0 * m) @ np.linalg.inv(eye + z0 * m) for m in y])


def test_return_loss_of_ngspice_50_ohm_port_runs_matches_the_circuit():
    """ngspice's two AC runs of 50 ohm ports (1 V on one port's source at a time), a linear sweep
    in 10 MHz steps: S from the pad voltages is the circuit's S, and so is its return loss."""
    table = read_ac_table(PORTS_CASE, RL_COLUMNS)
    freq = table["frequency"]
    assert len(freq) == 150 and freq[0] == 1e7 and freq[-1] == 1.5e9
    s = s_from_port_runs(1.0, (table["v(p1)"], table["v(n1)"]), (table["v(p2)"], table["v(n2)"]))
    assert np.allclose(s, s_of_y(pads_y(freq)), rtol=1e-9, atol=1e-12)
    result = return_loss(freq, s=s)
    expected = return_loss(freq, y=pads_y(freq))
    assert np.allclose(result.rl_db, expected.rl_db, rtol=1e-9)
    assert result.f_worst_hz == expected.f_worst_hz == freq[-1]
    # The same pads measured either way give the same figure.
    _, _, injected = rl_of_case(RL_CASE)
    assert result.rl_min_db == pytest.approx(injected.rl_min_db, rel=1e-9)


def test_port_runs_with_the_source_taken_as_incident_wave_are_refused_or_wrong():
    """S_ii = 2 V_i / V_s - 1, not V_i / V_s: a factor of 2 lost makes |S11dd| a different
    value, and the matched 100 ohm case shows it: 50 ohm pads give V = V_s / 2 at the driven
    pad, S11 = 0, while V / V_s - 1 would be -1/2."""
    half = np.full(len(FREQ), 0.5, dtype=complex)
    zero = np.zeros(len(FREQ), dtype=complex)
    s = s_from_port_runs(1.0, (half, zero), (zero, half))
    assert np.allclose(s, 0.0)
    assert return_loss(FREQ, s=s).rl_min_db > 250


def test_s_input_must_be_the_only_one():
    with pytest.raises(ValueError, match="exactly one"):
        return_loss(FREQ, s=np.zeros((len(FREQ), 2, 2)), z=diagonal_z(50.0, 50.0))


def test_zero_current_fails():
    v = np.ones(3, dtype=complex)
    with pytest.raises(ValueError, match="zero"):
        z_from_current_runs(0.0, (v, v), (v, v))
