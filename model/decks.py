"""Running the model stage's block decks: ngspice processes side by side, one thread each.

Every deck of the stage (the DC tables, the small-signal deck and the parts of the driver
transient) is independent of the others once its inputs are known, so the stage hands them to
run() as soon as it can, and run() starts each in its own ngspice process (one thread) while at
most jobs() of them run at once in the bench. Decks that wait start by priority (lower first:
the decks on the way to the codes and the driver transient before the drift conditions' tables)
and then in the order they were asked for.

jobs(): $GOSTEADY_MODEL_JOBS if set (a whole number of at least 1), else DEFAULT_JOBS = 4. Four
because CI runs on 8 cores and the sign-off tool runs two benches at once in its faults stage:
four processes a bench fill the machine without queueing behind each other. A shared machine
gives its own count (for example 3).

Each run folder gets SPICEINIT as its .spiceinit, the lines of the start-up file that the sign-off
tool gives every command bench: one in the run folder replaces the tool's, so it holds them too.
"""
import heapq
import itertools
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from txlane import spice

JOBS_ENV = "GOSTEADY_MODEL_JOBS"
DEFAULT_JOBS = 4

# ngspice's HSPICE-compatible parameter handling: the same results here (checked on the half's
# operating point) with the kit's subcircuit expansion about twelve times faster for two halves
# (it grows with the square of the instances otherwise); norefvalue keeps the sweep's progress
# lines out of the logs.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"


class DeckError(RuntimeError):
    """A deck whose ngspice run failed, or a bad count of jobs."""


def jobs(env=os.environ):
    """How many decks run at once in one bench (module docstring)."""
    value = env.get(JOBS_ENV)
    if value is None:
        return DEFAULT_JOBS
    try:
        count = int(value)
    except ValueError:
        raise DeckError(f"${JOBS_ENV} = {value!r} is not a whole number") from None
    if count < 1:
        raise DeckError(f"${JOBS_ENV} = {count}: at least one deck must run")
    return count


class Slots:
    """A counting semaphore whose waiters are served by (priority, order of asking)."""

    def __init__(self, count):
        if not isinstance(count, int) or count < 1:
            raise DeckError(f"slots must be a whole number of at least 1, got {count!r}")
        self.count = count
        self.busy = 0
        self._cond = threading.Condition()
        self._queue = []
        self._order = itertools.count()

    def acquire(self, priority=0, on_queued=None):
        """Wait for a slot; on_queued() is called once this request holds its place in the
        queue (before the wait)."""
        with self._cond:
            ticket = (priority, next(self._order))
            heapq.heappush(self._queue, ticket)
            if on_queued is not None:
                on_queued()
            while self.busy >= self.count or self._queue[0] != ticket:
                self._cond.wait()
            heapq.heappop(self._queue)
            self.busy += 1
            self._cond.notify_all()

    def release(self):
        with self._cond:
            self.busy -= 1
            self._cond.notify_all()


_slots = None
_slots_lock = threading.Lock()


def slots():
    """The bench's slots (made at the first deck, with jobs() of them)."""
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = Slots(jobs())
        return _slots


def write_spiceinit(folder):
    """SPICEINIT as folder/.spiceinit, replaced in one step (a new file renamed over the old): decks
    that share a folder start while others write it, and an ngspice that read it half-written
    would run without the kit's set-up."""
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    tmp = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(SPICEINIT)
    os.replace(tmp, path)


def run_one(deck, folder, priority=0, machine_pool=None, on_queued=None):
    """Run `ngspice -b deck` in folder once a slot is free; raise DeckError on a failure (a
    non-zero exit or a fatal line in its log, txlane.spice). machine_pool: (name, count) of a
    machine-wide pool (txlane.spice.machine_slot) to hold as well while it runs. on_queued():
    called once the deck holds its place in the bench's queue."""
    deck, folder = Path(deck), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    pool = slots()
    pool.acquire(priority, on_queued)

    try:
        if machine_pool is not None:
            with spice.machine_slot(*machine_pool):
                spice.run(deck, folder)
        else:
            spice.run(deck, folder)
    except spice.BenchError as error:
        raise DeckError(f"ngspice failed: {deck}: {error}") from None
    except OSError as error:    # a file of the run folder
        raise DeckError(f"deck {deck}: {error}") from None
    finally:
        pool.release()


def run(decks, priority=0, machine_pool=None, queued=None):
    """Run every (deck, folder) of decks, side by side as slots allow; return when all have
    ended; raise DeckError naming every deck that failed. queued: a threading.Event, set once
    every deck holds its place in the bench's queue (so that a caller can let other decks ask
    only after these)."""
    decks = list(decks)
    if not decks:
        if queued is not None:
            queued.set()
        return
    waiting = [len(decks)]
    lock = threading.Lock()

    def one_queued():
        with lock:
            waiting[0] -= 1
            if waiting[0] == 0 and queued is not None:
                queued.set()

    failures = []
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(run_one, deck, folder, priority, machine_pool, one_queued)
                   for deck, folder in decks]
        for future in futures:
            try:
                future.result()
            except DeckError as error:
                failures.append(str(error).removeprefix("ngspice failed: "))
    if failures:
        raise DeckError("ngspice failed: " + "; ".join(failures))
