"""The lane top (circuits/tx_lane.spice) read as its element cards, for the benches and the model
decks that load the clock nets as the lane does.

lane_cards(path): the cards of .subckt tx_lane, each a list of words (continuation lines joined,
comments and '$' tails dropped). clock_load_cards(path, rename): the cards whose model is a route
capacitor (sky130_fd_pr__cap_mim_m3_1) or a dummy gate load (tx_clkdummy) and whose first node is a
clock net (c0..c270, c0b..c270b), with the lane's supply nets renamed by `rename`; a card on any
other net than a clock net or a renamed supply is an error, and so is a lane top with no route
capacitor or no dummy load.
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LANE_TOP = ROOT / "circuits" / "tx_lane.spice"
CLOCK_NETS = ("c0", "c90", "c180", "c270", "c0b", "c90b", "c180b", "c270b")
LOAD_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "tx_clkdummy")


def lane_cards(path=LANE_TOP):
    cards, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if words[:2] == [".subckt", "tx_lane"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not line.lstrip().startswith("*"):
            if words[0] == "+" and cards:
                cards[-1] += words[1:]
            else:
                cards.append(words)
    if not cards:
        raise ValueError(f"{path}: no .subckt tx_lane with elements")
    return cards


def clock_load_cards(path=LANE_TOP, rename=None):
    """(clock net, card words) for each route capacitor and dummy load on a clock net."""
    rename = rename or {}
    out = []
    for words in lane_cards(path):
        nodes = [w for w in words[1:] if "=" not in w]
        if nodes[-1] in LOAD_MODELS and nodes[0] in CLOCK_NETS:
            if any(n not in CLOCK_NETS and n not in rename for n in nodes[:-1]):
                raise ValueError(f"{path}: unexpected nets in {' '.join(words)}")
            out.append((nodes[0], [rename.get(w, w) for w in words]))
    if not any("tx_clkdummy" in words for _, words in out) or not any(
            "sky130_fd_pr__cap_mim_m3_1" in words for _, words in out):
        raise ValueError(f"{path}: no clock route capacitor or dummy load found")
    return out
