"""layout/busres.py: the resistance of a bus computed from its pieces (sheet resistance times
squares, a via array's cut resistance over its cuts, a nodal solve), checked on tiny geometries
worked by hand; the kit's figures read from its technology LEF; and the drawn tx_sst_half's pad
and supply buses under 0.25 ohm from every leg to their pins, within the current-density rule."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import busres  # noqa: E402

# a made-up kit for the hand-worked cases: 0.05 ohm a square on met3, 0.1 on met4, 2 ohm a via3 cut
TOY = {"met1": 0.1, "met2": 0.1, "met3": 0.05, "met4": 0.1, "met5": 0.02,
       "via": 4.0, "via2": 3.0, "via3": 2.0, "via4": 0.5}


def test_one_strip_and_a_via_array():
    # 10 um of 0.5 um met3 is 20 squares, 1 ohm; a via3 array of 4 cuts is 0.5 ohm in series
    nw = busres.Network(TOY)
    rail = nw.rail("a", "met3", 0.5, [0.0, 10.0])
    nw.via(rail[10.0], "top", "via3", 4)
    v = nw.solve({"top": 1.0}, [rail[0.0]])
    assert v[rail[10.0]] == pytest.approx(1.0)
    assert v["top"] == pytest.approx(1.5)


def test_two_taps_fed_at_one_end_nodal():
    # pin at x = 0, taps at 10 and 20 um on 1 um of met3 (0.5 ohm a segment), 0.5 A into each:
    # V(10) = 0.5 * 1.0 = 0.5 V, V(20) = 0.5 + 0.5 * 0.5 = 0.75 V
    nw = busres.Network(TOY)
    rail = nw.rail("b", "met3", 1.0, [0.0, 10.0, 20.0])
    v = nw.solve({rail[10.0]: 0.5, rail[20.0]: 0.5}, [rail[0.0]])
    assert (v[rail[10.0]], v[rail[20.0]]) == pytest.approx((0.5, 0.75))


def test_two_rails_in_parallel_halve_the_resistance():
    # met3 1 um and met4 2 um over 10 um: 0.5 ohm each (0.05 * 10 / 1 and 0.1 * 10 / 2), joined
    # at both ends by arrays too strong to count: 0.25 ohm
    nw = busres.Network({**TOY, "via3": 1e-9})
    a = nw.rail("m3", "met3", 1.0, [0.0, 10.0])
    b = nw.rail("m4", "met4", 2.0, [0.0, 10.0])
    for x in (0.0, 10.0):
        nw.via(a[x], b[x], "via3", 1)
    v = nw.solve({a[10.0]: 1.0}, [a[0.0]])
    assert v[a[10.0]] == pytest.approx(0.25, rel=1e-6)


def test_current_density_use():
    # 1 mA through 0.5 um of met3 against the rule's 2 mA/um: 100 %
    nw = busres.Network(TOY)
    rail = nw.rail("c", "met3", 0.5, [0.0, 10.0])
    v = nw.solve({rail[10.0]: 1e-3}, [rail[0.0]])
    (_, _, layer, width, amps, use), = nw.currents(v)
    assert (layer, width) == ("met3", 0.5)
    assert amps == pytest.approx(1e-3) and use == pytest.approx(1.0)


def test_parse_tlef_reads_each_layer_and_refuses_a_missing_one():
    text = "\n".join(
        [f"LAYER {n}\n  TYPE ROUTING ;\n  RESISTANCE RPERSQ {0.1 * (i + 1):g} ;\nEND {n}\n"
         for i, n in enumerate(busres.ROUTING)]
        + [f"LAYER {n}\n  TYPE CUT ;\n  RESISTANCE {i + 1:g} ;\nEND {n}\n" for i, n in enumerate(busres.CUTS)])
    kit = busres.parse_tlef(text)
    assert kit["met3"] == pytest.approx(0.3) and kit["via4"] == pytest.approx(4.0)
    with pytest.raises(busres.BusError, match="via4"):
        busres.parse_tlef(text.replace("LAYER via4", "LAYER notvia4").replace("END via4", "END notvia4"))


def test_the_kits_technology_lef():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's technology LEF is the source of the figures")
    kit = busres.kit_resistances()
    assert (kit["met2"], kit["met3"], kit["met4"], kit["met5"]) == (0.125, 0.047, 0.047, 0.0285)
    assert (kit["via"], kit["via2"], kit["via3"], kit["via4"]) == (4.5, 3.41, 3.41, 0.38)


@pytest.mark.parametrize("bus", busres.BUSES)
def test_drawn_half_meets_the_aim(bus):
    kit = busres.kit_resistances()
    per_leg, worst = busres.nodal(bus, kit)
    assert len(per_leg) == busres.NLEG
    assert max(per_leg) < 0.25, f"{bus}: worst leg {max(per_leg):.4f} ohm"
    assert worst[5] <= 1.0, f"{bus}: {worst}"


def test_signal_buses_ladder_names_every_leg():
    kit = busres.kit_resistances()
    for net in ("m", "p", "pad"):
        nodes = {n for a, b, _ in busres.ladder(net, kit) for n in (a, b)}
        assert {"PIN"} | {f"LEG{k}" for k in range(busres.NLEG)} <= nodes
    ends = busres.signal_ends("m", kit)
    assert ends[0] < ends[-1]


def test_series_merge_keeps_the_network():
    # a - n1 - n2 - b in series (1 + 2 + 3 ohm) and a branch n1 - c (4 ohm): n2 goes (6 ohm of
    # it between n1 and b as 5), n1 stays (three elements), c is kept
    elems = [("a", "n1", 1.0), ("n1", "n2", 2.0), ("n2", "b", 3.0), ("n1", "c", 4.0)]
    merged = busres.series_merged(elems, {"a", "b", "c"})
    assert sorted(merged) == sorted([("a", "n1", 1.0), ("n1", "b", 5.0), ("n1", "c", 4.0)])
    # the drawn m bus: the ladder has the same resistance from the pin to the far leg as the network
    kit = busres.kit_resistances()
    nw = busres.Network(kit)
    for a, b, ohm in busres.ladder("m", kit):
        nw.piece(a, b, "met1", ohm / kit["met1"], 1.0)
    far = nw.solve({f"LEG{busres.NLEG - 1}": 1.0}, ["PIN"])[f"LEG{busres.NLEG - 1}"]
    assert far == pytest.approx(busres.signal_ends("m", kit)[-1])
