"""Running ngspice from a command bench, and the sign-off tool's environment.

A command bench gets its models and cells from the sign-off tool: $SIGNOFF_HEADER (models, .temp,
.param vdd, the mismatch seed) and $SIGNOFF_NETLIST (the cells' subcircuits), and works in
$SIGNOFF_DIR. Every failure here raises BenchError, so that the bench exits non-zero.
"""
import contextlib
import fcntl
import os
import re
import resource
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
# such a run (docs/failures/lane-segments-memory.md). Each pool's slots are sized by the largest
# resident memory that one of its runs holds, RUN_GB, so that all of them full stay within
# POOL_BUDGET_GB; what runs beside them unpooled (the replica bench's ngspice sessions, the benches'
# Python and Icarus processes and the system: 19.0 GB at the peak of the clean-clone run at 8b4da21
# with the pools then at 16.2 GB) keeps the rest of the 23.5 GB. Measured (resident set, sampled
# every 2 s from ps, and ngspice's "Maximum ngspice program size") in `signoff sim signoff/tx.toml
# lane --corner tt` runs of one segment at ed10770, with each run's own reduced kit model file
# (txlane/kitmodels.py; before it, in the sign-off runs, the figures in brackets):
#   LANE_POOL    a whole-lane segment (benches/lane/lane.py), 0.54 GB (2.34 GB); at 316dfd5 and
#                20df0c7 630 972 and 633 956 kB by `/usr/bin/time -v` for segment 0's deck at tt of
#                64 and of 128 compared bits (622 and 623 MB by ngspice: the length does not change
#                it; docs/convergence.md), counted at 0.65 GB: twelve slots,
#                so that the twelve segments of a sign-off run of four segments a corner went in
#                one wave instead of three (docs/failures/ci-time-lane-waves.md); the six of two
#                segments a corner now take half of them;
#   DRIVER_POOL  a part of the model's driver transient (model/drivertran.py), 0.33 GB (1.41 GB),
#                and the transistor-driver decks of the short, idle, deemph and rl benches (1.1 GB
#                before the reduction, not measured since): counted at 1.1 GB a slot;
#   DC_POOL      a model DC table deck or the small-signal deck (model/dctables.py), 0.20 GB
#                (0.43 GB).
# Full: 12 x 0.65 + 6 x 1.1 + 8 x 0.2 = 16.0 GB, within the 16.2 GB that the pools held before.
# More slots than cores do not add CPU time: they share the cores that the runs would otherwise
# wait for.
RUN_GB = {"lane": 0.65, "driver-transient": 1.1, "dc": 0.2}
POOL_BUDGET_GB = 16.2
LANE_POOL = ("lane", 12)
DRIVER_POOL = ("driver-transient", 6)
DC_POOL = ("dc", 8)
#
# The pools' folder: $GOSTEADY_SLOT_DIR where it is set, else SLOT_FOLDER under $TMPDIR. The sign-off
# tool sets TMPDIR for every process it starts (a bench command, and the sign-off runs of its
# faults' copies, which run from throw-away copies of the project beside the original checkout and
# inherit it), so every bench of a sign-off run, at every corner and in every fault's copy, takes
# its slots from the same folder, and so does every other run of these benches on the machine. A
# folder taken from a checkout (its build folder) would not be: a fault's copy is another checkout.
# Neither set: BenchError, never a folder chosen here.
SLOT_FOLDER = "gosteady-sst-tx-slots"


def slot_root(env=os.environ):
    """The folder of the machine-wide pools (above); BenchError when neither variable is set."""
    for name, sub in (("GOSTEADY_SLOT_DIR", None), ("TMPDIR", SLOT_FOLDER)):
        text = env.get(name)
        if text:
            root = Path(text)
            if not root.is_absolute():
                raise BenchError(f"{name} = {text!r} is not an absolute path: the pools' folder "
                                 "must be the same for every bench of a run")
            return root / sub if sub else root
    raise BenchError("no folder for the machine-wide pools: set GOSTEADY_SLOT_DIR or TMPDIR (the "
                     "sign-off tool sets TMPDIR for every command it starts)")


@contextlib.contextmanager
def machine_slot(pool, slots, folder=None):
    """Hold one of `slots` slots of `pool` (an exclusive flock on a file in folder, by default
    slot_root()/pool) while the block runs; wait, polling the slots in turn, while all are taken.
    Yields the slot's number. Every process on the machine that names the same folder shares them."""
    if not isinstance(slots, int) or slots < 1:
        raise ValueError(f"slots must be a whole number of at least 1, got {slots!r}")
    folder = Path(folder) if folder is not None else slot_root() / pool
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


def cpu_seconds():
    """User plus system CPU seconds of this process (all its threads) and of every child process
    it has waited for (each ngspice, Icarus and Verilator run), from getrusage."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu(name):
    """A line of information (no '=' sign) with the bench's CPU seconds, so that a sign-off run's
    logs say what each bench cost."""
    print(f"{name}: CPU of the bench and the processes it ran: {cpu_seconds():.0f} s (user + system)",
          flush=True)


def bench_main(name, main, errors=()):
    """Run a command bench's main() and exit with its return code. A failed simulation, a
    missing, truncated or garbled table or a bad figure (BenchError, txlane.wave.WaveformError,
    ValueError, OSError, KeyError, RuntimeError, and the bench's own `errors`) prints
    'NAME: FAILED: reason' on stderr and exits 1. Either way the bench's CPU seconds are printed
    (print_cpu)."""
    from txlane.wave import WaveformError
    try:
        code = main()
    except (BenchError, WaveformError, ValueError, OSError, KeyError, RuntimeError,
            *errors) as error:
        print_cpu(name)
        print(f"{name}: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    print_cpu(name)
    sys.exit(code)
