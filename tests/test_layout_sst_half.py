"""layout/tx_sst_half.py: the drawn block's LEF abstract has one pin for each port of the
schematic (50: m, p, pu0..pu5, pd0..pd5, post0..post31, en, pad, vdd, vss), and the fingers it
draws for each trim unit are the schematic's multiplicities.

The script needs the Python that has the klayout module ($PYTHON_EXE on this machine); without it
these tests fail (they cannot run), they do not skip."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from test_circuits import CIRCUITS, _fets, subckts  # noqa: E402

SCRIPT = ROOT / "layout" / "tx_sst_half.py"


def _klayout_python():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set: it names the Python with the klayout module")
    return exe


def test_lef_pins_are_the_schematic_ports(tmp_path):
    gds, lef = tmp_path / "tx_sst_half.gds", tmp_path / "tx_sst_half.lef"
    run = subprocess.run([_klayout_python(), str(SCRIPT), str(gds), str(lef)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    pins = re.findall(r"^\s*PIN (\S+)", lef.read_text(), flags=re.M)
    ports = subckts(CIRCUITS / "tx_sst_half.spice")["tx_sst_half"][0]
    assert len(pins) == len(set(pins)) == 50
    assert set(pins) == set(ports)


def test_drawn_trim_fingers_are_the_schematic_multiplicities():
    code = ("import sys; sys.path.insert(0, sys.argv[1]); import tx_sst_half as t; "
            "print(' '.join(f'{k}={v}' for k, v in sorted(t.TRIM_FINGERS.items())))")
    run = subprocess.run([_klayout_python(), "-c", code, str(ROOT / "layout")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    drawn = dict(item.split("=") for item in run.stdout.split())
    fets = _fets(subckts(CIRCUITS / "tx_sst_half.spice")["tx_sst_half_leg"][1])
    wanted = {net: fets[f"xt{net[0]}{net[2:]}"][1].get("m", "1") for net in drawn}
    assert drawn == wanted
