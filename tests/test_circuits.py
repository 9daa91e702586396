"""The cells are kit devices only, with the ports of the block list, junction areas on every
transistor, and a replica leg that is a copy of the driver's leg."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
sys.path.insert(0, str(ROOT))

from txlane import codes  # noqa: E402  (the trim code's bits: pu0..pu5, pd0..pd5)


def _bus(name, n):
    return [f"{name}{i}" for i in range(n)]


# Ports in order, as the block list gives them (supplies last).
PORTS = {
    "tx_clkbuf": ["a", "y", "yb", "vdd", "vss"],
    "tx_div4": ["ck", "ckb", "ld", "ldb", "vdd", "vss"],
    "tx_mux16to4": _bus("d", 16) + ["ld", "ldb", "ck", "ckb"] + _bus("m", 4) + _bus("p", 4) + ["vdd", "vss"],
    "tx_mux4to1": _bus("a", 4) + ["c0", "c90", "c180", "c270", "y", "yb", "vdd", "vss"],
    "tx_predrv": ["a", "y", "yb", "vdd", "vss"],
    "tx_sst_half": ["m", "p"] + codes.ports("pu") + codes.ports("pd") + _bus("post", 32) + ["en", "pad", "vdd", "vss"],
    "tx_replica": codes.ports("pu") + codes.ports("pd") + ["cal_pd", "cmp_clk", "rext", "cmp_out", "en", "vdd", "vss"],
    # the low-swing mode's regulator (not yet wired into the lane: its legs are not in tx_sst_half)
    "tx_ldo": ["en", "s0", "s1", "s2", "vreg", "vdd", "vss"],
    # the dummy gate load of the lane's clock nets (not a block of the block list; a leaf cell)
    "tx_clkdummy": ["a", "vdd", "vss"],
}
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT = re.compile(r"^sky130_fd_pr__(nfet_01v8|pfet_01v8)(_lvt|_hvt)?$|^sky130_fd_pr__res_high_po(_\dp\d\d)?$|"
                 r"^sky130_fd_pr__cap_mim_m3_[12]$")
FET = re.compile(r"^sky130_fd_pr__[np]fet_01v8")


def cards(path):
    """Logical lines of a SPICE file (continuations joined, comments dropped), lower case."""
    out = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return [c.lower() for c in out]


def subckts(path):
    """name -> (ports, element cards) for every .subckt of a file."""
    found, current = {}, None
    for card in cards(path):
        words = card.split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(card)
    return found


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_ports(cell):
    path = CIRCUITS / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing"
    defined = subckts(path)
    assert cell in defined, f"{path} defines no .subckt {cell}"
    assert defined[cell][0] == PORTS[cell]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_is_kit_devices_only(cell):
    """Inside a cell: instances of kit devices or of subcircuits of the same file, nothing else."""
    path = CIRCUITS / f"{cell}.spice"
    defined = subckts(path)
    for name, (_, elements) in defined.items():
        for card in elements:
            words = card.split()
            assert words[0].startswith("x"), f"{path}: {name}: '{card}' is not a kit device or a subcircuit"
            model = [w for w in words[1:] if "=" not in w][-1]
            assert KIT.match(model) or model in defined, f"{path}: {name}: unknown model {model}"
            if FET.match(model):
                keys = {w.split("=")[0] for w in words if "=" in w}
                assert {"w", "l", "ad", "as", "pd", "ps"} <= keys, f"{path}: '{card}' lacks junction areas"


def test_lane_top_only_wires():
    """The lane top holds instances of the lane's cells and kit MIM capacitors (the routes'
    estimated loads) and nothing else: no ideal element, no transistor of its own."""
    lane = subckts(CIRCUITS / "tx_lane.spice")["tx_lane"][1]
    assert lane
    for card in lane:
        words = card.split()
        assert words[0].startswith("x"), f"tx_lane: '{card}' is not an instance"
        model = [w for w in words[1:] if "=" not in w][-1]
        assert model in PORTS or model == MIM, f"tx_lane: '{card}' is not a lane cell or a kit capacitor"
    # every cell but tx_ldo: the low-swing mode's regulator has no legs on its rail in
    # tx_sst_half yet, so the lane top does not wire it
    assert {[w for w in c.split()[1:] if "=" not in w][-1] for c in lane} == (set(PORTS) - {"tx_ldo"}) | {MIM}


def test_lane_instances_match_their_cells_ports():
    """Every instance of the lane top has as many nodes as its cell has ports."""
    lane = subckts(CIRCUITS / "tx_lane.spice")["tx_lane"][1]
    for card in lane:
        nodes = [w for w in card.split()[1:] if "=" not in w]
        model, nodes = nodes[-1], nodes[:-1]
        want = len(PORTS[model]) if model in PORTS else 2
        assert len(nodes) == want, f"tx_lane: '{card}' has {len(nodes)} nodes, {model} takes {want}"


def _code_nets(card):
    nodes = [w for w in card.split()[1:] if "=" not in w]
    model, nodes = nodes[-1], nodes[:-1]
    return {port: net for port, net in zip(PORTS[model], nodes) if port[:2] in ("pu", "pd") and port[2:].isdigit()}


def test_lane_code_nets_are_six_bits():
    """The lane's ports carry the six bits of each code (txlane/codes.py); both tx_sst_half take
    the driver's codes pu0..pu5, pd0..pd5 on their own bits and tx_replica the replica's rpu, rpd."""
    ports, lane = subckts(CIRCUITS / "tx_lane.spice")["tx_lane"]
    for side in ("pu", "pd", "rpu", "rpd"):
        assert [p for p in ports if re.fullmatch(side + r"\d+", p)] == codes.ports(side)
    halves = [c for c in lane if c.split()[-1] == "tx_sst_half"]
    replica = [c for c in lane if c.split()[-1] == "tx_replica"]
    assert len(halves) == 2 and len(replica) == 1
    for card in halves:
        assert _code_nets(card) == {p: p for p in codes.ports("pu") + codes.ports("pd")}
    assert _code_nets(replica[0]) == {p: "r" + p for p in codes.ports("pu") + codes.ports("pd")}


# Load of each clock pin at tt, fF (circuits/tx_lane.spice gives the runs: a tx_mux4to1 phase pin
# extracted with its clock track, the others schematic, charge per rising edge / vdd).
CLOCK_PIN_FF = {("tx_mux4to1", "c0"): 17.5, ("tx_mux4to1", "c90"): 17.5, ("tx_mux4to1", "c180"): 17.5,
                ("tx_mux4to1", "c270"): 17.5, ("tx_mux16to4", "ck"): 28.14, ("tx_mux16to4", "ckb"): 19.37,
                ("tx_div4", "ck"): 9.84, ("tx_div4", "ckb"): 9.28, ("tx_clkdummy", "a"): 5.32}
# The clock nets may differ by this much (fF): about 1 ps of a clock buffer's delay at 0.2 ps per fF.
CLOCK_BALANCE_FF = 5.0
CLOCK_NETS = ["c0", "c90", "c180", "c270", "c0b", "c90b", "c180b", "c270b"]


def _clock_loads(path):
    """Pin loads (fF, CLOCK_PIN_FF) and route capacitors on each clock net of a lane top."""
    lane = subckts(path)["tx_lane"][1]
    units = {net: 0.0 for net in CLOCK_NETS}
    routes = {net: [] for net in CLOCK_NETS}
    for card in lane:
        words = card.split()
        nodes = [w for w in words[1:] if "=" not in w]
        model, nodes = nodes[-1], nodes[:-1]
        if model == MIM:
            if nodes[0] in routes:
                routes[nodes[0]].append(tuple(sorted(w for w in words if "=" in w)))
            continue
        for port, net in zip(PORTS[model], nodes):
            if net in units:
                units[net] += CLOCK_PIN_FF.get((model, port), 0.0)
    return units, routes


def test_lane_clock_nets_balanced():
    """Every clock net of the lane (c0..c270, c0b..c270b) carries the same pin load, real or
    dummy, within CLOCK_BALANCE_FF, and the same route capacitor."""
    units, routes = _clock_loads(CIRCUITS / "tx_lane.spice")
    assert min(units.values()) > 0
    assert max(units.values()) - min(units.values()) <= CLOCK_BALANCE_FF, f"clock nets carry unequal loads: {units}"
    assert all(len(r) == 1 for r in routes.values()), f"each clock net has one route capacitor: {routes}"
    assert len({r[0] for r in routes.values()}) == 1, f"the route capacitors differ: {routes}"


def test_lane_clock_balance_sees_a_missing_dummy(tmp_path):
    """A copy of the lane top with one dummy taken out is seen as unbalanced."""
    text = (CIRCUITS / "tx_lane.spice").read_text()
    first = next(line for line in text.splitlines() if line.endswith("tx_clkdummy"))
    (tmp_path / "tx_lane.spice").write_text(text.replace(first + "\n", "", 1))
    units, _ = _clock_loads(tmp_path / "tx_lane.spice")
    assert max(units.values()) - min(units.values()) > CLOCK_BALANCE_FF


def _devices(elements):
    """Devices of a subcircuit as sorted (model, sizes) with instance and net names left out."""
    out = []
    for card in elements:
        words = card.split()
        model = [w for w in words[1:] if "=" not in w][-1]
        sizes = tuple(sorted(w for w in words if "=" in w))
        out.append((model, sizes))
    return sorted(out)


def test_replica_leg_is_a_copy_of_the_driver_leg():
    """Every device of the replica leg stands in the driver's leg with the same sizes, and the
    legs' resistors are the same (the replica may leave out the leg's tap select)."""
    driver = subckts(CIRCUITS / "tx_sst_half.spice").get("tx_sst_half_leg")
    replica = subckts(CIRCUITS / "tx_replica.spice").get("tx_replica_leg")
    assert driver and replica, "both files must define their leg subcircuit"
    drv, rep = _devices(driver[1]), _devices(replica[1])
    spare = list(drv)
    for device in rep:
        assert device in spare, f"replica device {device} is not in the driver's leg"
        spare.remove(device)
    res = lambda devs: [d for d in devs if "res_high_po" in d[0]]  # noqa: E731
    assert res(rep) == res(drv) and res(rep)


def _fets(elements):
    """{instance: (model, {size: value})} of the MOSFETs of a subcircuit's element cards."""
    out = {}
    for card in elements:
        words = card.split()
        model = [w for w in words[1:] if "=" not in w][-1]
        if FET.match(model):
            out[words[0]] = (model, dict(w.split("=") for w in words if "=" in w))
    return out


def test_sst_half_device_counts():
    """tx_sst_half: 26 MOSFETs a leg (select, data inverter, base and six trim units on each
    side) and its res_high_po, 32 legs, 64 shared (the en buffer and one decode gate set of ten
    devices for each code bit): 896 MOSFETs."""
    cells = subckts(CIRCUITS / "tx_sst_half.spice")
    leg, half = cells["tx_sst_half_leg"][1], cells["tx_sst_half"][1]
    assert len(_fets(leg)) == 26
    assert sum("res_high_po" in card for card in leg) == 1
    legs = [card for card in half if card.split()[-1] == "tx_sst_half_leg"]
    assert len(legs) == 32
    shared = _fets(half)
    assert len(shared) == 4 + 10 * codes.CODE_BITS == 64
    assert len(legs) * len(_fets(leg)) + len(shared) == 896


def test_sst_half_trim_units():
    """The half units (bit 0) are one device of a unit's width and about twice its length; the
    units of bits 1..5 weigh 1, 2, 4, 8, 16 (m) at the unit's size."""
    fets = _fets(subckts(CIRCUITS / "tx_sst_half.spice")["tx_sst_half_leg"][1])
    for side, model, unit_l, half_l in (("p", "sky130_fd_pr__pfet_01v8_lvt", "0.5", "1.05"),
                                        ("n", "sky130_fd_pr__nfet_01v8_lvt", "1.2", "2.5")):
        width = {"p": "0.71", "n": "0.53"}[side]
        m0, s0 = fets[f"xt{side}0"]
        assert m0 == model and s0["w"] == width and s0["l"] == half_l and s0.get("m", "1") == "1"
        for k in range(1, codes.CODE_BITS):
            mk, sk = fets[f"xt{side}{k}"]
            assert mk == model and sk["w"] == width and sk["l"] == unit_l
            assert int(sk.get("m", "1")) == 1 << (k - 1)


def _ckb_cards(cell):
    """The element cards of a cell's top subcircuit that touch its ckb port."""
    _, elements = subckts(CIRCUITS / f"{cell}.spice")[cell]
    return [card for card in elements if "ckb" in [w for w in card.split()[1:] if "=" not in w]]


@pytest.mark.parametrize("cell", ["tx_div4", "tx_mux16to4"])
def test_ckb_only_loads_the_clock(cell):
    """tx_div4 and tx_mux16to4 make their clock complements from ck: their ckb port reaches only
    MOS capacitors (its gate, drain, source and body on one rail) and its wire capacitor, no
    flop and no inverter."""
    cards = _ckb_cards(cell)
    assert cards, f"{cell}: nothing on ckb"
    for card in cards:
        nodes = [w for w in card.split()[1:] if "=" not in w]
        model, nodes = nodes[-1], nodes[:-1]
        if model == MIM:
            assert nodes == ["ckb", "vss"], card
            continue
        assert model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"), card
        d, g, s, b = nodes
        assert g == "ckb" and d == s == b and d in ("vdd", "vss"), card


def test_ckb_check_sees_a_flop_on_ckb(tmp_path, monkeypatch):
    """A copy of tx_div4 whose first flop takes ckb again is refused by the check above."""
    text = (CIRCUITS / "tx_div4.spice").read_text()
    bad = text.replace("XF1 q2n_o ckt ckc ", "XF1 q2n_o ckt ckb ", 1)
    assert bad != text
    (tmp_path / "tx_div4.spice").write_text(bad)
    monkeypatch.setattr(sys.modules[__name__], "CIRCUITS", tmp_path)
    with pytest.raises(AssertionError):
        test_ckb_only_loads_the_clock("tx_div4")
