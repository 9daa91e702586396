# A 5 % supply step at ss raises cal_stuck: the watchdog's search span is one step too short

**Seen.** The model bench at ss in the clean-clone sign-off run at 386a53f (drift run
drift_supply_down, vdd 1.71 V to 1.6245 V at word clock 2000; tx_logic in Icarus around the
model's replica): the first failed probe (word clock 2280) starts a pull-up search from the held
code 24 that climbs to 28, the end of its span (WATCH_SPAN = 4), and asks there to go on up:
the threshold after the step lies between 28 and 29. The search cannot settle inside the span,
so it times out (word clock 2550): cal_stuck rises and the held codes stay at (24, 25). The next
check's search settles at 27 (a noisy decision at 28) and the one after at 28, so the row
drift_supply_restore is met, at 1 278 word clocks (at most 2 000), with cal_stuck raised in an
ordinary supply step. No other drift run at tt, ss or ff raised it.

**Cause.** A search settles at c only after deciding at c + 1, so a span of W lets a watchdog
search move the held code by W - 1 steps; at ss, where a step is smallest near 50 ohm, the 5 %
supply step moves the pull-up's threshold by four steps.

**Fix.** Not made in this release. The span must cover the largest move between two checks plus
the one decision beyond it: WATCH_SPAN = 6 covers the four steps at ss with one to spare (a
larger span does not let a dead comparator move the driver, since a search that does not settle
keeps the held codes). To be checked on the model bench at every corner and by the logic bench's
dead-comparator case before it replaces 4.

**Fix made with the six-bit codes.** rtl/tx_cal.sv: WATCH_SPAN = 12 steps of the six-bit codes
(a step half a unit): 6 whole units, the span proposed above, the same reach in ohm; a search
moves the held code by up to 11 steps up, against about 8 half steps of that supply step at ss.
The logic bench's dead-comparator case (fix_dead_comparator) holds the driver's codes with it
(commit 2000693, nominal model at tt). Not yet checked on the model bench at ss: the model stage
needs the six-bit tx_replica's DC tables.
