# The lane deck's time step: a convergence check

The lane bench (benches/lane/lane.py) sends its PRBS7 words through the whole transistor lane in
independent transient segments (107.5 UI in the checks below; 171.5 UI since the lane sends two
segments of 128 bits a corner: section "The lane in two segments of 128 bits"). How finely ngspice
steps through them is set by two figures: TMAX, the largest step, and reltol, the tolerance of the
error control (the sign-off header's global reltol=1e-3 of signoff/tx.toml unless the lane deck
sets its own). They are chosen by this check, not by speed: one segment at tt against a converged
run, the far end's samples at the eye centres within 1 mV of it.

## The check

`make convergence` (benches/lane/convergence.py run; not part of `make test` or `make signoff`)
runs the lane bench through `signoff sim signoff/tx.toml lane --corner tt`, each run in its own
folder, with one segment (segment 0 of the sign-off plan: words 0..5 of tx_logic's PRBS7, bits
16..79 compared), as the reference (TMAX 2.5 ps, reltol 1e-4, set in the lane deck's own
.options) and at the lane deck's own TMAX and reltol. The two runs' model stages find the same
codes (pu 20, pd 18) and words, and their decks differ only in the .tran and .options lines (the
check refuses them otherwise). Then, against the reference: the far-end differential v(rxp) -
v(rxn) and the pads' v(txp) - v(txn) at the eye centre of each of the 64 compared bits (the
latency and best phase that the bench's own measure, txlane.measure.compare_segments, finds on
the reference: far end 20 UI and 0.703 UI, pads 11 UI and 0.453 UI), and the far end's and the
pads' largest difference over the whole compared record, edges included. The runs below were made
each in its own folder (several side by side) with the environment variables (LANE_SEGMENTS=1, LANE_TMAX_PS, LANE_RELTOL),
as `LANE_SEGMENTS=1 LANE_TMAX_PS=T [LANE_RELTOL=R] signoff sim signoff/tx.toml lane --corner tt
-j 1 --out RUN`, and compared with `python benches/lane/convergence.py compare REF RUN`;
`make convergence` repeats the reference and the lane deck's own setting side by side.

All are schematic cells with tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv extracted from
their layouts, ngspice 45, one thread each, on this 8-core machine shared with other work (load
averages of 9 to 17 during the runs): CPU seconds grew with the load (the same deck took 748 s at
2ee8ffb and 1 056 s at ed10770 with the same 4 189 time points), so the time points, which the
load does not change, are the measure of cost here; CPU seconds are ngspice's "Total analysis
time", size its "Maximum ngspice program size" (the resident set: 2.36 GB by `/usr/bin/time -v`
for the reference).

| run | commit | TMAX | reltol | time points | analysis CPU s (load) | program size | far end at the eye centres, largest / rms | pads at the eye centres, largest / rms | far end over the record | pads over the record |
|---|---|---|---|---|---|---|---|---|---|---|
| reference | 2ee8ffb | 2.5 ps | 1e-4 (the deck's own) | 14 960 | 2 742 (9 to 11) | 2.30 GB | - | - | - | - |
| | 2ee8ffb | 10 ps | 1e-3 (header) | 4 189 | 748 (9 to 11) | 2.30 GB | 0.951 / 0.475 mV | 0.204 / 0.110 mV | 1.42 mV | 21.78 mV |
| | ed10770 | 10 ps | 1e-3 (header) | 4 189 | 1 056 (13) | 0.54 GB | 0.951 / 0.475 mV | 0.204 / 0.110 mV | 1.42 mV | 21.78 mV |
| | ed10770 | 5 ps | 1e-3 (header) | 7 839 | 1 944 (13 to 17) | 0.54 GB | 0.253 / 0.129 mV | 0.044 / 0.023 mV | 0.32 mV | 5.39 mV |
| the lane deck | 655af40 | 7.5 ps | 1e-3 (header) | 5 376 | 1 225 (11 to 13) | 0.54 GB | 0.607 / 0.328 mV | 0.101 / 0.059 mV | 0.76 mV | 12.25 mV |

2ee8ffb runs with the kit's whole FET model file, ed10770 and later with each run's own copy
reduced to the bins that its devices reach and the kit cells' fingers merged (txlane/kitmodels.py):
the two 10 ps runs' records differ by at most 0.6 uV in any saved vector, so the reference of
2ee8ffb serves the later runs. The 7.5 ps row is segment 0 of the whole lane bench's run at
655af40 (below): the same deck as a one-segment run's.

**Chosen: TMAX 7.5 ps, the header's reltol 1e-3** (the lane deck sets no reltol of its own: at
these steps the largest step, not the error control, sets most of them, and the tighter reltol
was left to the reference). 10 ps passes by 5 % on this one segment at one corner; the error goes
about as the square of the step (0.951 mV at 10 ps, 0.607 mV at 7.5 ps, 0.253 mV at 5 ps), and
7.5 ps keeps 0.39 mV of the limit in hand for the segments and corners that no reference run
covers, at 0.69 of the 5 ps run's time points (1.28 of the 10 ps run's). Not checked: the other
three segments and the ss and ff corners against a reference of their own. The
pads at the eye centres are five to six times closer than the far end; over the record, at the edges,
they are not (21.8 mV at 10 ps): no figure of the bench samples the pads at their edges, but the
common mode at the pads (cm_tone) is taken over the whole record, and its figure at 10 ps (3.120
mV) and in the reference (3.126 mV) differ by 6 uV.

Before, the deck at e130a86 printed its source times with six digits and stepped at 20 ps. The
same segment 0, written by e130a86's lane.py for the same codes and words (the kit's whole model
file, as then), against the reference: 4.300 mV at the far end's eye centres (5.89 mV over the
record) and 0.799 mV at the pads' (88.08 mV over the record, at the edges). The notes on this
machine's tools (section "Cost of the simulations measured here") give 5.1 mV at the far end and
9.5 mV at the pads' eye centres for a copy of the sign-off's deck against a converged run of
their own, and, with the times in full at the same 20 ps, 2 533 points and 296 s.

## Cost a compared bit and memory a segment

The two decks of segment 0 at tt, e130a86's (written by its lane.py for the codes and words of
the runs above, with the kit's whole model file) and 655af40's (its copy from the whole bench's
run below, with that run's reduced model file), run side by side as `ngspice -b lane.sp` under
`/usr/bin/time -v`, with the sign-off tool's start-up file, one thread each, load average 5 to 8:

| deck | time points a segment | analysis CPU s | CPU s a compared bit | memory a segment (largest resident set) | far end at the eye centres, off the reference |
|---|---|---|---|---|---|
| e130a86: six-digit times, TMAX 20 ps, the kit's whole model file | 6 529 | 792.8 | 12.4 | 2.35 GB | 4.300 mV |
| 655af40: times in full, TMAX 7.5 ps, the run's reduced model file | 5 376 | 640.6 | 10.0 | 0.55 GB | 0.607 mV |

So a compared bit costs 0.81 of the CPU seconds of before and a segment 0.23 of the memory, at a
seventh of the error. The notes on this machine's tools give 714 s (11.2 CPU s a compared bit) for
e130a86's deck on a quiet core. In a sign-off run the memory is what bounded the lane's slots:
txlane/spice.py's lane pool now holds the twelve segments of the three corners at once (0.55 GB
each), where four slots of 2.3 GB ran them in three waves.

## The whole lane bench on this deck

`LANE_JOBS=4 signoff sim signoff/tx.toml lane --corner tt -j 1 --out RUN` at 655af40 (the lane's
default of four segments at once; schematic cells with the four drawn blocks extracted; exit 0):
1 459 s wall, 3 040 CPU s of the whole run by `/usr/bin/time -v` (the model stage, its block
transient and the four segments), largest resident set 0.55 GB. Each segment: 5 376 time points,
1 225 to 1 256 s of analysis beside the rest of the machine (load 11 to 13), 540 MB. Against the
clean-clone sign-off run at 96d6b7f (TMAX 20 ps, six-digit source times, the kit's whole model
file), at tt:

| figure | this run | 96d6b7f |
|---|---|---|
| bits compared / errors | 256 / 0 | 256 / 0 |
| far-end eye height / width | 401.67 mV / 0.8906 UI | 400.6 mV / 0.891 UI |
| energy | 15.841 pJ/bit | 15.86 pJ/bit |
| cm_tone (largest over the segments) | 3.261 mV | 3.22 mV |
| model height / width error | 2.81 % / 3.51 % | 3.07 % / 3.51 % |

Every row of the lane bench at tt was met but energy_stretch (15.841 pJ/bit against the stretch
goal of 15, which gates nothing); cm_tone, met at tt, stays pending for its figure at ss (not run
here). The eye height moved by 1.1 mV against the run at 96d6b7f, within what the 20 ps deck with its
six-digit times was off the converged run (4.3 mV at the far end's eye centres, above).

## The lane in two segments of 128 bits

The lane bench compares its 256 bits at each corner in SEGMENTS = 2 segments of SEGMENT_WORDS = 8
compared words (128 bits) where it compared them in four of 4 words (64 bits). Every segment pays
43.5 UI of start, prefix and latency besides its compared bits (T0, 3 UI; the prefix word, 16 UI;
LATENCY_MAX_UI and the half UI of the window after the last compared bit, 24.5 UI), so a corner
is 2 x 171.5 = 343 UI instead of 4 x 107.5 = 430 UI. The deck, its TMAX and reltol, the prefix
and the bits compared (words 1..16 of tx_logic's PRBS7, the same at both plans) are unchanged.

The runs (schematic cells with tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv extracted from
their layouts, ngspice 45, one thread a deck, on this 8-core machine beside a clean-clone CI and
other work, load averages of 15 to 24):
- two segments of 128 bits: `GOSTEADY_SLOT_DIR=FOLDER LANE_JOBS=1 GOSTEADY_MODEL_JOBS=1 nice -n 10
  /usr/bin/time -v signoff sim signoff/tx.toml lane --corner tt -j 1 --out RUN` at 20df0c7 (one
  segment at a time, one model deck at a time, the pools' slots in a folder of the run's own);
- four segments of 64 bits: the lane bench at tt of a clean-clone `bash .ci/run` of main at
  316dfd5 (its `signoff run signoff/tx.toml`, read from its run folder build/signoff/tx/spec/lane/tt
  when that bench had ended), four segments at once beside the ss and ff corners' and the rest of
  the run;
- for the CPU of a segment on equal terms: segment 0's deck of each run, copied with the run's own
  reduced kit model file and the sign-off tool's start-up file (the same files for both: the two
  runs' reduced model files and cells are byte-identical), run side by side as `nice -n 10
  /usr/bin/time -v ngspice -b lane.sp`; each wrote a record byte-identical to its run's.

The figures, at tt (codes 20 / 18 from tx_logic on the model in both runs; far-end latency 20 UI,
best phase 0.500 UI, the pads' 11 UI and 0.234 UI in both):

| figure | two segments of 128 bits (20df0c7) | four segments of 64 bits (316dfd5) | moved |
|---|---|---|---|
| bits compared / errors | 256 / 0 | 256 / 0 | - |
| far-end eye height | 407.58 mV | 405.83 mV | +1.75 mV (+0.43 %) |
| far-end eye width | 0.8594 UI | 0.8594 UI | 0 |
| energy | 15.049 pJ/bit | 15.051 pJ/bit | -0.002 pJ/bit |
| energy by supply: clocks, serializer, driver, replica | 2.268, 0.724, 11.848, 0.209 pJ/bit | 2.268, 0.724, 11.849, 0.209 pJ/bit | at most 0.001 pJ/bit |
| cm_tone (3 GHz) over whole segments, the largest | 3.175 mV | 3.495 mV | -0.320 mV (-9.2 %), see below |
| cm_tone over 64-UI windows, the largest (the bench's figure since) | 3.495 mV | 3.495 mV | 0 |
| cm_pp / cm_1g5 / cm_6g (no rows) | 70.77 / 0.450 / 0.725 mV | 70.37 / 1.053 / 0.831 mV | +0.40 / -0.603 / -0.106 mV |
| model on the same bits: height / width | 419.62 mV / 0.9062 UI | 418.54 mV / 0.9062 UI | +1.08 mV / 0 |
| model_height_error / model_width_error | 2.95 % / 5.45 % | 3.13 % / 5.45 % | -0.18 / 0 points |
| driver turn-on, worst conducting net over the first compared word | -0.25 %, -0.22 % of vdd | -0.14 to -0.06 % of vdd | within 1 % in both |

Every row of the lane bench at tt is met in both runs but the stretch row energy_stretch (15.049
and 15.051 pJ/bit against 15, gating nothing). Not run: ss and ff on the new plan.

The eye moved by 1.75 mV, more open, where on the channel alone (benches/lane/settling.py, its
docstring) two segments of 128 bits give an eye 0.8 mV more open than four of 64 and 3.3 mV more
open than the sequence sent whole. The model, run by the bench on the same segments, moved by
1.08 mV the same way.

cm_tone moved by construction, not by the circuit. Its window is a segment's compared bits, now
128 UI instead of 64, and its 3 GHz bin over 128 UI is the mean of the two 64-UI halves' bins (the
bin's phase runs through a whole number of cycles in each half), so it is never larger than the
larger half's. The new run's records taken in 64-UI windows (the figure's own code,
txlane.common_mode, over the compared bits of each segment from the same start) give 3.315,
3.042, 3.495 and 2.853 mV, against the four 64-bit segments' 3.315, 2.999, 3.495 and 2.833 mV:
the first halves, which start where the old segments 0 and 2 started, are the same to the uV, and
the largest is 3.495 mV in both. So read over whole segments the row's figure would be 0.32 mV lower on the new plan because its
window is longer: an easier row for the same circuit. The bench therefore reads cm_tone in
consecutive windows of 64 compared UI, two to a segment (benches/lane/lane.py, TONE_WORDS and
tone_windows), the largest over all of them, so that the row is as strict as on the plan of 64-bit
segments (3.495 mV at tt from these records; tests/test_lane.py holds a tone in one half of a
segment, which the windows read whole where a 128-UI window reads half of it).

CPU and memory:

| | two segments of 128 bits | four segments of 64 bits |
|---|---|---|
| a segment's record | 171.5 UI, 8 570 time points | 107.5 UI, 5 370 time points |
| time points a corner | 17 140 | 21 480 (x 0.798 for the new plan) |
| a segment's CPU, side by side (user + system) | 398.3 s (3.11 s a compared bit) | 256.7 s (4.01 s a compared bit) |
| the segments' CPU a corner from those | 797 s | 1 027 s (x 0.776 for the new plan) |
| the whole bench's CPU (its own line: the model stage, the check deck and the segments) | 1 051 s | 1 445 s (beside the CI's other corners) |
| the whole bench's wall time | 849 s, one segment at a time | 1 318 s, four at once |
| a segment's memory (largest resident set by `/usr/bin/time -v`; ngspice's program size) | 633 956 kB; 623 MB | 630 972 kB; 622 MB |

So the lane's segments cost 22 % less CPU a corner (20 % fewer time points), about 690 CPU s over
the three corners of a sign-off run if ss and ff save as tt does (not measured), and a segment
holds the same memory as before: ngspice's memory here is the circuit's, not the record's (it
saves 38 vectors). The six
segments of a sign-off run take half of txlane/spice.py's twelve lane slots, whose size is now
counted at 0.65 GB each (16.0 GB with every pool full, within the 16.2 GB budget). The wall
times are not comparable (other concurrency and load); the whole bench's CPU includes its model
stage, whose decks ran beside the CI's other corners in the one run and not in the other.

The record of a segment of 128 bits ends at T0 + 168.5 UI, a point of sampling phase 32 of 64,
and ngspice's last point came one double short of it (5.716666666666666e-08 s against the stop
time 5.716666666666667e-08 s): the measure chose a sampling time past that point until the
first sampling point's times were chosen from the times themselves
(docs/failures/lane-record-end-at-a-phase-point.md).

The time step was chosen on segment 0 of the plan of 64 bits (above); the convergence check
(`make convergence`, one segment) now runs segment 0 of the new plan, 171.5 UI, and has not been
rerun on it.

## The model's driver transient

The model takes its pad waveforms from a block transient (model/drivertran.py: the clock buffers,
both tx_mux4to1, both tx_predrv and both tx_sst_half into the long channel's ends: one deck of a
de Bruijn pattern, two parts of it before ee3a073, docs/model.md section "Cost"), which the model,
lane and short benches run in their own model stage. The same
rule holds for it: the far end at the eye centres within 1 mV of a run at TMAX 2.5 ps and reltol
1e-4. `make convergence-driver` repeats the check (model/drivertran_convergence.py): the model bench
at tt, then its transient's part 0 rerun, with only its step and its tolerance changed, as the
reference and at model/drivertran.py's own setting. The eye centre is the phase of the UI (in 64
steps) where the reference's smallest |far end| over the UIs from 5 ns on is largest.

The runs below are part 0 of the model stage at tt from `signoff sim signoff/tx.toml model
--corner tt` at ce481b8 (source times on the grid; codes 20 / 18; 54.4 UI), rerun with that deck's
.tran and .options lines changed and the run folder's reduced kit model file of
txlane/kitmodels.py at ed10770 (byte-identical output, above), ngspice 45, one thread each, side by
side on the shared machine (load 5 to 9: the CPU seconds are noisy; the time points and Newton
iterations are not):

| TMAX | reltol | time points | Newton iterations | analysis CPU s | far end at the eye centres, largest / rms | far end over the record from 5 ns |
|---|---|---|---|---|---|---|
| 2.5 ps | 1e-4 (the reference) | 7 819 | - | 538 | - | - |
| 20 ps | 1e-3 (header) | 1 642 | 6 203 | 176 | 3.903 / 1.775 mV | 4.749 mV |
| 10 ps | 1e-3 (header) | 2 425 | 8 359 | 223 | 1.863 / 0.834 mV | 1.874 mV |
| 7.5 ps | 1e-3 (header) | 3 023 | 10 105 | 162 | 1.207 / 0.521 mV | 1.229 mV |
| 10 ps | 1e-4 | 2 656 | 10 599 | 177 | 0.982 / 0.464 mV | 1.204 mV |
| **5 ps** | 1e-3 (header) | 4 228 | 13 419 | 223 | **0.447 / 0.194 mV** | 0.455 mV |

**Chosen: TMAX 5 ps, the header's reltol.** At 20 ps, the step the transient took before, the far
end was 3.9 mV off the converged run: the model was built on a deck that did not meet the lane's
rule. 10 ps at reltol 1e-4 passes by 2 % only; 5 ps keeps 0.55 mV in hand, for 2.2 times the Newton
iterations of the 20 ps deck (the cost of the stage's transient, about 200 s a part at 20 ps). Not
checked: part 1 and the ss and ff corners against a reference of their own. The resident set of
every run was 0.33 GB.

The one deck (the whole pattern, 79 bits, 29.5 ns; model/drivertran.py PARTS = 1 since ee3a073),
checked the same way: `model/drivertran_convergence.py --part RUN/spec/model/tt/model/tran/part0
--out FOLDER` on the deck of the model bench at tt at ee3a073 (codes 20 / 18; the run of
docs/model.md, section "Cost"), the reference and the deck's own setting side by side, one
ngspice thread each, on the machine shared with a clean-clone CI run:

| TMAX | reltol | time points | Newton iterations | analysis CPU s | far end at the eye centres, largest / rms | far end over the record from 5 ns |
|---|---|---|---|---|---|---|
| 2.5 ps | 1e-4 (the reference) | 12 738 | 41 962 | 313.0 | - | - |
| **5 ps** | 1e-3 (header) | 6 902 | 23 835 | 178.8 | **0.267 / 0.132 mV** | 0.291 mV |

The one deck at its own step passes (0.73 mV in hand); its rerun gave the bench's own record
within 3e-8 V. Still not checked: the ss and ff corners against a reference of their own.
