"""Tests of the half_rl bench's pure functions (benches/half_rl/half_rl.py): the choice of the codes
nearest 50 ohm, S11 and return loss of one pad from a table, the block's capacitance from the
port admittances, the sizing of the pad's MIM, and the refusal of bad input. No simulation runs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "half_rl"))

import half_rl as hr  # noqa: E402
from txlane import rl, wave  # noqa: E402

BAND = np.linspace(10e6, 1.5e9, 150)          # the bench's sweep: steps of 10 MHz


def port_run(z_dut, freq, z0=50.0, v_s=1.0):
    """The pad voltage of a load z_dut (one a frequency) driven from v_s through z0."""
    return v_s * z_dut / (z_dut + z0)


def rc_load(freq, r, c):
    """R in parallel with C."""
    return 1.0 / (1.0 / r + 2j * np.pi * freq * c)


# --------------------------------------------------------------------------- choose_code

def test_choose_code_takes_the_nearest():
    z = np.linspace(80.0, 40.0, 64)              # falling with the code, 50 near code 47.25
    code, value = hr.choose_code(z)
    assert code == int(np.argmin(abs(z - 50.0)))
    assert value == pytest.approx(z[code])


def test_choose_code_takes_the_lower_of_two_equally_near():
    z = [60.0] * 64
    z[5], z[6] = 49.0, 51.0
    assert hr.choose_code(z) == (5, 49.0)


def test_choose_code_outside_the_range_takes_the_end():
    assert hr.choose_code(np.linspace(90.0, 55.0, 64))[0] == 63


@pytest.mark.parametrize("z", [[50.0] * 63, [50.0] * 65, [50.0] * 32, [[50.0] * 64],
                               [50.0] * 63 + [float("nan")], [50.0] * 63 + [-1.0],
                               [50.0] * 63 + [0.0], [50.0] * 63 + [float("inf")]])
def test_choose_code_refuses_a_bad_sweep(z):
    with pytest.raises(ValueError):
        hr.choose_code(z)


# --------------------------------------------------------------------------- zout_sweep

def test_zout_sweep_uses_the_replica_definition():
    vdd = 1.8
    ops = {}
    for code in hr.CODES:
        r = 80.0 - code
        ops[("high", code)] = (0.9 + 0.9 * 50 / (50 + r), 0.9 / (50 + r))
        ops[("low", code)] = (0.9 * r / (50 + r), -0.9 / (50 + r))
    z = hr.zout_sweep(vdd, ops)
    assert z["pu"] == pytest.approx([80.0 - k for k in hr.CODES])
    assert z["pd"] == pytest.approx([80.0 - k for k in hr.CODES])


def test_zout_sweep_refuses_a_missing_point_and_a_wrong_sign():
    ops = {(s, k): (1.35, 0.009) for s in ("high",) for k in hr.CODES}
    ops |= {("low", k): (0.45, -0.009) for k in hr.CODES}
    del ops[("low", 7)]
    with pytest.raises(ValueError):
        hr.zout_sweep(1.8, ops)
    ops[("low", 7)] = (0.45, +0.009)             # current out of the pad while driving low
    with pytest.raises(ValueError):
        hr.zout_sweep(1.8, ops)


# --------------------------------------------------------------------------- S11, return loss

def test_s11_of_a_matched_open_and_short_port():
    assert hr.s11_from_port_run(1.0, np.array([0.5]))[0] == pytest.approx(0.0)
    assert hr.s11_from_port_run(1.0, np.array([1.0]))[0] == pytest.approx(1.0)
    assert hr.s11_from_port_run(2.0, np.array([0.0]))[0] == pytest.approx(-1.0)


def test_return_loss_of_a_resistor_and_capacitor():
    r, c = 50.0, 400e-15
    z = rc_load(BAND, r, c)
    s11 = hr.s11_from_port_run(1.0, port_run(z, BAND))
    result = rl.return_loss_se(BAND, s11)
    gamma = (z - 50.0) / (z + 50.0)
    assert result.rl_min_db == pytest.approx(-20 * math.log10(abs(gamma[-1])))
    assert result.f_worst_hz == pytest.approx(1.5e9)
    assert len(result.freq_hz) == 150
    # 50 ohm with 400 fF: |gamma| = w R C / |2 + j w R C| at 1.5 GHz, about 13.6 dB
    x = 2 * math.pi * 1.5e9 * r * c
    assert result.rl_min_db == pytest.approx(-20 * math.log10(x / abs(2 + 1j * x)))


def test_return_loss_from_a_table_written_as_ngspice_writes_it(tmp_path):
    freq = BAND
    z = rc_load(freq, 60.0, 250e-15)
    v_pad = port_run(z, freq)
    path = tmp_path / "half_rl_ac_high.dat"
    rows = ["frequency v(pad) v(pad) v(sport) v(sport)"]
    rows += [f"{f:.15e} {v.real:.15e} {v.imag:.15e} {1.0:.15e} {0.0:.15e}" for f, v in zip(freq, v_pad)]
    path.write_text("\n".join(rows) + "\n")
    table = wave.read_ac_table(path, ["v(pad)", "v(sport)"])
    result = rl.return_loss_se(table["frequency"], hr.s11_from_port_run(table["v(sport)"], table["v(pad)"]))
    gamma = (z - 50.0) / (z + 50.0)
    assert result.rl_min_db == pytest.approx(float(np.min(-20 * np.log10(abs(gamma)))), rel=1e-9)


def write_state(folder, state, freq, z_pad, z_mim, v_pad_dc, i_out, drop_last_char=False):
    """The two tables that session 2 writes for one state, as ngspice writes them."""
    folder = Path(folder)
    (folder / f"half_rl_op_{state}.dat").write_text(
        " vddd v(pad) i(vport)\n" f" 1.8 {v_pad_dc:.15e} {i_out:.15e}\n")
    v_pad, v_ref = port_run(z_pad, freq), port_run(z_mim, freq)
    rows = [" frequency v(pad) v(pad) v(sport) v(sport) v(cref) v(cref) v(sref) v(sref)"]
    rows += [f" {f:.15e} {a.real:.15e} {a.imag:.15e} 1.0 0.0 {b.real:.15e} {b.imag:.15e} 1.0 0.0"
             for f, a, b in zip(freq, v_pad, v_ref)]
    text = "\n".join(rows) + "\n"
    (folder / f"half_rl_ac_{state}.dat").write_text(text[:-1] if drop_last_char else text)


def test_read_state_gives_return_loss_and_the_block_capacitance(tmp_path):
    c_block, c_mim = 240e-15, 200e-15
    z_pad = rc_load(BAND, 52.0, c_block + c_mim)
    z_mim = 1.0 / (2j * np.pi * BAND * c_mim)
    # driving high into 50 ohm to 0.9 V with a 50 ohm pull-up: pad at 1.35 V, 9 mA out
    write_state(tmp_path, "high", BAND, z_pad, z_mim, 1.35, 0.009)
    got = hr.read_state(tmp_path, "high", 1.8, 50.0)
    assert got["z"] == pytest.approx(50.0)
    assert got["c_block"] == pytest.approx(c_block, rel=1e-9)
    assert got["c_mim"] == pytest.approx(c_mim, rel=1e-9)
    gamma = (z_pad - 50.0) / (z_pad + 50.0)
    assert got["rl"].rl_min_db == pytest.approx(float(np.min(-20 * np.log10(abs(gamma)))))


def test_read_state_refuses_a_truncated_table_and_another_operating_point(tmp_path):
    z_pad = rc_load(BAND, 50.0, 400e-15)
    z_mim = 1.0 / (2j * np.pi * BAND * 200e-15)
    write_state(tmp_path, "low", BAND, z_pad, z_mim, 0.45, -0.009, drop_last_char=True)
    with pytest.raises(wave.WaveformError, match="truncated"):
        hr.read_state(tmp_path, "low", 1.8, 50.0)
    write_state(tmp_path, "low", BAND, z_pad, z_mim, 0.45, -0.009)
    assert hr.read_state(tmp_path, "low", 1.8, 50.0)["z"] == pytest.approx(50.0)
    with pytest.raises(ValueError, match="sweep"):
        hr.read_state(tmp_path, "low", 1.8, 45.0)           # not the sweep's impedance
    write_state(tmp_path, "low", BAND[:-20], z_pad[:-20], z_mim[:-20], 0.45, -0.009)
    with pytest.raises(ValueError, match="AC points"):
        hr.read_state(tmp_path, "low", 1.8, 50.0)           # fewer points than asked for
    (tmp_path / "half_rl_op_low.dat").unlink()
    with pytest.raises(wave.WaveformError):
        hr.read_state(tmp_path, "low", 1.8, 50.0)           # missing table
    write_state(tmp_path, "low", BAND, z_pad, z_mim, 0.45, -0.009)
    path = tmp_path / "half_rl_ac_low.dat"
    path.write_text(path.read_text().replace("1.0 0.0", "nan 0.0", 1))
    with pytest.raises(wave.WaveformError):
        hr.read_state(tmp_path, "low", 1.8, 50.0)           # garbled table


def test_return_loss_refuses_a_band_not_covered_or_too_sparse():
    z = rc_load(BAND, 50.0, 200e-15)
    s11 = hr.s11_from_port_run(1.0, port_run(z, BAND))
    with pytest.raises(ValueError, match="upper edge"):
        rl.return_loss_se(BAND[:-1], s11[:-1])
    with pytest.raises(ValueError, match="lower edge"):
        rl.return_loss_se(BAND[1:], s11[1:])
    sparse = np.r_[BAND[:5], BAND[-1]]           # 50 MHz to 1.5 GHz in one step
    with pytest.raises(ValueError, match="apart: need at most"):
        rl.return_loss_se(sparse, np.r_[s11[:5], s11[-1]])


def test_return_loss_refuses_gain_nan_and_bad_frequencies():
    s11 = np.full(len(BAND), 0.1 + 0j)
    bad = s11.copy()
    bad[7] = 1.2
    with pytest.raises(ValueError, match="> 1"):
        rl.return_loss_se(BAND, bad)
    bad[7] = np.nan
    with pytest.raises(ValueError):
        rl.return_loss_se(BAND, bad)
    with pytest.raises(ValueError):
        rl.return_loss_se(BAND[::-1], s11)
    with pytest.raises(ValueError):
        rl.return_loss_se(BAND, s11[:-1])


def test_s11_refuses_a_zero_source_and_nan():
    with pytest.raises(ValueError):
        hr.s11_from_port_run(0.0, np.array([0.5, 0.5]))
    with pytest.raises(ValueError):
        hr.s11_from_port_run(1.0, np.array([0.5, np.nan]))
    with pytest.raises(ValueError):
        hr.s11_from_port_run(np.ones(3), np.array([0.5, 0.5]))


# --------------------------------------------------------------------------- pad capacitance

def test_block_capacitance_is_the_pad_admittance_less_the_mim_copy():
    c_block, c_mim = 240e-15, 200e-15
    z_pad = rc_load(BAND, 52.0, c_block + c_mim)
    z_ref = 1.0 / (2j * np.pi * BAND * c_mim)
    y_pad = hr.port_admittance(1.0, port_run(z_pad, BAND))
    y_mim = hr.port_admittance(1.0, port_run(z_ref, BAND))
    assert hr.capacitance_at(BAND, y_pad - y_mim, 1.5e9) == pytest.approx(c_block, rel=1e-9)
    assert hr.capacitance_at(BAND, y_mim, 1.5e9) == pytest.approx(c_mim, rel=1e-9)


def test_capacitance_at_refuses_a_missing_point():
    y = 2j * np.pi * BAND * 1e-13
    with pytest.raises(ValueError):
        hr.capacitance_at(BAND, y, 2e9)


def test_series_capacitance_and_refusal():
    f, c, r = 100e6, 200e-15, 3.0
    z = r + 1.0 / (2j * math.pi * f * c)
    assert hr.series_capacitance(f, z) == pytest.approx(c)
    with pytest.raises(ValueError):
        hr.series_capacitance(f, 50.0 + 1j)


# --------------------------------------------------------------------------- MIM sizing

def test_mim_side_for_a_model_of_area_and_perimeter():
    def cap(s):                                   # the kit's form: area and perimeter, shrunk edge
        e = s - 0.025
        return 2.0e-15 * e * e + 0.19e-15 * 4 * e
    sides = (9.0, 10.0, 11.0)
    side = hr.mim_side_for(sides, [cap(s) for s in sides], 200e-15)
    assert cap(side) == pytest.approx(200e-15, rel=1e-9)


def test_mim_side_for_refuses_capacitance_that_does_not_grow():
    with pytest.raises(ValueError):
        hr.mim_side_for((9.0, 10.0, 11.0), [200e-15, 190e-15, 210e-15])
    with pytest.raises(ValueError):
        hr.mim_side_for((9.0, 10.0), [160e-15, 200e-15])
    with pytest.raises(ValueError):
        hr.mim_side_for((9.0, 10.0, 11.0), [1e-15, 2e-15, 3e-15])   # 200 fF far outside


# --------------------------------------------------------------------------- decks, figures

def test_figure_line_refuses_nan_and_prints_name_equals_number():
    assert hr.figure_line("rl_min_db", 19.08091) == "rl_min_db = 19.0809"
    assert hr.figure_line("pu_code", 10) == "pu_code = 10"
    with pytest.raises(ValueError):
        hr.figure_line("rl_min_db", float("nan"))
    with pytest.raises(ValueError):
        hr.figure_line("rl_min_db", None)


def test_block_lines_drive_every_pin_through_a_kit_inverter():
    lines = hr.block_lines(10, 9, "high")
    dut = [ln for ln in lines if ln.startswith("xdut ")]
    assert len(dut) == 1
    pins = dut[0].split()[1:-1]
    assert len(pins) == 2 + 12 + 32 + 4
    assert pins[-3:] == ["pad", "vddd", "0"]
    inverters = {ln.split()[6]: ln for ln in lines if ln.startswith("xi")}
    for pin in set(pins[:-3]):                   # every input, not pad / vdd / vss
        assert pin in inverters and inverters[pin].split()[-1] == hr.INV
    level = {ln.split()[0][1:]: ln.split()[-1] for ln in lines if ln.startswith("v")}
    # the inverter inverts: a 1 at the pin is a 0 V source
    assert level["m"] == "0" and level["p"] == "0" and level["en"] == "0"
    assert level["postlo"] == "{vdd}"
    # code 10 = bits 0 1 0 1 0 0, code 9 = bits 1 0 0 1 0 0 (bit 0 first, the half unit)
    assert [level[f"pu{i}"] for i in range(6)] == ["{vdd}", "0", "{vdd}", "0", "{vdd}", "{vdd}"]
    assert [level[f"pd{i}"] for i in range(6)] == ["0", "{vdd}", "{vdd}", "0", "{vdd}", "{vdd}"]
    with pytest.raises(ValueError):
        hr.block_lines(10, 9, "middle")
    with pytest.raises(ValueError):
        hr.block_lines(64, 9, "high")
    with pytest.raises(ValueError):
        hr.block_lines(10, -1, "high")
