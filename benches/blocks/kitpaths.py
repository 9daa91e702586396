"""Where the block benches find the kit's files: under $PDK_ROOT, never at a path of one machine.

The block benches run outside the sign-off tool (design-time headers from `make headers`), so they
include the kit's standard-cell netlist themselves. stdcells() gives its path under $PDK_ROOT and
raises KitPathError (a ValueError) when $PDK_ROOT is unset or the file is not there.
"""
import os
from pathlib import Path

KIT = "sky130A"
STDCELLS = Path(KIT, "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


class KitPathError(ValueError):
    """$PDK_ROOT unset, or the kit's file missing under it."""


def stdcells(env=os.environ):
    """The kit's sky130_fd_sc_hd netlist under $PDK_ROOT."""
    root = env.get("PDK_ROOT")
    if not root:
        raise KitPathError("PDK_ROOT is not set: it names the folder that holds the kit "
                           f"({KIT}) whose standard cells the bench includes")
    path = Path(root) / STDCELLS
    if not path.is_file():
        raise KitPathError(f"{path} does not exist (PDK_ROOT = {root})")
    return path
