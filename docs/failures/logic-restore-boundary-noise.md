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

**Seen again, the model stage at ss.** `benches/lane/lane.py --bench model` run outside signoff at commit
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

**Fix** (tx_cal at commit 085773a, the watchdog's probe rule; docs/logic.md "The probe rule"). A
probe's weak answer is confirmed at the same code, a strong one is taken at once: the h-1 probe
holds the code only on HOLD_DECISIONS = 4 weak answers in a row, the h+1 probe fails only on
MOVE_DECISIONS = 8. The dead band's strong edge h-1 is where the code becomes two steps strong of
the noise-free settled code; on that side of it one decision at h-1 answers weak with a probability
below 1/2, so a check now passes there with a probability below 1/16 whatever the threshold's
distance (0.015 at this case's 0.19 mV, against 0.35 with one decision), and a run beyond 2,000
word clocks, which needs three wrong passes in a row, has a probability below 2.4e-4 each time a
threshold enters that zone (model/probe_rule.py). A settled code whose threshold is just inside
h+1 (the ss supply step's pull-up 43) is moved late only when eight weak answers come in a row:
2.5e-5 a check at its 0.25 mV, against 0.095 before. A majority of N decisions at each probe and
at the search's settle point was weighed and not taken: at the edge itself a majority is still a
coin toss, and a majority taken only when the first answer flips is biased (at 0.25 mV it would
have settled this release's powerup_mid case one step strong more often than one decision does).
The searches still take one decision a code, so the bring-up is as before. No check, case, seed,
noise or offset was changed.

Result: `signoff sim signoff/tx.toml logic --corner tt` at commit eee4f1e: failures 0 of 27;
temp_ramp's longest run out of step 16 word clocks (the same seed). The model stage
(`signoff sim signoff/tx.toml model --corner C`, extracted six-bit tx_sst_half, the six-bit
tx_replica with its unselected side off, schematic): at ss (commit 335a0ab) supply_restore_clocks
630, supply_code_span 1, temp_restore_clocks 24; at tt (af4255c) 526, 1 and 16 (docs/model.md).
These are single fixed-seed runs; the bound is the probability above, not these seeds. ff not run.
