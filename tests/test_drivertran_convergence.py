"""model/drivertran_convergence.py: the deck rewritten with only its step and tolerance changed,
and the far end compared at the eye centres."""
import numpy as np
import pytest

from model import drivertran_convergence as conv

DECK = ("* deck\nx1 a b c\n.options klu\n.tran 5p 1.8133333333333334e-08 0 2.0e-11\n"
        ".save v(txp)\n.end\n")


def test_deck_with_changes_the_step_and_tolerance_alone():
    text = conv.deck_with(DECK, 5, 1e-4)
    assert ".tran 5p 1.8133333333333334e-08 0 5e-12\n" in text
    assert ".options klu reltol=0.0001\n" in text
    assert text.replace(".tran 5p 1.8133333333333334e-08 0 5e-12", "T").replace(
        ".options klu reltol=0.0001", "O") == DECK.replace(
        ".tran 5p 1.8133333333333334e-08 0 2.0e-11", "T").replace(".options klu", "O")
    assert ".options klu\n" in conv.deck_with(DECK, 7.5, None)


def test_deck_without_the_transients_lines_is_refused():
    with pytest.raises(ValueError):
        conv.deck_with("* deck\n.tran 1p 1n\n.end\n", 5, None)


def write_record(folder, t, far):
    folder.mkdir()
    rows = [" time v(txp) v(txn) v(rxp) v(rxn)"]
    rows += [f" {a:.12e} 0.9 0.9 {0.9 + b / 2:.12e} {0.9 - b / 2:.12e}" for a, b in zip(t, far)]
    (folder / "tran.dat").write_text("\n".join(rows) + "\n")


def test_compare_reads_the_far_end_at_the_eye_centres(tmp_path):
    ui = conv.UI
    t = np.arange(0, 20e-9, ui / 32)
    bits = np.random.default_rng(3).integers(0, 2, t.size // 32 + 2)
    far = 0.3 * (2 * bits[(t / ui).astype(int)] - 1) * np.sin(np.pi * (t / ui % 1.0)) ** 2
    write_record(tmp_path / "ref", t, far)
    write_record(tmp_path / "same", t, far)
    write_record(tmp_path / "off", t, far + 0.5e-3)
    assert conv.compare(tmp_path / "ref", tmp_path / "same")[0] == pytest.approx(0.0, abs=1e-9)
    largest, rms, record = conv.compare(tmp_path / "ref", tmp_path / "off")
    assert largest == pytest.approx(0.5, abs=1e-6) and record == pytest.approx(0.5, abs=1e-6)


def test_log_figures_read_ngspice_rusage_lines():
    log = ("Transient iterations = 23835\nTransient timepoints = 6902\nAccepted timepoints = 6902\n"
           "Total analysis time (seconds) = 164.252\n")
    assert conv.log_figures(log) == (6902, 164.252)
    assert conv.log_figures("no figures here") == (None, None)
