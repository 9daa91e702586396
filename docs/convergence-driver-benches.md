# Convergence of the driver benches' transients

Each transient bench of the driver (idle with its latency deck, deemph, short, predrv_load,
clkbuf_load) was run at tt at the largest step (TMAX) it ran with, and again at a quarter of it
with the deck's own reltol at 1e-4 (the tight run; the sign-off header's reltol is 1e-3). A
bench's TMAX (and, where TMAX alone did not do it, its deck's reltol) is chosen so that each of
its figures is within the smaller of a tenth of its margin to its limit and 1 % of its value in
the tight run, at the lowest cost found. The rl and half_rl benches have no transient (AC and
operating point only): nothing here applies to them.

Every source time of these decks is on the 1/9 ps grid of txlane/timegrid.py, printed with 17
digits (benches/deemph/driver_deck.py pwl() for the driver benches, the clock buffer bench's
pulses, every .tran stop time).

## How the runs were made

- Before: the benches as they were (5fbf61f: main at e130a86 and txlane/timegrid.py, not yet
  used), `/usr/bin/time -v signoff sim signoff/tx.toml BENCH --corner tt` (predrv_load and
  clkbuf_load: signoff/tx_predrv.toml, signoff/tx_clkbuf.toml), GOSTEADY_MODEL_JOBS=1.
- After: the same command on this branch. The idle bench needs the lane's cells in its netlist
  (its latency deck is the whole lane), which its entry in signoff/tx.toml does not list yet: it
  was run through a scratch configuration that includes signoff/tx.toml and adds the same bench
  with the cells of benches/idle/latency.py LANE_CELLS (`signoff sim CONFIG idle_lane --corner
  tt`), at d44ceab.
- Tight and intermediate runs: scratch copies of the decks that a finished run wrote, with only
  `.tran`'s TMAX and `.options ... reltol=` changed, run with ngspice in a slot of the machine's
  pool as the bench runs them, and measured by the bench's own functions (the idle bench:
  `benches/idle/idle.py --analyse FOLDER`; the latency deck: benches/idle/latency.py measure();
  deemph: txlane.deemph.levels_from_wave; short: the bench's eye_of and error_pct against the
  model's eye of the same run; clkbuf_load: the bench itself with `--tmax` and `--reltol`, which
  every one of these benches now takes).
- CPU seconds are user plus system of the whole command under `/usr/bin/time -v`, or ngspice's
  "Total analysis time" of one deck, where named. The machine was shared with other runs and
  oversubscribed (load 8 to 9 on 8 cores): the same deck's analysis time moved by up to a
  factor of 1.8 between runs (deemph: 162 s and 287 s for the same 2 591 points). Time points are
  the steadier measure of cost.
- Models: the before runs and the idle runs used the kit's whole FET model file; deemph, short
  and the tight runs copied from them used each run's reduced copy (txlane/kitmodels.py, merged
  from the branch that builds it: a437b61 in the deemph runs at 5119bd2, 3db4fc2 in the short
  runs at c4f7fa2), except predrv_load and clkbuf_load: with
  the reduced copy both stop at once ("kit cell sky130_fd_sc_hd__inv_2 cannot be merged: ad, pd,
  as, ps ...": their configurations extract the kit cells, whose devices carry junction areas),
  so their after and tight runs were made on a scratch checkout of 5fbf61f with this branch's
  bench files (and driver_deck.py) copied in, without the reduced models (predrv_load.py as at
  e74b62d less its devices argument, which that checkout's corner_from_env lacks;
  clkbuf_load.py as at a166e42's parent, its step set by `--tmax`).

## The latency deck (inside the idle bench)

Figures: the latencies that place the idle bench's post pins and its two checks. Margins: the
rule's residue (post change after the first constant bit, at least 0) and the logic bench's count
(the data's bit in UI 10 from the sampling instant: 10 to 11 UI).

| run | TMAX, reltol | d to legs (ns) | post launch (ns) | post pin to gate (ns) | residue at 1 ld (UI) | from the sampling instant (UI) | points | analysis |
|---|---|---|---|---|---|---|---|---|
| idle run, d44ceab | 20 ps, 1e-3 | 5.5863 / 5.5838 | 0.5699 / 0.4848 | 0.3084 / 0.2477 | +1.0495 | 10.604 / 10.648 | 4 995 | 808 s |
| tight copy | 5 ps, 1e-4 | 5.5843 / 5.5818 | 0.5683 / 0.4826 | 0.3086 / 0.2474 | +1.0491 | 10.598 / 10.641 | 8 849 | 1 631 s |

(rising / falling edges.) Every latency within 2.2 ps, the residue within 0.0004 UI (allowed:
0.0105 UI, 1 %), the count within 0.0064 UI (allowed: 0.036 UI, a tenth of its 0.36 UI margin to
UI 11). TMAX stays 20 ps (lane.TMAX). The lane deck's own sources (benches/lane/lane.py, another
branch moves them to the grid) were still printed with six digits in these runs.

### Again at 73bf06a, with the deck's own TMAX

The deck took its step from the lane deck (`TMAX = lane.TMAX`), and when the lane deck moved to
7.5 ps (655af40) it followed: the bench ran it at 7.5 ps, not at the 20 ps chosen above
(docs/failures/idle-latency-step-of-the-lane.md). It now has its own TMAX (benches/idle/latency.py),
checked again on the present design. The 7.5 ps row is the deck of the bench's run at 73bf06a
(`GOSTEADY_SLOT_DIR=FOLDER GOSTEADY_MODEL_JOBS=1 nice -n 10 /usr/bin/time -v signoff
sim signoff/tx.toml idle --corner tt -j 1 --out RUN`; codes pu 20 pd 18 from tx_logic on the
model; schematic cells with tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv extracted from their
layouts); the other rows are copies of that deck with only `.tran`'s TMAX and `.options ...
reltol=` changed, each run as `nice -n 10 /usr/bin/time -v ngspice -b latency.sp` in its own
folder with the run's start-up file, and measured by latency.measure() and txlane/pipeline.py as
the bench measures them. CPU seconds are user plus system by `/usr/bin/time -v`; the 20 and 30 ps
copies ran side by side, the 7.5 ps deck (in the bench) beside the 5 ps copy.

| TMAX, reltol | d to legs (ns) | m to gate (ns) | post launch (ns) | post pin to gate (ns) | residue at 1 ld (UI) | from the sampling instant (UI) | post pins after m (ns) | points (rejected) | iterations | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| 7.5 ps, 1e-3 (as it ran) | 5.4843 / 5.4716 | 0.1231 / 0.1459 | 0.5637 / 0.4764 | 0.2745 / 0.2399 | +1.2964 | 10.3223 / 10.3526 | -4.9579 | 4 143 (0) | 14 274 | 242 s of analysis |
| 20 ps, 1e-3 (chosen) | 5.4861 / 5.4727 | 0.1229 / 0.1464 | 0.5647 / 0.4767 | 0.2742 / 0.2403 | +1.2938 | 10.3270 / 10.3573 | -4.9587 | 1 908 (3) | 7 977 | 154 s |
| 30 ps, 1e-3 | 5.4869 / 5.4723 | 0.1236 / 0.1476 | 0.5644 / 0.4766 | 0.2737 / 0.2404 | +1.2915 | 10.3316 / 10.3595 | -4.9591 | 1 628 (47) | 7 019 | 143 s |
| 5 ps, 1e-4 (tight) | 5.4842 / 5.4715 | 0.1231 / 0.1458 | 0.5636 / 0.4762 | 0.2745 / 0.2399 | +1.2965 | 10.3219 / 10.3520 | -4.9579 | 6 076 (8) | 21 195 | 346 s |

(rising / falling edges.) At 20 ps every latency is within 2.0 ps of the tight run (the largest,
d to legs; m to gate 0.6 ps, 0.4 %, the largest relative), the residue within 0.0027 UI (allowed
0.013 UI, 1 %), the count within 0.0053 UI (allowed 0.032 UI, a tenth of its 0.32 UI margin to
UI 10), the post pins' placement within 0.8 ps (the record's timing tolerance is 20 ps). 30 ps
meets the same criterion (2.8 ps, residue 0.0050 UI, count 0.0097 UI) for 7 % less CPU than
20 ps and with 47 rejected steps; **chosen: 20 ps**, the step of the first check. Every step
in the deck was the largest step at 7.5 ps (none rejected): the error control sets none of them,
so the cost goes with 1/TMAX (2.2 times the time points at 7.5 ps, 1.8 times the iterations).
Not checked: ss and ff against a reference of their own.

## idle (the record)

Limits: idle_diff_mv at most 25, entry_ns at most 6.67, cm_step_mv at most 50, burst_diff_mv at
least 200. The same stimulus (the plan of the run at d44ceab) in every row.

| TMAX, reltol | idle_diff_mv | entry_ns | cm_step_mv | burst_diff_mv | points | analysis |
|---|---|---|---|---|---|---|
| 50 ps, 1e-3 (as it was) | 3.011 | 0.4888 | 0.959 | 336.72 | 5 281 | 376 s |
| 50 ps, 1e-4 | 3.083 | 0.4894 | 1.205 | 336.74 | 9 968 | 812 s |
| 25 ps, 1e-4 | 3.075 | 0.4882 | 1.199 | 336.80 | 12 424 | 797 s |
| 12.5 ps, 1e-4 (tight) | 3.070 | 0.4888 | 1.237 | 336.81 | 17 129 | 1 722 s |
| allowed difference | 0.031 | 0.0049 | 0.012 | 3.37 | | |

Chosen: TMAX 50 ps with the probe's and the record's own reltol 1e-4 (benches/idle/idle.py
RELTOL). idle_diff_mv (0.013 mV off), entry_ns (0.6 ps) and burst_diff_mv (0.07 mV) meet the
criterion there. **cm_step_mv does not**: 0.032 mV from the tight run (2.6 %), where 0.012 mV
(1 %) is allowed; at 25 ps it is 0.038 mV off, so a smaller TMAX at this reltol does not bring it
closer (1.205, 1.199, 1.237 mV at 50, 25, 12.5 ps: not monotonic), and at the header's reltol it
was 0.28 mV off (23 %). The figure is a difference of two means of about 0.9 V each, and 0.03 mV
of it is 3e-5 of either: about what reltol 1e-4 resolves. Its margin to its limit is 48.8 mV, so
the miss does not move the row's verdict, but the criterion is not met; a run at a tighter
reltol (1e-5) to find what meets it was not made. Cost of the record: 9 968 time points and
603 CPU s at 50 ps and 1e-4, against 5 281 points (376 s of analysis) at the header's reltol and
17 129 points (995 CPU s) in the tight run.

### Again at 73bf06a: the record's steps, and the bench's profile

The record of the bench's run at 73bf06a (the run of the latency table above; its plan: halves
62..95, codes pu 20 pd 18) and copies of its deck with only `.tran`'s TMAX and `.options ...
reltol=` changed, each run as `nice -n 10 /usr/bin/time -v ngspice -b idle.sp` in its own folder
with the run's start-up file and measured by `benches/idle/idle.py --analyse FOLDER`. CPU: user
plus system by `/usr/bin/time -v` (the 50 ps, 1e-4 row: the deck's analysis inside the bench);
the rows ran beside each other in pairs and beside a clean-clone CI (load 5 to 10 on 8 cores).

| TMAX, reltol | idle_diff_mv | entry_ns | cm_step_mv | burst_diff_mv | points (accepted, rejected) | iterations | CPU |
|---|---|---|---|---|---|---|---|
| 50 ps, 1e-4 (the bench) | 5.361 | 0.6713 | 0.380 | 835.33 | 10 600 (8 534, 2 066) | 35 947 | 238 s of analysis |
| 100 ps, 1e-4 | 5.395 | 0.6719 | 0.385 | 835.34 | 9 367 (7 307, 2 060) | 32 877 | 203 s |
| 12.5 ps, 1e-4 (tight by the method) | 5.354 | 0.6725 | 0.445 | 835.42 | 17 645 (16 494, 1 151) | 50 004 | 350 s |
| 50 ps, 1e-5 | 5.354 | 0.6730 | 0.426 | 835.35 | 20 417 (15 914, 4 503) | 68 815 | 505 s |
| 100 ps, 1e-5 | 5.350 | 0.6730 | 0.428 | 835.36 | 19 400 (14 844, 4 556) | 65 884 | 446 s |
| 12.5 ps, 1e-5 (tighter) | 5.347 | 0.6732 | 0.427 | 835.36 | 27 786 (23 396, 4 390) | 84 559 | 581 s |
| allowed difference (from the 12.5 ps, 1e-5 run) | 0.053 | 0.0067 | 0.0043 | 8.35 | | | |

Where the steps go (the bench's 50 ps record): the gap's window (106.7 ns) holds 2 186 accepted
points, 2 082 of them at the largest step; the two bursts' 77.7 ns hold 6 347, 12 ps apart on
average and set by the error control; the 2 066 rejected steps are not written out, so not
placed, but the gap's steps are nearly all at the largest step. No step fell back to gmin or
source stepping (the operating points of the latency deck and the probe went through ngspice's
dynamic gmin stepping, 332 of the latency deck's 14 606 iterations; the record's did not). Matrix
loads (the devices' model evaluation) take 168 s of its 238 s, factoring 37 s. A larger TMAX
thins only the gap: 100 ps takes 12 % fewer points (203 CPU s against the bench's 238 s of analysis, not
side by side), and keeps idle_diff_mv
(0.041 mV from the 12.5 ps, 1e-4 run; 0.048 mV from the 12.5 ps, 1e-5 run, where 0.053 mV is
allowed), entry_ns and burst_diff_mv within the criterion, but idle_diff_mv
moves 0.034 mV from the bench's 50 ps and keeps a tenth of its allowance and cm_step_mv is off the
12.5 ps, 1e-4 run at both steps (0.065 mV, 15 %, at 50 ps; 0.060 mV at 100 ps). **Not adopted**: the
record keeps TMAX 50 ps and reltol 1e-4. cm_step_mv misses the criterion by more than at
d44ceab (2.6 % there): the runs at reltol 1e-5 agree
within 0.002 mV on it (0.426, 0.428, 0.427 mV at 50, 100 and 12.5 ps), so the 1e-4 runs' error
is the error control's, not the step's: against the 12.5 ps, 1e-5 run the bench's 50 ps, 1e-4
record is 0.047 mV (11 %) off on cm_step_mv and the 12.5 ps, 1e-4 run 0.018 mV (4 %), where
0.0043 mV (1 %) is allowed; its other three figures are within the criterion (idle_diff_mv
0.014 mV, entry_ns 1.9 ps, burst_diff_mv 0.03 mV). The row's verdict does not move (0.38 against
0.43 mV, limit 50 mV), but the criterion is not met at the bench's setting. A record that meets it
for every figure: TMAX 100 ps at reltol 1e-5 (every figure within 0.003 mV and 0.2 ps of the
12.5 ps, 1e-5 run), at 19 400 points and 446 CPU s, about 1.8 times the bench's record; not
adopted in that change, whose aim was a cheaper deck. **Adopted since:** the probe and the record
at reltol 1e-5 and TMAX 50 ps (benches/idle/idle.py RELTOL), the row 50 ps, 1e-5 above: every
figure within the criterion of the 12.5 ps, 1e-5 run (cm_step_mv 0.001 mV, idle_diff_mv 0.007 mV,
entry_ns 0.2 ps, burst_diff_mv 0.01 mV), at 505 CPU s for the record against 238 s; the bench
then makes a figure that the check allows, at about 270 CPU s more a corner. (100 ps at 1e-5 was
cheaper, 446 s, but the probe shares the record's TMAX and was not checked at 100 ps.)

Profile of the whole bench at tt (`GOSTEADY_SLOT_DIR=FOLDER GOSTEADY_MODEL_JOBS=1 nice
-n 10 /usr/bin/time -v signoff sim signoff/tx.toml idle --corner tt -j 1 --out RUN`, at 73bf06a
before and at c8978fb after; one ngspice at a time in the bench, beside a clean-clone CI and the
scratch copies above; wall times from the run folders' file times):

| part | before (73bf06a) | after (c8978fb) |
|---|---|---|
| the codes: model DC tables (half 12.3 s, replica with the external resistor 16.2 s at 10 753 Newton iterations, its shift deck 4.4 s, small-signal 1.2 s) and tx_logic on the model in Icarus | 49 s wall | 53 s wall (DC tables 36.1 s) |
| the latency deck (the whole lane, five halves) | TMAX 7.5 ps: 4 143 points (none rejected), 14 274 iterations, 242 s of analysis, 249 s wall | TMAX 20 ps: 1 908 points (3 rejected), 7 977 iterations, 144 s of analysis, 151 s wall |
| the probe (driver and channel, 9 ns) | 24 s wall | 30 s wall |
| the record (driver and channel, 184 ns, 50 ps, 1e-4) | 10 600 points, 238 s of analysis | 10 583 points, 272 s of analysis (beside the 1e-5 copy) |
| the bench's own CPU line | 555 s | 500 s |
| the whole command, user + system | 567 s | 511 s |

The bench's figures before and after (the same codes, stream and plan; the post pins placed
0.78 ps earlier from the 20 ps deck's latencies, -4.9587 against -4.9579 ns after m): idle_diff_mv
5.361 / 5.365, entry_ns 0.6713 / 0.6708, cm_step_mv 0.380 / 0.381, burst_diff_mv 835.33 / 835.34;
the four rows met at tt in both; the RTL's IDLE_POST_DELAY_LD = 1 is the rule's delay in both
(residue +1.296 / +1.294 UI), the data's bit in UI 10 in both (10.322, 10.353 / 10.327, 10.357
UI). The latency deck's saving at tt: 2 235 time points and 6 297 Newton iterations, 98 s of its
analysis here (40 %); the whole command 56 s less (567 to 511 s), its record having run on a
busier machine than before. Per CI, if ss and ff save in the same proportion (not run): about
300 CPU s at this load, more on the CI's oversubscribed cores (the idle bench took 3 162 CPU s
over three corners at 93ad9a0).

## deemph

Limits: deemph_max_db at least 6, deemph_min_db at most 0.1, deemph_step_max_db at most 1.2.

| TMAX, reltol | deemph_min_db | deemph_max_db | deemph_step_max_db | points | analysis |
|---|---|---|---|---|---|
| 50 ps, 1e-3 (as it was; after: the same figures) | -0.2330 | 23.5188 | 1.1471 | 2 591 | 162 s before, 287 s after |
| 25 ps, 1e-3 | -0.2252 | 23.5342 | 1.1409 | 4 032 | 280 s |
| 50 ps, 1e-4 (chosen) | -0.2370 | 23.5449 | 1.1419 | 4 879 | 413 s |
| 12.5 ps, 1e-4 (tight) | -0.2380 | 23.5436 | 1.1407 | 7 812 | 527 s |
| allowed difference | 0.0024 | 0.235 | 0.0059 | | |

At the header's reltol neither 50 ps (min 0.0050, step 0.0064 dB off) nor 25 ps (min 0.0128 dB
off) meets it; at 50 ps with the deck's reltol 1e-4 every figure is within 0.0013 dB. Chosen:
TMAX 50 ps, the deck's reltol 1e-4 (benches/deemph/deemph.py RELTOL). The whole bench: 368 CPU s
at 5119bd2 (source times on the grid, the header's reltol), the tight run 600 CPU s.

## short

Limits: model_height_error_pct and model_width_error_pct at most 20.

The model's eye (1 058.65 mV, 0.9375 UI) is the same in every row: only the transistors' deck
changes.

| TMAX, reltol | transistors' eye height | eye width | model_height_error_pct | model_width_error_pct | points | analysis |
|---|---|---|---|---|---|---|
| 20 ps, 1e-3 (as it was; before and after alike) | 1 059.53 mV | 0.8125 UI | 0.083 | 15.385 | 4 038 | 396 s before, 333 s after |
| 20 ps, 1e-4 (chosen) | 1 051.35 mV | 0.8125 UI | 0.695 | 15.385 | 8 241 | 493 s |
| 5 ps, 1e-4 (tight) | 1 049.76 mV | 0.8125 UI | 0.847 | 15.385 | 13 346 | 751 s |
| allowed difference | | | 0.0085 | 0.154 | | |

Chosen: TMAX 20 ps with the deck's own reltol 1e-4 (benches/short/short.py RELTOL).
model_width_error_pct meets the criterion at every setting. **model_height_error_pct does not**:
at 20 ps and 1e-4 it is 0.152 (percentage points) from the tight run, at the header's reltol
0.764, where 1 % of its value, 0.0085, is allowed (a tenth of its margin would be 1.9). The
criterion asks the transistors' eye height to be within 0.09 mV of the tight run's; at the
chosen setting it is 1.6 mV (0.15 %) away, at the header's reltol 9.8 mV (0.9 %). So the figure
printed before (0.08 %) understated the model's error: the converged transistors' eye is 0.85 %
below the model's. Runs at 10 ps and 1e-4, or at 20 ps and 1e-5, which might meet it, were not
made.

## predrv_load

Limit: edge_ps at most 80.

| TMAX, reltol | edge_ps | points | CPU |
|---|---|---|---|
| 10 ps, 1e-3 (before, 5fbf61f) | 63.212 | 5 353 | 366 s |
| 10 ps, 1e-3 (after; chosen, unchanged) | 63.212 | 5 353 | 378 s |
| 20 ps, 1e-3 | 64.086 | 3 021 | 182 s |
| 2.5 ps, 1e-4 (tight) | 62.725 | 19 651 | 1 182 s |
| allowed difference | 0.627 | | |

Chosen: TMAX 10 ps, unchanged (0.487 ps from the tight run; 1 % of the figure is allowed).
At 20 ps it is 1.361 ps off: 10 ps is the cheapest of the steps tried that meets it.

## clkbuf_load

Limit: duty_err_ps at most 3.

| TMAX (= .tran step), reltol | duty_err_ps | CPU |
|---|---|---|
| 2 ps, 1e-3 (before, 5fbf61f) | 2.284 | 73 s |
| 2 ps, 1e-3 (source times on the grid) | 2.284 | 89 s |
| 4 ps, 1e-3 | 2.266 | 52 s |
| 3 ps, 1e-3 (chosen) | 2.284 | 58 s |
| 0.5 ps, 1e-4 (tight) | 2.290 | 296 s |
| allowed difference | 0.023 | |

Chosen: 3 ps (0.006 ps from the tight run; 4 ps is 0.024 ps off). The 2 ps row ran under the
sign-off tool and the 3 ps and 4 ps rows ran the bench alone on the same netlists, at different
machine loads: the saving of 3 ps over 2 ps is not measured here. The bench prints no count of
time points.

## Cost at tt, before and after

CPU seconds of the whole command (user plus system, `/usr/bin/time -v`), with the decks'
time points; shared machine (see above).

| bench | before (5fbf61f) | after |
|---|---|---|
| idle | 425 s (record 5 288 points, 281 s of analysis) | 1 061 s at d44ceab: latency deck 4 995 points (808 s), record 5 281 points (376 s) at 50 ps and the header's reltol; at the chosen reltol 1e-4 the record alone is 9 968 points, 603 CPU s (a scratch copy): about 1 290 s for the bench (latency deck plus record, the codes and probe besides) |
| deemph | not timed as a whole (transient 2 591 points, 162 s of analysis) | 368 s at 5119bd2 (2 591 points, 287 s); at the chosen reltol 1e-4 the transient is 4 879 points, 413 s of analysis (a scratch copy; the whole bench not rerun) |
| short | 947 s (4 038 points, 396 s) | 969 s at c4f7fa2 (4 038 points, 333 s), TMAX and reltol as before (see short) |
| predrv_load | 366 s (5 353 points) | 378 s (5 353 points), scratch checkout with this branch's bench files |
| clkbuf_load | 73 s | 89 s at 2 ps, 58 s at the chosen 3 ps (bench run outside the sign-off tool on the same netlists) |

Full-precision source times changed no figure of deemph, short, predrv_load and clkbuf_load and
no count of time points: in these decks the corners that coincide by design (the main stream's
and the post stream's bit boundaries) were already printed alike with six digits. The idle
bench's figures moved because its post pins are now placed from its own latencies (post pins
116 ps later than the stored figures placed them at tt): idle_diff_mv 3.176 -> 3.011, entry_ns
0.606 -> 0.489, cm_step_mv 0.886 -> 0.959, burst_diff_mv 336.68 -> 336.72, all at 50 ps and the
header's reltol.

## The replica bench's decks (profile and cuts at 73bf06a)

The replica bench (tx_logic's search on the transistor comparator, the continuous replay at the
corners, the driver's operating points) has one transient a decision, not one long record, so
its step was checked decision by decision rather than by this page's tight runs; its module
docstring (benches/replica/replica.py, "Profile at 73bf06a") gives the whole record, and the
failure note "The replica bench's operating points held the comparator's SR latch at its
metastable point" the fault found on the way. In short, at tt (`signoff sim signoff/tx.toml
replica --corner tt`, the corner run and its 10 mismatch samples, schematic of tx_replica,
tx_sst_half extracted):

- Where the CPU goes, a sample (21 to 26 CPU s): the search's ngspice session about 70 % (12 347
  to 13 429 Newton iterations over 28 to 30 decisions; device evaluation 10.7 s of its 15.3 s of
  analysis at tt; its operating points on gmin stepping, 73 to 79 iterations each, no source
  stepping; 220 of 2 931 time points rejected), the driver's deck about 20 % (its parse, then
  three operating points on the sparse solver), tx_logic in Icarus and the bench's Python about
  2 s. The corner run adds the replay (22 956 iterations, 6 167 points).
- Cut: the decisions' inputs change at the transient's start (no 0.25 ns lead), the bring-up's
  704 ns decision at TMAX 4 ns instead of 2 ns, gmin stepping from a factor of 100. With the
  latch fix, the search is 12.4 % fewer iterations at tt and 8.8 to 11.4 % in the samples.
- Figures: every code, impedance and ref_shift_mv the same to the printed digit in the corner run
  and in each of the 10 samples, every decision's answer the same, every decision's input at its
  edge within 6.0 uV and 9.1e-5 of its value (within 0.06 uV where it is below 10 mV; the
  smallest is 0.41 mV).
- CPU, the same command at 73bf06a and at 39ebdb4 side by side (-j 1 each, shared machine):
  304.3 against 294.6 s for the corner run and its 10 samples, about 3 %: the search's saving,
  less the replay's operating points, now one-step transients that hold the latch.
