"""Tests of txlane.wave.read_table, read_ac_table and read_op on real ngspice output and on cut or
garbled copies of it."""

import math
from pathlib import Path

import numpy as np
import pytest

from txlane.wave import WaveformError, read_ac_table, read_op, read_table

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


# ------------------------------------------------------------------ AC tables

AC_GOOD = CASES / "rl_pads.txt"


def test_ac_table_gives_complex_columns_as_written():
    table = read_ac_table(AC_GOOD, ["v(p1)", "V(N2)"])
    assert set(table) == {"frequency", "v(p1)", "V(N2)"}
    assert len(table["frequency"]) == 44
    assert table["frequency"][0] == 1e7
    # The first row's fields, to the last digit: v(p1) re, im; v(n2) re, im.
    assert table["v(p1)"][0] == complex(4.315907801648837e+01, -2.350288683049254e-02)
    assert table["V(N2)"][0] == complex(5.224994915737269e+01, -5.152403282544184e-02)


def test_ac_columns_are_not_swapped_or_shifted():
    """v(n1) of run 1 and v(p2) of run 2 are the same transfer (reciprocity); v(p1) is not."""
    table = read_ac_table(AC_GOOD, ["v(p1)", "v(n1)", "v(p2)"])
    assert np.array_equal(table["v(n1)"], table["v(p2)"])
    assert not np.allclose(table["v(p1)"], table["v(n1)"])


@pytest.mark.parametrize("header, message", [
    (" time v(a) v(a)", "not frequency"),
    (" frequency v(a) v(b)", "twice in a row"),
    (" frequency v(a) v(a) v(b)", "twice in a row"),
    (" frequency v(a) v(a) V(A) v(A)", "twice"),
])
def test_bad_ac_header_fails(tmp_path, header, message):
    fields = len(header.split())
    path = tmp_path / "bad_ac.txt"
    path.write_text(f"{header}\n" + " 1e7" + " 1" * (fields - 1) + "\n"
                    + " 2e7" + " 1" * (fields - 1) + "\n")
    with pytest.raises(WaveformError, match=message):
        read_ac_table(path, ["v(a)"])


def test_transient_table_is_not_an_ac_table_and_back():
    with pytest.raises(WaveformError, match="not frequency"):
        read_ac_table(GOOD, ["v(a)"])
    with pytest.raises(WaveformError, match="not time"):
        read_table(AC_GOOD, ["v(p1)"])


@pytest.mark.parametrize("cut", [40, 300])
def test_truncated_ac_table_fails(tmp_path, cut):
    text = AC_GOOD.read_text()
    path = tmp_path / "ac_cut.txt"
    path.write_text(text[:-cut])
    with pytest.raises(WaveformError, match="truncated"):
        read_ac_table(path, ["v(p1)"])


def test_garbled_ac_field_fails(tmp_path):
    lines = AC_GOOD.read_text().splitlines(keepends=True)
    lines[10] = lines[10].replace("e+01", "e+0#1", 1)
    path = tmp_path / "ac_garbled.txt"
    path.write_text("".join(lines))
    with pytest.raises(WaveformError, match="not a finite number"):
        read_ac_table(path, ["v(p1)"])


def test_ac_frequency_not_increasing_fails(tmp_path):
    lines = AC_GOOD.read_text().splitlines(keepends=True)
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "ac_backwards.txt"
    path.write_text("".join(lines))
    with pytest.raises(WaveformError, match="frequency does not increase"):
        read_ac_table(path, ["v(p1)"])


def test_missing_ac_column_fails():
    with pytest.raises(WaveformError, match="no column"):
        read_ac_table(AC_GOOD, ["v(p3)"])


# ------------------------------------------------------------------ operating points

OP_GOOD = CASES / "zout_op.txt"


def test_operating_point_values_as_written():
    op = read_op(OP_GOOD, ["v(padh)", "I(VTERML)"])
    assert op == {"v(padh)": 1.318604651162791e+00, "I(VTERML)": -9.473684210526318e-03}


def test_operating_point_scale_is_not_a_vector():
    """ngspice heads the op table with a node's name (vdd here) as its scale: not a column."""
    with pytest.raises(WaveformError, match="no column"):
        read_op(OP_GOOD, ["vdd"])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + text.splitlines(keepends=True)[1], "2 rows"),
    (lambda text: text[:-1], "truncated"),
    (lambda text: text[:-30], "truncated"),
    (lambda text: text.replace("8.372093023255818e-03", "8.37209302325#818e-03"),
     "not a finite number"),
    (lambda text: text.splitlines(keepends=True)[0], "0 data rows"),
    (lambda text: text.replace(" v(padh) ", " v(vdd) "), "twice"),
], ids=["two rows", "no end of line", "cut row", "garbled", "no row", "name twice"])
def test_bad_operating_point_fails(tmp_path, edit, message):
    path = tmp_path / "op.txt"
    path.write_text(edit(OP_GOOD.read_text()))
    with pytest.raises(WaveformError, match=message):
        read_op(path, ["v(padh)"])


def test_machine_slot_refuses_a_bad_count(tmp_path):
    from txlane import spice
    for bad in (0, -1, 1.5, "2"):
        with pytest.raises(ValueError):
            with spice.machine_slot("x", bad, tmp_path):
                pass
