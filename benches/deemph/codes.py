"""Calibration codes for the driver benches (deemph, rl, short): the codes that tx_logic finds on
the model at this corner, model/bench.py codes_on_model(corner, workdir), run in the bench's own
folder (benches share no results). It simulates the driver half's and the replica's DC tables
through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (so the bench's cell list holds
tx_sst_half, tx_replica and the kit cells of those decks), at the corner's own condition alone
(the codes need no drift condition: model/dctables.py), and runs tx_logic on the model. Every
failure there raises; nothing is defaulted."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from txlane import codes as trim_codes  # noqa: E402
# The cells that codes_on_model's decks instantiate (model/dctables.py), besides the bench's own.
MODEL_CELLS = ("tx_sst_half", "tx_replica", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")


def checked(got, corner_name):
    """pu and pd of codes_on_model's answer, as ints in 0..CODE_MAX (0..63, txlane/codes.py);
    raises ValueError otherwise."""
    try:
        pu, pd = got["pu"], got["pd"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"codes_on_model gave no pu/pd at {corner_name}: {error}") from None
    for name, code in (("pu", pu), ("pd", pd)):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= trim_codes.CODE_MAX:
            raise trim_codes.CodeError(f"codes_on_model gave {name} = {code!r} at {corner_name}, not a "
                                       f"code of 0..{trim_codes.CODE_MAX}")
    return pu, pd


def codes_for(corner, bench):
    """{"pu", "pd", "source", "model"} at this corner; the model's work folder is
    CORNER_FOLDER/codes."""
    from model import bench as model_bench
    got = model_bench.codes_on_model(corner, corner.folder / "codes")
    pu, pd = checked(got, corner.name)
    source = (f"tx_logic on the model at corner {corner.name} (model/bench.py codes_on_model, "
              f"for bench {bench}; the model's impedance there {got.get('zout_pu_ohm', float('nan')):.2f} / "
              f"{got.get('zout_pd_ohm', float('nan')):.2f} ohm)")
    return {"pu": pu, "pd": pd, "source": source,
            "model": {k: got[k] for k in ("zout_pu_ohm", "zout_pd_ohm", "flags") if k in got}}
