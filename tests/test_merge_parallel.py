"""layout/merge_parallel.py: parallel fingers of an extracted netlist become one instance each,
with the fingers' junction areas kept net by net; anything else is copied; bad lines refused."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_parallel as mp  # noqa: E402

NETLIST = """* a small extraction
.subckt cell a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.5 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=0.5 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.7 l=0.15
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 m=2
X4 a b vss sky130_fd_pr__res_high_po_1p41 l=2.5
C0 a vss 1e-15
.ends
""".splitlines()


def params(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_parallel_fingers_merge_with_their_junctions_net_by_net():
    out = mp.merge(NETLIST)
    mos = [line for line in out if mp.parse_mos(line)]
    assert len(mos) == 3                                   # X0+X1, X2 (other w), X3
    first = mp.parse_mos(mos[0])
    d, g, s = first[0], first[1], first[2]
    p = params(mos[0])
    assert (d, g, s) == ("a", "g", "vss") and p["m"] == "2"
    # X1 is drawn the other way round: its as (0.1, on a) joins X0's ad (0.1, on a)
    assert float(p["ad"]) == pytest.approx(0.1) and float(p["as"]) == pytest.approx(0.25)
    assert float(p["pd"]) == pytest.approx(1.0) and float(p["ps"]) == pytest.approx(2.5)
    assert params(mos[2])["m"] == "2"                        # an input m counts as fingers
    assert "X4 a b vss sky130_fd_pr__res_high_po_1p41 l=2.5" in out
    assert "C0 a vss 1e-15" in out and out[-1] == ".ends"
    assert mp.summary(out)[:3] == mp.summary(NETLIST)[:3]


def test_lines_that_cannot_be_read_are_refused():
    with pytest.raises(mp.MergeError, match="no ad"):
        mp.merge([".subckt c a g", "X0 a g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends"])
    with pytest.raises(mp.MergeError, match="not key=value"):
        mp.merge(["X0 a g 0 0 sky130_fd_pr__nfet_01v8 w"])
    with pytest.raises(mp.MergeError, match="no MOSFET"):
        mp.merge(["* nothing", ".subckt c a", ".ends"])


def test_the_command_writes_nothing_on_bad_input(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text("X0 a g 0 0 sky130_fd_pr__nfet_01v8 w=1\n")
    assert mp.main(["merge_parallel.py", str(src), str(dst)]) == 1
    assert not dst.exists()
    assert mp.main(["merge_parallel.py", str(tmp_path / "missing.spice"), str(dst)]) == 1


def test_the_command_writes_mult_beside_m(tmp_path):
    # The kit divides a FET's mismatch by sqrt(l w mult): each merged instance carries mult = m,
    # so that its fingers draw the mismatch of a device that many fingers wide.
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text("\n".join(NETLIST) + "\n")
    assert mp.main(["merge_parallel.py", str(src), str(dst)]) == 0
    mos = [line for line in dst.read_text().splitlines() if mp.parse_mos(line)]
    assert len(mos) == 3
    for line in mos:
        p = params(line)
        assert p["mult"] == p["m"], line
    assert [params(line)["m"] for line in mos] == ["2", "1", "2"]
