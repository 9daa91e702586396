"""The model stage's decks, run once for every bench that asks for the same simulation.

The sign-off tool runs each bench of each corner in its own process, and six of them (the model,
lane, deemph, rl, idle and short benches) build the model stage at the same corner: the same DC
decks, small-signal deck and parts of the driver transient, from the same cells, models and
set-up, each in its own folder with its own copy of the cells (a bench's netlist holds only its
bench's cells, so the copies differ in subcircuits that the deck never instantiates). Run by run
the outputs were the same byte for byte (the lane's and the model bench's first driver part, the
lane's and the deemph bench's DC tables, at 3c6e50d). So model/decks.py asks here first: a deck
whose simulation was run before in this checkout gets that run's output files and log copied
into its folder instead of a new run.

What the simulation is (key()): the deck's own lines and those of every file it includes, read in
full, except a file outside the project (the kit's model files), which stands for itself by its
path, size and modification time; comment lines left out; subcircuit definitions that no
instance reaches left out; then the run folder's .spiceinit, the deck's file name and ngspice's
version. Two decks with the same key run the same circuit, models, analyses and options.
Decks that write anything other than wrdata tables (cacheable() is None) always run.

The cache is build/deck-cache/ in the checkout (a clean clone starts empty; `make clean` or
deleting the folder empties it). One lock file a key: the first process runs the deck while the
others wait, then they copy its files. A run that fails leaves no entry.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CACHE_DIR = ROOT / "build" / "deck-cache"

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
_WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE)
# Control lines that write files or read other inputs: a deck holding one is never cached.
_OTHER_IO = re.compile(r"^\s*(write|wrs2p|print\b.*>|echo\b.*>|shell|source|load|\.lib\b|"
                       r"\.model\b.*\bfile\b|set\s+sourcepath)", re.IGNORECASE)
_FILE_SOURCE = re.compile(r"\bfile\s*=", re.IGNORECASE)

_version = None


def ngspice_version():
    """The first line of `ngspice -v` (read once a process)."""
    global _version
    if _version is None:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except (FileNotFoundError, subprocess.TimeoutExpired) as error:
            raise OSError(f"ngspice -v failed: {error}") from None
        lines = [line for line in (done.stdout + done.stderr).splitlines() if "ngspice" in line]
        if not lines:
            raise OSError("ngspice -v printed no version")
        _version = lines[0].strip()
    return _version


def cacheable(text):
    """The names of the tables that a deck writes (its wrdata files), or None if it writes or
    reads anything else, or writes nothing."""
    names, other = [], False
    for line in text.splitlines():
        match = _WRDATA.match(line)
        if match:
            if match.group(1) not in names:
                names.append(match.group(1))
        elif _OTHER_IO.match(line) or _FILE_SOURCE.search(line):
            other = True
    if other or not names:
        return None
    for name in names:
        if "/" in name or name.startswith("."):
            return None
    return names


def _flat_lines(path, inside, seen):
    """The lines of path with its includes read in (the project's files) or named by path, size
    and modification time (files outside `inside`)."""
    path = Path(path).resolve()
    if path in seen:
        raise OSError(f"{path} includes itself")
    seen = seen | {path}
    out = []
    for line in path.read_text(errors="strict").splitlines():
        match = _INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        name = Path(match.group(1))
        target = name if name.is_absolute() else path.parent / name
        target = target.resolve()
        if not target.is_file():
            raise OSError(f"{path}: included file {target} does not exist")
        if any(target.is_relative_to(root) for root in inside):
            out += _flat_lines(target, inside, seen)
        else:
            stat = target.stat()
            out.append(f".include {target} size={stat.st_size} mtime_ns={stat.st_mtime_ns}")
    return out


_TOKEN = re.compile(r"[\s=(),]+")


def _pruned(lines):
    """lines without comments and without the subcircuit definitions that nothing reaches: a
    definition is kept when its name is a word of a line outside the definitions or of a kept
    definition (a word anywhere on the line, so that no way of writing an instance can hide
    one). Anything that does not parse as flat .subckt ... .ends blocks keeps every line."""
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    blocks, top, current = {}, [], None
    for line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            if current is not None or len(line.split()) < 2:
                return lines
            current = (line.split()[1].lower(), [line])
        elif head == ".ends":
            if current is None:
                return lines
            current[1].append(line)
            blocks.setdefault(current[0], []).append(current[1])
            current = None
        elif current is not None:
            current[1].append(line)
        else:
            top.append(line)
    if current is not None:
        return lines

    def words(body):
        return {w.lower() for line in body for w in _TOKEN.split(line) if w}

    reached, todo = set(), sorted(words(top) & blocks.keys())
    while todo:
        name = todo.pop()
        if name in reached:
            continue
        reached.add(name)
        for body in blocks[name]:
            todo += sorted((words(body[1:]) & blocks.keys()) - reached)
    return top + [line for name in sorted(reached) for body in blocks[name] for line in body]


def key(deck, folder):
    """The key of the simulation that deck runs in folder (module docstring)."""
    deck, folder = Path(deck), Path(folder)
    inside = [ROOT.resolve(), folder.resolve()]
    lines = _pruned(_flat_lines(deck, inside, frozenset()))
    spiceinit = folder / ".spiceinit"
    digest = hashlib.sha256()
    for part in [ngspice_version(), deck.name,
                 spiceinit.read_text() if spiceinit.is_file() else "(no .spiceinit)", *lines]:
        digest.update(part.encode())
        digest.update(b"\n")
    return digest.hexdigest()


def run(deck, folder, simulate, log_name=None):
    """Run simulate() (ngspice on deck in folder) unless the same simulation ran before in this
    checkout; then copy its tables and log into folder. Returns True for a copy, False for a run.
    Decks that cacheable() refuses always run."""
    deck, folder = Path(deck), Path(folder)
    names = cacheable(deck.read_text(errors="replace"))
    if names is None:
        simulate()
        return False
    log = log_name or deck.with_suffix(".log").name
    files = names + [log]
    entry_key = key(deck, folder)
    CACHE_DIR.mkdir(parents=True, exist_ok=True)
    entry = CACHE_DIR / entry_key
    with open(CACHE_DIR / f"{entry_key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if (entry / "done").is_file():
                for name in files:
                    shutil.copyfile(entry / name, folder / name)
                return True
            simulate()
            if not all((folder / name).is_file() for name in files):
                return False          # the caller's reader reports the missing table
            tmp = CACHE_DIR / f"{entry_key}.tmp{os.getpid()}"
            shutil.rmtree(tmp, ignore_errors=True)
            tmp.mkdir()
            for name in files:
                shutil.copyfile(folder / name, tmp / name)
            (tmp / "done").write_text(f"{deck}\n")
            shutil.rmtree(entry, ignore_errors=True)
            os.replace(tmp, entry)
            return False
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
