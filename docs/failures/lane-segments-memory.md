# Lane segments killed for want of memory

**Seen.** In the first clean-clone sign-off run with the lane as three parallel segments a corner,
the lane bench failed at tt and ss: `ngspice exited -9` on one segment of each. The kernel log
showed "Out of memory: Killed process (ngspice)", each with about 2.15 GB resident. The
de-emphasis bench at ff ran past its 20-minute time-out in the same run, on a machine loaded to
14 runnable processes on 8 cores.

**Cause.** A whole-lane ngspice run holds about 2.2 GB. The sign-off tool runs the benches of all
corners side by side, so the three corners' nine segments started together, beside the model
stages' block transients and the other benches, and the 23 GB of the machine ran out.

**Fix.** benches/lane/lane.py runs a segment only while it holds one of five machine-wide slots
(four at first, so that the ninth segment of a sign-off run ran alone in a third wave),
and the model stage's driver transient (model/drivertran.py, about as large) one of four of its
own (txlane/spice.py machine_slot: flock on files in one folder of the machine, from the
environment: txlane/spice.py slot_root): at most about
17 GB of such runs at once, whatever runs beside them. The bench time-outs in signoff/tx.toml were raised to allow for the
wait (lane 100 minutes, the others 40 to 60); no figure and no limit changed.

**Again, once the model stages got faster.** In the clean-clone run at cefdd52 (the replica DC
decks on the sparse solver, docs/failures/ci-time-six-bit-tables.md) the three lane benches
reached their segments within a few minutes of each other instead of 15 minutes apart, and at
02:25 and 02:27 the kernel killed two lane segments (2.3 GB each) with 20.8 to 22.2 GB in use:
four lane segments (9.4 GB), five driver transients (7.1 GB), the short bench's transistor deck
(1.1 GB, outside every pool), the replica sessions and DC decks, and a 1.4 GB scratch deck run by
hand beside the CI run. **Fix:** txlane/spice.py holds the three machine-wide pools and their
budget: four lane slots, three for the driver transients and the short, idle, deemph and rl
benches' transistor-driver decks, six for the DC table decks (16.2 GB in all when full).

**Since, with each run's own reduced kit model file** (txlane/kitmodels.py: only the model bins
that the run's devices reach), a lane segment holds 0.54 GB, a part of the model's driver
transient 0.33 GB and a DC table deck 0.20 GB (one-segment runs of `signoff sim signoff/tx.toml
lane --corner tt` at ed10770, docs/convergence.md). txlane/spice.py now gives the lane pool twelve
slots, the twelve segments of a sign-off run at once, the driver pool six and the DC pool eight:
14.8 GB when all are full, with the driver decks of the other benches, not measured since, still
counted at their 1.1 GB of before.
