"""Running ngspice from a command bench, and the sign-off tool's environment.

A command bench gets its models and cells from the sign-off tool: $SIGNOFF_HEADER (models, .temp,
.param vdd, the mismatch seed) and $SIGNOFF_NETLIST (the cells' subcircuits), and works in
$SIGNOFF_DIR. Every failure here raises BenchError, so that the bench exits non-zero.
"""
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path


class BenchError(RuntimeError):
    """A simulation that failed or an input that is missing: the bench must exit non-zero."""


@dataclass(frozen=True)
class Corner:
    header: Path
    netlist: Path
    folder: Path
    name: str
    vdd: float
    temp: float


def corner_from_env(env=os.environ, devices=()):
    """The corner that the sign-off tool set up; raises BenchError naming what is missing.

    Its header and netlist are the run folder's own copies (txlane/kitmodels.py): the kit's FET
    model file reduced to the bins that the run's devices reach, and the kit standard cells'
    parallel fingers merged. devices: texts or Paths of kit FET lines that a bench's own decks
    hold besides the netlist and circuits/*.spice, so that their bins are kept too."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                           "SIGNOFF_VDD", "SIGNOFF_TEMP") if not env.get(k)]
    if missing:
        raise BenchError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    header, netlist, folder = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"corner supply or temperature is not a number: {error}") from None
    from txlane import kitmodels
    header, netlist = kitmodels.prepare(header, netlist, folder, devices)
    return Corner(header, netlist, folder, env["SIGNOFF_CORNER"], vdd, temp)


# ngspice reports most failures on lines like these, sometimes with exit code 0.
_FATAL = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|doanalyses: |timestep too small|"
                    r"unknown subckt|could not find|no such|cannot open", re.IGNORECASE | re.MULTILINE)


def run(deck, folder, log_name=None, timeout_s=None):
    """Run `ngspice -b deck` in folder; return the log text. Raises BenchError on any failure."""
    deck, folder = Path(deck), Path(folder)
    log = folder / (log_name or deck.with_suffix(".log").name)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {deck}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    bad = _FATAL.search(text)
    if bad:
        raise BenchError(f"ngspice reported '{bad.group(0).strip()}' on {deck}; see {log}")
    return text


def netlist_kind(netlist):
    """'schematic', or 'schematic, CELL extracted' for each cell that the sign-off netlist holds as
    an extraction (its subcircuit's header line '* CELL, extracted by ...')."""
    text = Path(netlist).read_text(errors="replace")
    drawn = re.findall(r"^\* (\w+), extracted by", text, re.M)
    return "schematic" + ("".join(f", {cell}" for cell in drawn) + " extracted" if drawn else "")


# Machine-wide slots for the large simulations: the sign-off tool runs the benches of every corner
# side by side (eight commands at once on this machine), so a bench takes a slot of a pool before
# such a run (docs/failures/lane-segments-memory.md). The pools, (name, slots), and what one run
# of each holds (resident, seen in the sign-off runs):
#   LANE_POOL    a whole-lane segment (benches/lane/lane.py), 2.34 GB;
#   DRIVER_POOL  a part of the model's driver transient (model/drivertran.py), 1.41 GB, and the
#                transistor-driver decks of the short, idle, deemph and rl benches (1.1 GB, short);
#   DC_POOL      a model DC table deck or the small-signal deck (model/dctables.py), 0.43 GB.
# Full, they hold 4 x 2.34 + 3 x 1.41 + 6 x 0.43 = 16.2 GB, which leaves about 7 GB of the 23.5 GB
# for what runs beside them unpooled: the replica bench's ngspice sessions (0.43 to 0.53 GB, at most
# one a command), the benches' Python and Icarus processes and the system (19.0 GB at the peak of
# the clean-clone run at 8b4da21). The cost is time: with four lane slots the nine segments of a
# sign-off run go in three waves, and the last one ran alone for about 18 minutes in that run.
SLOT_ROOT = Path(os.environ.get("GOSTEADY_SLOT_DIR", "/tmp/gosteady-sst-tx-slots"))
LANE_POOL = ("lane", 4)
DRIVER_POOL = ("driver-transient", 3)
DC_POOL = ("dc", 6)


@contextlib.contextmanager
def machine_slot(pool, slots, folder=None):
    """Hold one of `slots` slots of `pool` (an exclusive flock on a file in folder, by default
    SLOT_ROOT/pool) while the block runs; wait, polling the slots in turn, while all are taken.
    Yields the slot's number. Every process on the machine that names the same folder shares them."""
    if not isinstance(slots, int) or slots < 1:
        raise ValueError(f"slots must be a whole number of at least 1, got {slots!r}")
    folder = Path(folder) if folder is not None else SLOT_ROOT / pool
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for k in range(slots):
            handle = open(folder / f"slot{k}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield k
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(2.0)


def run_in_pool(deck, folder, pool, timeout_s=None):
    """run(deck, folder) while holding a slot of the machine-wide pool (name, slots)."""
    name, slots = pool
    with machine_slot(name, slots):
        return run(deck, folder, timeout_s=timeout_s)


def bench_main(name, main, errors=()):
    """Run a command bench's main() and exit with its return code. A failed simulation, a
    missing, truncated or garbled table or a bad figure (BenchError, txlane.wave.WaveformError,
    ValueError, OSError, KeyError, RuntimeError, and the bench's own `errors`) prints
    'NAME: FAILED: reason' on stderr and exits 1."""
    from txlane.wave import WaveformError
    try:
        code = main()
    except (BenchError, WaveformError, ValueError, OSError, KeyError, RuntimeError,
            *errors) as error:
        print(f"{name}: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(code)
