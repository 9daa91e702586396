# On six-bit codes a threshold within the comparator's noise of a code boundary stretches the restore counts (logic bench temp_ramp at tt, model supply step at ss)

**Seen.** `signoff sim signoff/tx.toml logic --corner tt` at commit 2000693 (six-bit RTL, the
nominal replica with its six-bit trim units), case temp_ramp (0 to 100 C in 1 ms, 10,000 word
clocks at 100 C, 100 to 0 C in 1 ms, 10,000 word clocks at 0 C): "2520 word clocks out of step or
impedance (from word clock 198750: driver (20, 16), settled (19, 14), pull-down target 14, zout
49.19 / 48.87 ohm)". The impedance stayed inside 50 ohm +-10 % throughout; the pull-up was two
steps from the model's settled code from word clock 198,750 (0.62 C on the way down, where the
noise-free settled pull-up goes from 19 to 18) until 201,270, when a watchdog search moved it to 18.
The other 26 cases pass.

**Cause.** At 0 C the pull-up's rext level at code 19 is 0.19 mV above ref (nominal replica,
1.8 V, 422 ohm): the threshold lies 0.4 sigma of the comparator's stated noise (0.5 mV rms) from
the 18/19 boundary, so the noise-free settled code is 18, while a decision at 19 says "weak
enough" about a third of the time. The held pull-up 20 was inside its dead band while the
threshold was above 19 (settled 19); once it dropped below, the watchdog's h-1 probe (code 19)
passed at three checks in a row (199,652, 200,184, 200,716) and failed at the fourth (201,248).
The dead band is one step, and the row reads "more than one step from the code that calibration
settles at" against the noise-free settled code, so a threshold held within the noise of a code
boundary can keep the code two steps from that reading for several watchdog periods. On the
five-bit trim the same holds; a step of twice the size put fewer boundaries in the ramp's end.

**Seen again, the model stage at ss.** `benches/lane/lane.py --bench model` by hand at commit
44903c6 (code of 2000693), corner ss (1.71 V, 100 C, the kit's ss header), the scratch netlist of
docs/model.md's six-bit tt run (a scratch six-bit copy of tx_replica; schematic): supply_restore_clocks
= 4230 (limit 2,000), from the +5 % step; -5 %: the pull-up 48 -> 56, 8 steps, inside
WATCH_SPAN, no cal_stuck. After the +5 % step the searches settled at (42, 46), the noise-free
settled pair at 1.7955 V, within 470 word clocks; the run ended at (43, 48), and the row counts
to the first word clock after which each code stays within one step of that end: 6,234, where a
check moved the pull-up to 43 and the pull-down search against it took the pull-down to 48. Both
moves are coin tosses on boundaries: the rext level at pull-up 43 is 0.25 mV above ref (with the
model's +1 sigma offset), the pdn level at (42, 47) 0.08 mV below it and at (43, 48) 0.30 mV below
it, against the stated 0.5 mV rms noise (the DC tables of that run). So the end value the row
measures from is itself one of several that calibration settles at with noise, and one pull-up
step moved the pull-down's by two. The temperature ramps at ss: temp_restore_clocks = 921, temp_code_span 0;
supply_code_span 1.

**Fix.** Not made in this release. The case's fixed seed is kept (it is not re-drawn to pass).
The same cause underlies both: on the half step the comparator's level steps by 5.5 mV (tt,
pull-up 19) down to about 2.3 mV (ss, pull-up 43), 11 to 5 times the stated noise, and code
boundaries are twice as dense as on the five-bit trim, so more thresholds lie within a sigma of
one. Options, for a decision at the specification's level: read the row's "one step" as the
specification's "within one leg" (one unit of the trim, two six-bit steps), or judge against the
codes that calibration settles at with the stated noise (a boundary within a few sigma of the
threshold gives both neighbours), or repeat the h-1 probe's decision (a majority of three), which
shortens such runs without bounding them.
