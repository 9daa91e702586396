"""Tests of txlane.wave.read_table on real ngspice output and on cut or garbled copies of it."""

import math
from pathlib import Path

import numpy as np
import pytest

from txlane.wave import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "rc_divider.txt"


def test_good_file_has_every_row_and_column():
    table = read_table(GOOD, ["v(a)", "v(b)"])
    assert set(table) == {"time", "v(a)", "v(b)"}
    assert all(len(column) == 66 for column in table.values())
    assert table["time"][0] == 0.0
    assert table["time"][-1] == 2e-9
    assert table["v(a)"][0] == 0.0 and table["v(a)"][-1] == 1.0


def test_good_file_values_are_the_circuits():
    """v(b) = 0.5 (1 - exp(-(t - t_step) / tau)), tau = 500 ohm * 1 pF, t_step = 0.25 ns (mid-edge)."""
    table = read_table(GOOD, ["v(b)"])
    expected = 0.5 * (1.0 - math.exp(-(2e-9 - 0.25e-9) / 0.5e-9))
    assert table["v(b)"][-1] == pytest.approx(expected, abs=2e-3)
    assert table["v(b)"][-1] == 4.849003059184621e-01  # the field as written, to the last digit


def test_names_match_ignoring_case_and_keep_the_requested_spelling():
    table = read_table(GOOD, ["V(B)"])
    assert set(table) == {"time", "V(B)"}
    assert np.array_equal(table["V(B)"], read_table(GOOD, ["v(b)"])["v(b)"])


def test_columns_are_not_swapped():
    table = read_table(GOOD, ["v(b)", "v(a)"])
    assert table["v(a)"][-1] == 1.0
    assert table["v(b)"][-1] < 0.5


def test_run_that_reached_t_stop_is_accepted():
    read_table(GOOD, ["v(a)"], t_stop=2e-9)
    read_table(GOOD, ["v(a)"], t_stop=2.0019e-9)  # 0.095 % short: within the 0.1 % allowed


@pytest.mark.parametrize("t_stop", [2.0021e-9, 3e-9])
def test_run_short_of_t_stop_fails(t_stop):
    with pytest.raises(WaveformError, match="stopped early"):
        read_table(GOOD, ["v(a)"], t_stop=t_stop)


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="no such"):
        read_table(CASES / "no_such_file.txt", ["v(a)"])


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="no column"):
        read_table(GOOD, ["v(a)", "v(c)"])


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("no_header.txt", "wr_vecnames"),
    ("one_row.txt", "at least 2"),
    ("truncated_line.txt", "truncated"),
    ("truncated_number.txt", "truncated"),
    ("short_row.txt", "2 fields where the header names 3"),
    ("garbled.txt", "not a finite number"),
    ("garbled_nan.txt", "not a finite number"),
    ("time_backwards.txt", "does not increase"),
    ("time_repeated.txt", "does not increase"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / name, ["v(a)", "v(b)"])


def test_waveform_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


@pytest.mark.parametrize("header, message", [
    (" frequency v(a)", "not time"),
    (" time v(a) V(A)", "twice"),
])
def test_bad_header_fails(tmp_path, header, message):
    path = tmp_path / "bad_header.txt"
    path.write_text(f"{header}\n 0 1\n 1e-9 2\n")
    with pytest.raises(WaveformError, match=message):
        read_table(path, ["v(a)"])


def test_overflowing_field_fails(tmp_path):
    path = tmp_path / "overflow.txt"
    path.write_text(" time v(a)\n 0 1e999\n 1e-9 2\n")
    with pytest.raises(WaveformError, match="infinity"):
        read_table(path, ["v(a)"])


def test_names_given_as_one_string_fail():
    with pytest.raises(TypeError):
        read_table(GOOD, "v(a)")
