"""Calibration codes for the driver benches (deemph, rl, short): the codes that tx_logic finds on
the model at this corner, model/bench.py codes_on_model(corner, workdir), run in the bench's own
folder (benches share no results). Every failure there raises; nothing is defaulted.

Until model/bench.py exists, the codes are those of the README's table (the lane's transistor
calibration search at each corner, schematic), and the source says so."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The README's table "The lane and the calibration at each corner" (pu, pd).
README_CODES = {"tt": (10, 8), "ss": (25, 25), "ff": (3, 2)}


def codes_for(corner, bench):
    """{"pu", "pd", "source"} at this corner; workdir is CORNER_FOLDER/codes."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    if not (ROOT / "model" / "bench.py").is_file():
        if corner.name not in README_CODES:
            raise ValueError(f"unknown corner {corner.name!r}: no codes for it")
        pu, pd = README_CODES[corner.name]
        return {"pu": pu, "pd": pd,
                "source": "README table (lane's transistor search at this corner); model/bench.py "
                          "does not exist yet"}
    from model import bench as model_bench
    got = model_bench.codes_on_model(corner, corner.folder / "codes")
    try:
        pu, pd = int(got["pu"]), int(got["pd"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"codes_on_model gave no usable pu/pd: {got!r} ({error})") from None
    for name, code in (("pu", pu), ("pd", pd)):
        if not 0 <= code <= 31:
            raise ValueError(f"codes_on_model gave {name} = {code}, outside 0..31")
    return {"pu": pu, "pd": pd,
            "source": f"tx_logic on the model at corner {corner.name} (model/bench.py "
                      f"codes_on_model), for bench {bench}"}
