"""model/dctables.py: the readers of the DC tables refuse truncated, garbled or misplaced
output, and the deck writers cover every code."""
import numpy as np
import pytest

from model import dctables
from model.dctables import TableError


def write_blocks(path, blocks, columns=("v(pad)", "i(vterm)", "v(vdd)")):
    lines = []
    for rows in blocks:
        lines.append("v-sweep " + " ".join(columns))
        lines += [" ".join(f"{x:.6e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_blocks_known(tmp_path):
    f = tmp_path / "t.dat"
    write_blocks(f, [[[0, 1.0, 2e-3, 1.8], [1.8, 1.1, 3e-3, 1.8]], [[0, 0.5, 1e-3, 1.8], [1.8, 0.6, 4e-3, 1.8]]])
    out = dctables.read_blocks(f, ["v(pad)", "i(vterm)", "v(vdd)"], 2, 2)
    assert out.shape == (2, 2, 4)
    assert out[1, 1, 2] == pytest.approx(4e-3)


@pytest.mark.parametrize("fault", ["truncated", "garbled", "short_row", "blocks", "header", "missing"])
def test_read_blocks_refuses(tmp_path, fault):
    f = tmp_path / "t.dat"
    good = [[[0, 1.0, 2e-3, 1.8], [1.8, 1.1, 3e-3, 1.8]], [[0, 0.5, 1e-3, 1.8], [1.8, 0.6, 4e-3, 1.8]]]
    write_blocks(f, good)
    text = f.read_text()
    if fault == "truncated":
        f.write_text(text[:-9])                         # the last row cut inside a number
    elif fault == "garbled":
        f.write_text(text.replace("1.100000e+00", "1.1#0000e+00"))
    elif fault == "short_row":
        f.write_text(text.replace(" 3.000000e-03 1.800000e+00\n", " 3.000000e-03\n"))
    elif fault == "blocks":
        write_blocks(f, good[:1])
    elif fault == "header":
        write_blocks(f, good, columns=("v(pad)", "i(vx)", "v(vdd)"))
    elif fault == "missing":
        f.unlink()
    with pytest.raises(TableError):
        dctables.read_blocks(f, ["v(pad)", "i(vterm)", "v(vdd)"], 2, 2)


def fake_blocks(conds, sign=1.0):
    """Parsed half and replica blocks of a made-up replica of resistors (1600 ohm legs)."""
    _, hb = dctables.half_deck("h", "n", conds, "x")
    _, rb = dctables.replica_deck("h", "n", conds, "x")
    half = np.zeros((len(hb), 4, 4))
    for i, (c, pair) in enumerate(hb):
        vdd = conds[c][0]
        for row in range(4):
            data = row % 2
            half[i, row] = [vdd * data, 0, 0, vdd]
            z = 50.0
            i_load = vdd / 2 / (z + 50)
            half[i, row, 1] = vdd / 2 + (i_load * 50 if data else -i_load * 50)
            half[i, row, 2] = sign * (i_load if data else -i_load)
    npts = len(dctables.VRX_POINTS)
    rep = np.zeros((len(rb), 2 * npts, 6))
    for i, (c, pu, pd) in enumerate(rb):
        vdd = conds[c][0]
        for b in range(2):
            for j, vrx in enumerate(dctables.VRX_POINTS):
                r4 = 400.0
                v = (vdd * 422 + vrx * r4) / (422 + r4)
                rep[i, b * npts + j] = [vrx, v, (v - vrx) / 422, vdd / 2, vdd / 2, vdd]
    return hb, half, rb, rep


def test_assemble_known_and_sign():
    conds = dctables.conditions(1.8, 27)
    hb, half, rb, rep = fake_blocks(conds)
    t = dctables.assemble(conds, hb, half, rb, rep)
    assert t["half"]["corner"]["pu"]["zout"][5] == pytest.approx(50.0)
    assert t["half"]["corner"]["pd"]["zout"][30] == pytest.approx(50.0)
    assert len(t["replica"]["t_hi"]["pdn2"]) == 32
    # a swapped current sign is refused
    hb, half, rb, rep = fake_blocks(conds, sign=-1.0)
    with pytest.raises(TableError):
        dctables.assemble(conds, hb, half, rb, rep)


def test_conditions_of_hot_and_cold_corners():
    assert set(dctables.conditions(1.71, 100)) == {"corner", "vdd_lo", "vdd_hi", "t_lo"}
    assert set(dctables.conditions(1.89, 0)) == {"corner", "vdd_lo", "vdd_hi", "t_hi"}
    c = dctables.conditions(1.8, 27)
    assert c["vdd_lo"][0] == pytest.approx(1.71) and c["vdd_hi"][0] == pytest.approx(1.89)


def test_decks_cover_every_code():
    conds = dctables.conditions(1.8, 27)
    text, blocks = dctables.half_deck("h", "n", conds, "x")
    assert len(blocks) == 16 * len(conds)
    text, blocks = dctables.replica_deck("h", "n", conds, "x")
    diag = [b for b in blocks if b[0] == "corner" and b[1] == b[2]]
    assert sorted(b[1] for b in diag) == list(range(0, 32, 2))
    assert "{vdd}" in text
    with pytest.raises(ValueError):
        dctables.code_bits(32)


def test_smallsignal_missing_fails(tmp_path):
    with pytest.raises(TableError):
        dctables.read_smallsignal(tmp_path, 10)
