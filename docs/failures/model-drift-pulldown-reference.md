# Model: the temperature tracking count against the wrong pull-down reference

Seen: the first count of temp_restore_clocks at tt (ramp 100 -> 0 C over 1 ms, tx_logic on the
model at its corner) gave 14,934 word clocks, against the specification's 2,000, although both
impedances stayed within 45 to 55 ohm all the way.
Cause: the count compared the held pull-down with the pull-down that a fresh calibration would
reach against a fresh pull-up. tx_logic holds the pull-up one step strong inside its dead band
(allowed: within one step), and the pull-down it calibrates against that pull-up sits two steps
from the fresh pair's. The pull-down is calibrated against the pull-up (the replica's pull-down
pair balances against the pull-up code), so its "code that calibration settles at" is the one it
settles at against the pull-up that is held.
Fix: model/drift.py takes the pull-down's settled code against the held pull-up (settled(w, pu)),
the pull-up's from a fresh calibration; the same trace then counts 482 word clocks (model, tt;
the final stage's own run at tt counts 629, docs/model.md).
docs/model.md states the definition.
