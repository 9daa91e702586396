# The model

A bit-by-bit Python model of the lane (model/), with tx_logic in Icarus calibrating on it
(model/calloop.py). At each corner it takes its parameters from block simulations made through
that corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (schematic), and gives the model.* figures of
the specification's notes (section "model"), the codes and PRBS7 words that the transistor lane
uses, and the far-end waveform that the lane and the short-channel bench compare with the
transistors (`model_waveform`). One part a file:

| file | what it holds |
|---|---|
| model/decks.py | the stage's ngspice runs side by side, one thread each, at most `jobs()` at once in a bench |
| model/dctables.py | DC decks of one tx_sst_half and of tx_replica at the corner and its drift conditions (or the corner alone), and the half's small-signal deck; the tables' file; the replica model of corner-only tables |
| model/replica.py | the replica's levels, the divider's reference, the driver's impedance, the comparator (`nominal_comparator`, `table_comparator`, `ReplicaModel`) |
| model/drivertran.py | the block transient: clock buffers, both 4:1 muxes, both predrivers, both halves, long channel |
| model/driver.py | the driver's pad waveforms as segments indexed by the bits around them; de-emphasis weights |
| model/channel.py | the channels' responses from the lane's own netlists, AC checked against a step transient |
| model/link.py | the far end, the eye, the error-rate estimate |
| model/gen1.py | the lane at 1.5 Gb/s: each source bit twice through the 3 Gb/s model, its eye in 1.5 Gb/s UI |
| model/drift.py | the drift counts of the specification's notes |
| model/bench.py | `codes_on_model`, `model_stage` (`stage_codes`, then `stage_rest`), `model_waveform` |
| model/plots.py | the drift-tracking plot |
| model/preset_sweep.py | the de-emphasis sweep on a finished stage (docs/presets.md) |
| model/dev_bench.py | the trial bench `modeldev` (runs the stage at a corner; design only, no row) |

## Block simulations (at each corner)

All through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice thread each, each deck its own
process in the bench's own run folder (every bench that builds the stage runs its own decks:
benches share no results, and nothing of a run is kept for another), started as soon as its
inputs are known and run side by side (model/decks.py): at most `jobs()` at once in a bench,
$GOSTEADY_MODEL_JOBS or else 4 (CI runs on 8 cores and the sign-off tool runs two benches at once
in its faults stage; a shared machine sets its own count), the decks on the way to the codes and
the driver transient before the drift conditions' tables; every static level and clock from a
DC, pulse or PWL source through a kit standard cell (sky130_fd_sc_hd__buf_2, inv_2, clkinv_4),
each block loaded by its next stage. Each run folder gets a `.spiceinit` with `set
ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue` and `set num_threads=1`, lines of the
start-up file that the sign-off tool gives every command bench (one in the run folder replaces
the tool's): the first two make the devices drawn with nf > 1 read w as their total width, as in
sign-off, and with them the kit's subcircuit expansion of two tx_sst_half took 3.6 s instead of
66 s (it grows with the square of the instances otherwise; scratch decks at tt, 2026-12-20,
whose commit was not recorded).

1. **DC tables** (model/dctables.py), at five conditions: the corner, its supply -5 % and +5 % at
   its temperature, 0 C and 100 C at its supply (four at ss and ff, whose temperature is one end).
   Supply by `alter` of every {vdd} source, temperature by `option temp`. Only the model bench
   (its drift runs) needs the drift conditions: every other figure is taken at the corner's own
   supply and temperature, where the interpolation below weighs the corner by exactly 1 and the
   other conditions by exactly 0. So the stage without the drift runs (the lane and short
   benches) and `codes_on_model` alone (the deemph and rl benches) simulate the corner's own
   condition alone (`dctables.simulate(..., drift=False)`), and the model of those tables
   (`dctables.CornerModel`, comparator `dctables.corner_comparator`) answers at the corner's
   supply and temperature only and refuses any other. Each condition is
   its own decks: one half deck (32 sweeps) and two replica decks (the 32 blocks at pu = pd, and
   the 32 of the pull-down's second level followed at the corner by the 19 check blocks: the
   replica's DC levels depend a little on what the deck solved before, and the check levels in a
   deck of their own came out up to 2.3 mV lower, docs/failures/model-dc-deck-history.md).
   tx_replica turns off the side that cal_pd does not select, so the replica decks sweep each
   pu = pd block twice, with cal_pd = 0 for the rext levels and the pull-up's current and with
   cal_pd = 1 for pdn, and the other blocks (pdn alone) with cal_pd = 1 (`dctables.sweeps_of`,
   `merge_sweeps`); a pdn taken with cal_pd = 0 would read vdd (the pair's pull-down off).
   Fifteen DC decks at tt (twelve at ss and ff), three for the corner's own condition, each from
   a fresh load (a few seconds); every table of every condition was the same file in the two
   runs at tt of section "Cost" (one earlier run's were not: docs/failures,
   model-spiceinit-race).
   The model bench's codes come from the corner's decks alone (the five-condition interpolation
   weighs the corner by exactly 1 there), and its drift conditions' decks run beside the driver
   transient, asking for slots once its parts hold theirs; only the drift runs wait for them.
   - One tx_sst_half, all legs on the main tap, en = 1, pad into 50 ohm to vdd/2 (the operating
     point of the specification's notes): for all 64 codes (six bits, bit 0 the half unit,
     txlane/codes.py), both sides, zout_pu = (vdd - v_pad) / i_pad driving high and zout_pd =
     v_pad / i_pad driving low. Thirty-two nested DC sweeps a condition (data level inside code
     bit 0, the half unit, so that each sweep gives codes 2n and 2n + 1).
   - tx_replica with the external 422 ohm resistor at rext and 1 pF (as the replica bench's deck),
     the resistor returned to a source vrx at -0.3, 0, +0.3 and +0.6 V: at vrx = 0 the real
     level; the four points give the four pull-up legs' current against the voltage across them,
     for any other resistor. The same runs give the pull-down pair's node pdn at pu = pd and at a
     pull-up twelve codes (six units) away, and the divider's reference ref. At the corner, the
     off-diagonal pdn levels of pull-up 0, 20, 40, 60 against pull-down 4, 16, 28, 40, 52 (and the
     odd codes after each) check the computed ones (below): 34 levels, since the two pairs that
     lie PAIR_SHIFT apart, (40, 28) and (40, 52), are read as second pdn levels and not as
     checks. Thirty-two sweeps a deck.
   - A small-signal deck: one half at the code nearest 50 ohm on both sides (from the table
     just made) driving high and low, the pad's impedance with an AC current into it
     (Z = Z_s || 50 ohm) from 10 MHz to 48 GHz, and its output noise (devices and load)
     integrated from 10 MHz to 3 GHz (no KLU: it breaks .noise).
2. **Block transient** (model/drivertran.py): four 750 MHz phases from pulse sources through
   sky130_fd_sc_hd__clkinv_4 into the four tx_clkbuf, every clock net (y and yb of each phase)
   loaded as the lane top loads phase 90's, with its route's capacitor and its dummy gate loads
   (tx_clkdummy), read from circuits/tx_lane.spice; the two tx_mux4to1 on streams from PWL
   sources through sky130_fd_sc_hd__inv_2 with the 20 fF of wire that tx_mux16to4 puts on each
   output, each stream changing in the middle of the window two before its own; the two
   tx_predrv; the two tx_sst_half wired as in circuits/tx_lane.spice at the codes that tx_logic
   found on the model, every leg on the main tap (the post mux and predriver run, as the clock
   buffers' and the legs' p inputs' loads); the long channel and its termination. 17 bits (a de
   Bruijn sequence of order 4 and one more bit) sent four times, so that every 4-bit pattern
   falls in every one of the four windows: every key and window of the lookup once or twice (64
   of them in 68 segments). The four times round are one deck of 79 bits (29.5 ns): 8 bits
   before the pattern and 3 after. (It was two decks run side by side, each from its own
   operating point, the cycle twice in each, 45 and 47 bits, 18.1 and 18.8 ns; the second's
   segments were not the one deck's, docs/failures/model-driver-transient-parts.md, and the one
   deck simulates 0.80 of their time, section "Cost".) Every source time (the phases' pulses, the streams' corners, the
   stop time) lies on the 1/9 ps grid of txlane/timegrid.py and is printed with 17 digits, so
   that corners that coincide by design are one number in the deck (printed with six digits they
   lay up to 10 fs apart, and ngspice restarted its step at each: 57 % of the steps were under
   1 ps, section "Cost"). Each deck saves the four vectors that the stage reads: the pads
   v(txp), v(txn) (the lookup) and the far end v(rxp), v(rxn) (the block check).
3. **Channels** (model/channel.py): benches/channels/long.spice and short.spice with term.spice,
   the pads held by two antiphase voltage sources: H(f) = V_far,diff / V_pad,diff by AC on a
   2.5 MHz grid to 48 GHz (the DC point from an operating point), the impulse response h by
   inverse FFT on a 10.42 ps grid (400 ns long), the input impedance, and the DC load. The same
   deck's step transient (20 ps rise from 100 ps, its corners on the same grid, 20 ns) is checked
   against the running sum of h: largest difference 0.08 % of the final value on the long
   channel and 0.61 % on the short (`channel.simulate`, 2026-12-19; the stage refuses more than
   2 %).

### What each deck simulates and what the stage reads

Each deck holds the block under test, the kit cells that drive its inputs and the loads of its
outputs, and the analyses whose results the stage reads; nothing else.

| deck | simulates | the stage reads |
|---|---|---|
| half (`dc_half_C`, one a condition) | one tx_sst_half into 50 ohm to vdd/2, nine buffered static levels; 32 nested DC sweeps (data inside code bit 0), four points each | every point: v(pad) and i(vterm) give both sides' impedance and drop at all 64 codes (the codes, zout, the pull-down's R4); v(vdd) checks the supply |
| replica diag (`dc_replica_C_diag`) | one tx_replica with rext, its pin capacitance and the comparator output's inverter load, fourteen buffered levels; at each pu = pd block a sweep of vrx inside code bit 0 (eight points, cal_pd = 0) and one of code bit 0 (two points, cal_pd = 1) | v(rext), i(vrx) at the four vrx points (the pull-up's R4 by least squares), ref (the reference), pdn at vrx = 0 (the pull-down's R4); pdn of the cal_pd = 0 sweep is written with the others and not read (it reads vdd there, and costs no analysis) |
| replica shift (`dc_replica_C_shift`) | the same deck; the pdn levels against a pull-up twelve codes away (32 sweeps of two points), and at the corner the 19 off-diagonal check blocks after them | pdn: the pull-down's third point a code, and the pdn check |
| small-signal (`smallsignal`) | one tx_sst_half at the code nearest 50 ohm, driving high and then low: AC 10 MHz to 48 GHz (ten points a decade), noise 10 MHz to 3 GHz | Z_s on the AC grid (moving the pad waveforms to the short channel), the integrated noise (the link's stated noise) |
| channels (`ac`, `step`, each channel) | the channel netlist and its termination between two sources: an operating point, AC on 19 200 points, a 20 ns step | the DC load and H(f) on every point (the impulse response by FFT), the step against h (the check) |
| driver transient (`tran/part0`, the one deck) | the 3 Gb/s path from clock buffers to channel (item 2) | the pads and the far end, four vectors (it saved nine before: the muxes' outputs, c0 and the main predriver's y and yb, which nothing read) |

### Cost

The model bench at tt before and after its decks' source times went to full precision and the
transient's saves were cut (`GOSTEADY_MODEL_JOBS=2 /usr/bin/time -v signoff sim signoff/tx.toml
model --corner tt -j 2`, at 5fbf61f and at ce481b8, 2026-12-21; two decks at once in the bench;
the machine shared by six such sessions, a load of 8 to 10 on its 8 cores and its three
machine-wide driver-transient slots mostly taken by other runs, so wall times and the decks'
own elapsed seconds move by tens of percent from run to run and are given for the record only;
the iteration counts and the CPU seconds are the comparison):

| part | 5fbf61f | ce481b8 |
|---|---|---|
| driver transient, part 0 / part 1: accepted time points | 3 509 / 3 629 | 1 642 / 1 688 |
| steps under 1 ps / under 1 fs | 57 % / 27 % | 5.7 % / 0.0 % |
| Newton iterations | 10 585 / 10 969 | 6 260 / 6 450 |
| ngspice's elapsed seconds | 308 / 313 | 271 / 188 (part 0 ran beside more work) |
| the 15 DC decks: Newton iterations, elapsed seconds in all | 87 939, 750 s | 87 939 (the same decks), 820 s |
| small-signal deck | not timed | 11.5 s |
| whole bench: user + sys CPU of every process | 1 315 s | 1 150 s (-13 %) |
| whole bench: wall | 23 min 0 s | 28 min 31 s (part 0 waited about ten minutes for a machine-wide slot) |
| largest resident process | 3.76 GB | 3.76 GB |

The DC decks' tables were the same file before and after (dc/tables_drift.json, byte for byte),
and so were tx_logic's codes and words. The driver transient's figures moved by what its time
step leaves, at TMAX 20 ps, as breakpoints move: the pads by 3.1 to 3.3 mV rms (29.5 mV at
most, at the edges), the far end by 0.47 to 0.50 mV rms (2.1 mV at most); the lookup's mean
pad delay by -0.53 ps, its eight window timings by 0.2 to 0.5 ps, its level by 0.01 mV, its
segments by 6.3 mV rms (40 mV at most, on edges 0.5 ps apart); every printed figure of the bench
is the same but the two error-rate estimates (section "Figures"). The lane deck at TMAX 20 ps
lay 5.1 mV (far end) and 87 mV (pads, at edges) from a converged run at 2.5 ps (the
specification's facts about this machine's tools, section "Cost of the simulations measured
here"), so these moves lie inside the deck's numerical noise at that step.

At ss and ff only the patched copies of the fault below ran (`GOSTEADY_MODEL_JOBS=1`, one deck at
a time, at ce481b8 with the patch): 1 052 s at ss and 1 284 s at ff of CPU (user + sys), against
1 247 s at tt on the same copy. No run of the unpatched bench at ss or ff was made at either
commit, so the saving there is not measured.

#### The half deck's solver and the one transient deck

Two changes, each against the model bench at 316dfd5 (`GOSTEADY_MODEL_JOBS=2 nice -n 10
/usr/bin/time -v signoff sim signoff/tx.toml model --corner tt -j 1 --out RUN`, at 316dfd5 and on
the model code that ee3a073 committed (the run was made just before that commit, from the same
files), 2026-12-22, one after the other; model; tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv
their extracted layouts from `make extract`, the other blocks their schematics; two decks at once
in the bench, the machine shared with a clean-clone CI run, load 5 to 26). The same command at
7c45991 wrote every DC table file of the ee3a073 column byte for byte and the same lookup and
figures (`scripts/compare_model_stages.py` on the two runs), in 442.0 s of CPU (user + sys) and
4 min 20 s wall:

- The half's DC deck runs on ngspice's own sparse solver instead of KLU, as the replica decks
  do (docs/failures/model-half-deck-gmin-stepping.md): with KLU and the kit's `ngbehavior=hsa`
  126 of its 128 points fell back to dynamic gmin stepping at the corner, its supply conditions
  and 100 C; on the sparse solver none did.
- The driver transient is the one deck of the whole pattern (model/drivertran.py PARTS = 1, 79
  bits, 29.5 ns), which the two parts (45 and 47 bits, 18.1 and 18.8 ns, each from its own
  operating point) had stood in for: 0.80 of their simulated time, and the second part's
  segments were not the one deck's (docs/failures/model-driver-transient-parts.md). Its step,
  TMAX 5 ps at the header's reltol (docs/failures/model-driver-transient-step.md), is unchanged,
  and the one deck passes the step's convergence check: 0.267 mV at the far end's eye centres
  from a run at TMAX 2.5 ps and reltol 1e-4 (docs/convergence.md, "The model's driver transient").

Where the CPU goes, deck by deck (ngspice's "Total analysis time" and Newton iterations of each
deck's log; `rusage all`):

| deck (runs a bench at tt) | 316dfd5 | ee3a073 |
|---|---|---|
| driver transient | two parts: 4 228 + 4 374 points, 15 161 + 15 160 iterations, 110.7 + 109.2 s | one deck: 6 902 points, 23 835 iterations, 164.3 s (-25 %) |
| half, corner | 20 338 iterations, 34.9 s (126 gmin steppings) | 2 816, 12.7 s (none) |
| half, supply -5 % / +5 % | 20 249 / 20 270, 36.3 / 37.6 s | 2 816 / 2 880, 14.6 / 12.6 s |
| half, 0 C / 100 C | 5 380 / 19 724, 10.5 / 37.9 s (11 / 126 gmin steppings) | 3 988 / 3 008, 14.1 / 13.2 s (11 / none) |
| the five half decks | 85 961 iterations, 157.2 s | 15 508, 67.2 s (-57 %) |
| the five replica diag decks (unchanged) | 58 211 iterations, 73.3 s | the same iterations, 77.7 s |
| the five replica shift decks (unchanged) | 14 445 iterations, 21.9 s | the same iterations, 23.3 s |
| small-signal deck (unchanged) | 88 iterations, 1.2 s | 88, 1.1 s |
| every deck of the bench | 473.4 s | 333.5 s (-30 %) |
| whole bench: user + sys CPU of every process | 561.0 s | 421.7 s (-25 %) |
| whole bench: wall | 5 min 29 s | 5 min 36 s (the one deck runs 1.5 times as long as a part, side by side with the drift decks) |
| largest resident process | 3.76 GB | 3.76 GB |

The half deck at ss and ff (scratch decks written by model/dctables.py half_deck on copies of the
tt run's header with the kit's ss or ff sections, passives, supply and temperature; the corner's
own condition): ss 36.5 s on KLU (126 gmin steppings), 12.7 s on the sparse solver (none); ff
21.1 s on KLU, 30.8 s on the sparse solver (38 gmin steppings on either: the from-scratch point
of each sweep): at ff the sparse solver is 1.46 times as dear. The levels of the two solvers
agree within 8e-10 V at tt, 1.3e-10 V at ss and 1e-12 V at ff.

The figures side by side (`scripts/compare_model_stages.py BEFORE AFTER` on the two runs'
folders: nothing simulated, every figure from what the runs wrote):

| figure | 316dfd5 | ee3a073 |
|---|---|---|
| DC tables (every entry of dc/tables_drift.json, five conditions) | | largest relative difference 4.2e-8 (the pull-down's zout at 0 C), 1.65e-6 ohm |
| codes (tx_logic on the model), pu / pd; tx_logic's words | 20 / 18 | 20 / 18; the same words |
| lookup: level / mean pad delay / edge-delay spread | 0.91959 / 929.479 ps / 9.495 ps | 0.91562 / 929.434 ps / 9.411 ps |
| lookup: the eight window timings (w0..w3, rise / fall) | 0.35 / 0.52, -0.42 / -0.28, 0.06 / 0.04, 0.02 / -0.27 ps | 0.20 / 0.09, -0.44 / -0.07, -0.05 / 0.06, 0.29 / -0.08 ps |
| lookup: segments | | 4.75 mV rms, 20.5 mV at most from 316dfd5's |
| pads of 316dfd5's part 0 / part 1 against the one deck's same bits (the segments the lookup reads) | 0.000 mV / 17.71 mV rms (53.1 mV at most) | - |
| block check: far end, model against the deck's own | 22.32 mV rms, 62.07 mV at most | 15.92 mV rms, 62.21 mV at most |
| model on the lane bench's bits (four segments, long channel, preset 11; noise and jitter zero) | 418.54 mV, 0.9062 UI, 0 errors | 417.41 mV (-0.27 %), 0.9062 UI, 0 errors |
| model on the short bench's bits (short channel, preset 5) | 1 057.54 mV, 0.9375 UI, 0 errors | 1 053.94 mV (-0.34 %), 0.9375 UI, 0 errors |
| supply_restore_clocks / supply_code_span / temp_restore_clocks / temp_code_span | 498 / 1 / 26 / 1 | 498 / 1 / 26 / 1 |
| long_bits, long_errors / short_bits, short_errors | 1 000 000, 0 / 1 000 000, 0 | the same |
| short_eye_height_mv | 1 031.47 | 1 028.13 (-0.32 %) |
| gen1_long_bits, gen1_long_errors | 1 000 000, 0 | the same |
| gen1_eye_height_mv / gen1_eye_width_ui | 443.37 / 0.9062 | 441.65 (-0.39 %) / 0.9062 |
| long_ber_log10 / short_ber_log10 (estimates) | -13 695 / -20 311 | -13 659 (0.26 %) / -20 606 (1.45 %) |

Every row of the model bench was met at tt in both runs. Margins at ee3a073 (316dfd5's where
they differ): drift_supply_restore 1 502 word clocks (498 of at most 2 000), drift_temp_restore
1 974 (26 of 2 000), drift_supply_hold and drift_temp_hold 0 (1 code step of at most 1),
model_long_errors, model_short_errors and gen1_long_errors 0 (0 errors of at most 0),
model_long_bits, model_short_bits and gen1_long_bits 0 (1 000 000 bits of at least 1 000 000),
gen1_eye_height 381.6 mV (383.4), gen1_eye_width 0.356 UI (the same), and the stretch rows
model_short_height 968.1 mV (971.5), model_long_ber 13 647 decades (13 683) and model_short_ber
20 594 decades (20 299). The half decks' change moves no figure: the tables are the same within
4.2e-8 of any entry. Every figure that moved, moved by the driver transient: the second part's
34 segments had followed that part's operating point about 20 UI back, where the one deck has
the pattern's own bits. The model's eye heights move by 0.27 to 0.39 % and no eye width moves;
the lane's and short bench's agreement rows compare the model's eye with the transistors'
(model_height_agreement 2.79 % and short_height_agreement 0.62 % at 93ad9a0, limits 20 %), so
their figures move by about 0.3 percentage points (the transistors' eye is not changed by this).
By the rule of docs/convergence-driver-benches.md (each figure within the smaller of a tenth of
its margin and 1 % of its value) every figure above meets it but short_ber_log10, which moves by
1.45 % (to a lower estimated rate, while the eye height fell by 0.32 %): it is an extrapolated
Gaussian tail over the few smallest margins and the edges' slopes at the best delay, a stretch
row 20 594 decades inside its limit. That rule is for a deck's time step; this change is not one
of step, and its figures move by what the two parts had left out (above).

Not settled by either deck: the pads still depend on the deck's lead. A scratch copy of the one
deck with 34 more lead bits (the cycle twice more before the pattern; model/drivertran.py
part_bits(0, parts=1, lead=42), 113 bits, 40.8 ns; 9 600 points, 213.8 s) lay 14.7 mV rms (35 mV
at most) from the one deck's pads over its last 29 bits, and its lookup's level was 0.91092; the
two-part lookup lay 14.3 mV rms from it, the one deck's 10.0 mV rms. The one deck is closer to it
than the two parts were; the cause of the slow settling from the operating point was not traced.

What this saves a CI run (estimated; every count from signoff/tx.toml and the specification's
rows: the stage with the driver transient runs in the model bench and in the fault that reruns
it at three corners each, the lane bench at three and the short bench at tt, ten runs; the
corner's half deck also in the idle, deemph and rl benches at three corners each and the fault
that reruns deemph, 22 runs, 8 at tt, 7 at ss, 7 at ff; the drift conditions' half decks in the
model bench and its fault, six runs): the transient 56 s a run at tt, about 560 s over the ten if
ss and ff save as much (not measured there); the corner's half deck 22 s at tt, 24 s at ss and
-10 s at ff (the scratch decks above), 276 s over the 22; the drift half decks 68 s a run at tt
(measured), about 41 s at ss and 5 s at ff (estimated from the temperatures of their conditions:
100 C like ss, 0 C like ff), about 230 s over the six. In all about 1 060 CPU s (18 CPU minutes)
a CI run, of which the 139 s of the model bench at tt and the scratch decks' figures are
measured.

## Equations

### Replica and comparator (model/replica.py)

R4(side, code, u): four legs of one side at a code with u volts across them.

    rext level:  (vdd - v) / R4(pu, pu_code, vdd - v) = v / rext
    pdn level:   (vdd - v) / R4(pu, pu_code, vdd - v) = v / R4(pd, pd_code, v)
    cmp_out = 1  if  level - ref + offset_v + noise_v n > 0,   n ~ N(0, 1), seeded

A decision taken less than SETTLE_NS = 21.0 ns after a change of the replica's codes, cal_pd or en
raises: after a change of side the newly selected node starts at a rail, and tx_replica's header
(the replica bench's continuous replay at ss, schematic) gives the comparator's input 1.1 mV off
its operating point at three quarters of the handshake's 21.3 ns and within 0.255 mV at the
decision's edge; tx_logic's handshake clocks the comparator 21.33 ns after a change.

From the tables: R4 of the pull-up is a quadratic in u through its four rext points a code (least
squares); R4 of the pull-down a quadratic through three points a code: the half's pull-down at the
operating point (x 32/4) and the two pdn levels (where the pull-down carries the pull-up's
current). Between conditions a figure x is x_c + [x_v(vdd) - x_c] + [x_T(T) - x_c], each part
piecewise linear. The driver's impedance at codes (pu, pd) is read from the half's table the same
way. The pdn check: the computed level must lie within 1 mV + 5 % of its distance from ref of every
simulated off-diagonal level, or the stage fails; at ss the worst point was 1.68 mV off at a level
far from ref (`dctables.simulate` at ss, 2026-12-19), near ref (within 50 mV) 0.35 mV at tt.

settled_codes(vdd, temp, rext, offset): the strongest pull-up code whose rext level (plus the
offset) is below ref, then at it the strongest pull-down code whose pdn (plus the offset) is above
ref: the last code on the weak side, where tx_logic's search settles.

The **nominal** form (for the logic's bench, no corners): per side and condition

    R4 = Rp + (1 + k1 u + k2 u^2) / (Gb + n(code) Gu),   n(code) = (code >> 1) + HALF_UNIT (code & 1)

n(code) is the number of trim units a six-bit code puts on (bits 1..5 the units of weight 1 to 16,
bit 0 the half unit). The values in model/replica.py (NOMINAL) are those fitted by least squares to
the simulated points of the five-bit trim's tt tables (`signoff sim signoff/tx.toml modeldev
--corner tt`, 2026-12-19, where code k was k units); largest error of that fit 2.0 % over every
point, 0.9 % for drops of 0.6 to 1.2 V. They were not refitted on six-bit tables: the trim's base
and whole units are the same devices. HALF_UNIT = 0.52 (pull-up) and 0.50 (pull-down) are fitted
to the odd codes of the six-bit tx_sst_half's own DC half deck (model/dctables.py's half deck on
the six-bit schematic, tt, 1.8 V, 27 C, a scratch run of 2026-12-20: the odd codes' place between
their even neighbours, rms error 0.001), and at the even codes 10..40 this form's zout and that
table's agree within 0.17 %. With 422 ohm and no offset it settles at codes 20 / 17, zout 50.13 /
51.01 ohm; at 640, 380 and 340 ohm (the logic bench's references) at pull-up codes 0, 32 and 58
(model/replica.py at ce481b8, computed).

### Comparator offset and noise

- Offset: the input pair is one instance of sky130_fd_pr__nfet_01v8 w=4 l=0.5 a side; the
  kit's threshold mismatch is sw_mm_vth0 / sqrt(l w mult), sw_mm_vth0 = 3.356 mV um (the kit's
  combined models, models_global.spice), one draw an instance. OFFSET_SIGMA_V = 3.36 mV was
  derived when the pair was written m=4 without mult (2.37 mV a side, one draw for all four
  devices); the pair is now written mult=4 m=4, and the kit gives 1.68 mV for the pair. The model
  keeps 3.36 mV, twice the kit's figure: pessimistic, so the model's figures did not move (its
  comment in model/replica.py says so). The latch's share is left out. The model bench runs its comparator at
  +1 sigma (+3.36 mV), seed 1, so its codes are those of an untrimmed comparator one sigma off. At
  tt the tables' settled codes are 20 / 17 with no offset and 19 / 17 with it; tx_logic, whose
  search settles inside its dead band, holds 20 / 18 there (zout 50.11 / 50.29 ohm; the model
  bench at tt, section "Figures").
- Noise: 0.5 mV rms a decision (NOISE_RMS_V), an estimate: the kT/C of the 1 pF hold capacitors
  is 64 uV a side; the StrongARM pair's thermal noise over its integration is taken as the rest.

### Driver (model/driver.py)

The differential pad voltage of the block transient, D(t) = v(txp) - v(txn), is cut into
segments one UI long on a uniform grid, each from the centre of bit k to the centre of bit k + 1
(so it holds the edge into bit k + 1), 32 samples a UI, and filed under its key (b[k+1], b[k],
b[k-1], b[k-2]) and the window (k + 1) mod 4 of the 4:1 mux that sends bit k + 1 (every one of
the 64 is seen once or twice in the transient: `driver.build_lookup_parts`, d_pad
the mean over its edges). The segments of a key with an edge are aligned at their zero
crossings and averaged over the four windows (the key's shape, from four to eight segments), and
the shape is placed at each window's offset for the edge's polarity: the mean, over the keys of
that polarity, of the window's crossing less the key's mean crossing. A key without an edge is the
mean of its windows. Pad waveforms for any bits are the concatenated segments. The lookup carries
what a linear model would not: edges that depend on the bits before (the legs' AOI gates start
from where the last bit left them), the rising and falling difference, and each window's timing.
(The first version kept each key and window's own mean, from one or two segments; on the
transistor lane's later tt records it read the eye 12 % narrow, the pooled lookup 10 %; at ss it
read PRBS7 245.2 mV / 0.484 UI where the pooled lookup reads 277.1 mV / 0.547 UI.)

De-emphasis with k of 32 legs on the post tap: the post legs follow the post predriver's yb in
the p half and y in the n half, so they add -D of the post stream (the bits one UI later, in the
window of the UI in which it is sent):

    v_pad = alpha D_main - beta D_post,   alpha + beta = 1,   alpha - beta = r_k

r_k: the steady level with k legs opposed over the level with none, solved from the legs' DC
resistance against the voltage across them (the tables) into the channel's DC load (104.7 ohm
long, 101.3 ohm short); 1 - 2k/32 for ideal resistors. At tt, codes 20 / 18, into the long
channel's DC load: k = 11 (the long preset) r_k = 0.3239 (0.3125 for ideal resistors), k = 5 (the
short preset) 0.7016 (0.6875): the legs are more resistive with more voltage across them.

### Link (model/link.py)

    v_far[n] = sum_m v_pad[m] h[n - m] DT      (overlap-add FFT convolution)

Pad waveforms are taken on the long channel; on the short one they are moved by the source and
load ratio (Z_in,short / (Z_s + Z_in,short)) ((Z_s + Z_in,long) / Z_in,long), with Z_s the
half's differential small-signal impedance (Z_hi + Z_lo at the code nearest 50 ohm, 19 at tt:
104.9 ohm at 10 MHz, 97.3 - 16.0j ohm at 1.4 GHz), folded into the short channel's impulse
response.

Eye (as the specification's notes define it): bit k's samples at delays of 1/32 UI; height =
lowest one minus highest zero; width = longest run of delays, within one UI, at which every bit is
on its own side; the best delay the middle of that run. The tests check it against
txlane.measure.compare_bits on the same record.

Noise and jitter (model_waveform with noise = True, and the million-bit runs): each UI boundary's
edge moves by delta_k (normal, 1.0 ps rms, seeded), applied to first order (v - delta dv/dt) to
the segment that holds it; the sampler adds n_k (normal, the stated noise, seeded). The error rate
estimated at the best delay from the noiseless samples s_k and slopes v'_k:

    BER = mean_k Q(|s_k| / sigma_k) (1 - Q for a bit on the wrong side),
    sigma_k^2 = sigma_n^2 + (sigma_t v'_k)^2

an estimate: Gaussian tails taken far beyond the bits simulated.

- Noise sigma_n: the driver's thermal noise at the pads, differential: sqrt(2) x the half's
  output noise at its pad (devices and the 50 ohm load, 10 MHz to 3 GHz, the small-signal deck at
  the corner): 0.048 mV rms at tt (the five-bit trim's stage gave 0.054 at ss and 0.047 at ff),
  taken to the far end unattenuated (conservative: the channel loses most of it). The receiver's
  own noise is not the IP's and is not in it.
- Jitter sigma_t: 1.0 ps rms of the transmit edges, an assumption: the four 750 MHz phases come
  from outside the IP (the bench's sources are ideal), and a clock source for a 3 Gb/s lane with
  its buffers is taken at 1 ps rms. The driver's own pattern-dependent timing is in the lookup,
  not in this figure.

### 1.5 Gb/s (model/gen1.py)

tx_logic's gen1 mode sends every bit of the word source twice through the 3 Gb/s lane, with the
Gen1 preset on the post tap. The model does the same and nothing more: source bits b_j (PRBS31
from the all-ones seed) become the lane's bits

    c_2j = c_2j+1 = b_j

and c goes through the 3 Gb/s driver lookup with the Gen1 setting and the long channel
(`bench.far_waveform`). The post tap stays one 3 Gb/s UI late, so after a change of b the first
half of the new bit is at the full level (alpha + beta) and the second half at the de-emphasised
one (alpha - beta); a run of equal bits stays de-emphasised.

A 1.5 Gb/s UI is 2 S = 64 samples of the model's grid (10.4 ps, as at 3 Gb/s). Bit j covers c_2j
and c_2j+1 and is taken at sample (j + 1) 64 + D, so the eye is the link's eye on a grid of 64
samples a bit: height at the best delay (lowest one minus highest zero), width the longest run of
delays within one 1.5 Gb/s UI at which every bit is on its own side of 0 V, over 64, in 1.5 Gb/s
UI. Bits are counted at 1.5 Gb/s: 750 source bits left out from idle (500 ns, the 1,500 UI of the
3 Gb/s runs), 1,000,000 compared, 64 after. Noise and jitter as at 3 Gb/s: 1.0 ps rms on every
3 Gb/s UI boundary (also those inside a doubled bit, where only the post tap changes), the stated
noise at the sampler, one generator seeded with the 3 Gb/s runs' seed, at the noiseless eye's best
delay. The error-rate estimate is kept in model_stage.json (no row). The tests
(tests/test_model_gen1.py) check the doubling, the post tap's two levels within a doubled bit,
bits and errors counted at 1.5 Gb/s, and the eye of a known pulse in 1.5 Gb/s UI.

Cost at one corner: two syntheses and two convolutions of 2,001,628 bits of 3 Gb/s (64 million
samples), twice a 3 Gb/s million-bit run's, and the eye's scans over 1.5 Gb/s delays: 62 s of
wall time, 61 s of CPU, one thread, a peak of 3.7 GB resident for the whole process (`gen1.run`
alone on the ff stage folder of a model bench run, model code of commit 27e8806, five-bit trim,
2026-12-20).

### Calibration and drift runs (model/bench.py, model/drift.py)

tx_logic on table_comparator at the corner (rext 422 ohm, offset +3.36 mV, noise 0.5 mV, seed 1):
- power-up: 1,500 word clocks; the codes are the driver's pu, pd at the end, after cal_done with
  no time-out and no unreachable flag; LINK.send written at word clock 1,000 (after cal_done) and
  200 PRBS7 words captured from the first data word, PRBS7 from its first bit (for the lane);
- supply steps: the corner's supply, calibration, then at word clock 2,000 a step to +5 % (one
  run) and to -5 % (another) in 1 ns, 8,000 word clocks after;
- temperature ramps: 0 C (or 100 C) from the start, calibration, then from word clock 2,000 a
  linear ramp to 100 C (or 0 C) over 1 ms (93,750 word clocks), 8,000 word clocks after.

Figures (model/drift.py, as the specification's notes define them): supply_restore_clocks, word
clocks from the step until both impedances lie within 50 ohm +-10 % and each code within one
step of its value at the end of the run, and stay so; supply_code_span, the largest max - min of
either code from there to the end; temp_restore_clocks, the longest run of word clocks (from the
start of the ramp to the end) in which either code is more than one step from the code that
calibration settles at for the present temperature, or an impedance is outside 50 ohm +-10 %;
temp_code_span, after the ramp. The pull-up's settled code is a fresh calibration's; the
pull-down is calibrated against the pull-up (the replica's pull-down pair balances against the
pull-up code), so its settled code is the one calibration settles at against the pull-up that the
driver holds. (Against a fresh calibration's pull-up instead, the ramp 100 -> 0 C at tt counted
14,934 word clocks: tx_logic holds the pull-up one step strong inside its dead band, and the
pull-down it settles at against that pull-up lies two steps from the fresh pair's, with both
impedances inside 45 to 55 ohm throughout.) Each figure is the worse of its two runs.

## What the model leaves out

- The driver's memory beyond two bits before the edge; longer history (the lossy line's slow
  input-impedance tail at the pad) is averaged into the lookup. It is not a few mV: in the one
  deck of 79 bits at tt (`signoff sim signoff/tx.toml model --corner tt` at 68999e1) the four
  passes of the cycle differed at their bits' centres by up to 32 mV of a 0.9 V pad level (the
  first pass, nearest the deck's start, lowest at its start), and a part that starts from its own
  operating point 9 bits before the same bits differs from the one deck's second pass by 47 mV at
  its first segment, by 2 mV at its last (scratch decks of the five-bit trim at codes 9 / 8).
- The post tap's own path: the post mux and predriver are taken to behave as the main ones one
  UI later (the same cells); opposed legs only through the DC ratio r_k, not their dynamics.
- tx_mux16to4 and tx_div4 (as clock loads only) and their timing; the streams are ideal in time.
- Mismatch between legs, halves and windows' devices; supply and ground noise; crosstalk; the
  replica's settling (a decision sooner than SETTLE_NS, 21.0 ns, after a change fails instead), kickback and
  metastability; the divider's settling; the comparator latch's offset share.
- The link at other supplies or temperatures than the corner's (the drift runs use the DC tables
  only).
- The short channel's pad waveforms are moved from the long channel's by a small-signal source
  impedance taken at one code (the one nearest 50 ohm).
- The transistor lane's own start: the model's driver turns on from 0 V differential into bit 0
  with half an edge (the lane's segments raise en just before their first word); the first 16
  bits of a segment, which the lane skips, carry what differs.

## Validation

The lane bench and the short bench compare the model with the transistors on the same bits at
every sign-off run (rows model_height_agreement, model_width_agreement and their short-channel
pair; the README's results name the run). Checks of the model's own parts:

- In sample: the block's own far end against the model on the bits it sent (`block_check` of
  the stage), after the first 14 UI of each part: 26.1 mV rms, 92.1 mV at most, at tt (the model
  bench at tt at ce481b8, section "Figures"). Each part
  starts from its own operating point, so its first bits weigh more than in one deck of 79 bits
  sending the cycle four times.
- The comparator model against the transistor replica: at tt the six-bit tables' settled codes
  with no offset, 20 / 17, are the replica bench's search's at tt (tx_replica's header, the
  replica bench at 5144e58); at ss and ff the six-bit tables were not compared so.
- Five-bit trim, not rerun on six bits (codes 0..31): out of sample at ss, a separate block
  transient of the same driver at codes 25 / 25 with post 8/32 on 120 PRBS7 bits
  (`drivertran.deck(..., post=8)`, 2026-12-19, commit not recorded) against the model of the ss
  stage at codes 24 / 25, post 0: far-end eye over 96 bits 261.0 mV / 0.672 UI (transistors,
  compare_bits) and 273.5 mV / 0.688 UI (model), 4.8 % and 2.4 % apart; far-end difference 9 to
  12 mV rms once settled. A linear model (each segment the least-squares linear function of its
  four bits, windows averaged) from the ss record gave 312.1 mV / 0.688 UI on PRBS7 with post 8
  where the lookup gave 277.1 mV / 0.547 UI on the same bits (three segments of 96 bits, idle
  start): 13 % and 26 % higher (docs/failures, model-linear-driver).

## Figures

The model rows at every corner are in the README's results table, from the sign-off run that it
names. The model bench at tt on this branch (`GOSTEADY_MODEL_JOBS=2 signoff sim signoff/tx.toml
model --corner tt -j 2` at ce481b8; model; tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv their
extracted layouts from `make extract`, the other blocks their schematics), beside the same bench
at 5fbf61f, before the decks' source times were printed at full precision:

| figure | 5fbf61f | ce481b8 |
|---|---|---|
| codes (tx_logic on the model at power-up, comparator +1 sigma), pu / pd | 20 / 18 | 20 / 18 |
| zout_pu / zout_pd at those codes (model, tables) | 50.11 / 50.29 ohm | the same |
| supply_restore_clocks (worse of +5 % and -5 %) | 498 (+5 %: 446) | 498 |
| supply_code_span | 1 | 1 |
| temp_restore_clocks (worse of 0 -> 100 C and 100 -> 0 C) | 26 (0 -> 100 C: 0) | 26 |
| temp_code_span | 1 | 1 |
| long_bits / long_errors (PRBS31, long preset 11, noise and jitter) | 1,000,000 / 0 | 1,000,000 / 0 |
| short_bits / short_errors (PRBS31, short preset 5) | 1,000,000 / 0 | 1,000,000 / 0 |
| long_ber_log10 / short_ber_log10 (estimates) | -7525 / -19830 | -7570 / -19780 |
| short_eye_height_mv (noise and jitter zero) | 1032.0 | 1031.9 |
| long channel PRBS31 eye, noise and jitter zero (not a row) | 383.7 mV / 0.8125 UI | 382.9 mV / 0.8125 UI |
| short channel PRBS31 eye width (not a row) | 0.906 UI | 0.906 UI |
| gen1_long_bits / gen1_long_errors | 1,000,000 / 0 | 1,000,000 / 0 |
| gen1_eye_height_mv / gen1_eye_width_ui | 443.8 / 0.8906 | 443.8 / 0.8906 |
| stated noise at the sampler (differential, from the pads) | 0.048 mV rms | 0.048 mV rms |
| block check: far-end rms / largest difference, in sample | 26.04 / 91.7 mV | 26.10 / 92.1 mV |

The error-rate figures are estimates (Gaussian tails of a 0.05 mV noise and 1 ps of jitter taken
over the worst margins of a million bits), not counts; the counts are the errors of the million
bits simulated with that noise and jitter.

## Earlier six-bit runs (a record; other notes cite them)

Before the runs of section "Figures", the six-bit stage ran as follows; their figures stand for
those commits only.

- A scratch run at tt (`benches/lane/lane.py --bench model` run directly, not through signoff, at
  commit 5457b31, code of 2000693; the kit's tt header of a `signoff sim` folder; a scratch
  netlist of the schematics, with a scratch six-bit copy of tx_replica, since the six-bit
  tx_replica was not yet committed; GOSTEADY_MODEL_JOBS=2; 864 s wall): codes 19 / 17 (20 / 17
  with no offset), zout 50.62 / 51.00 ohm; supply_restore_clocks 418, temp_restore_clocks 1191,
  spans 1 and 0; with the codes held, a 5 % supply step moves them 2 to 4 steps (pull-up) and 1
  to 2 (pull-down); one step is 0.51 ohm (pull-up 19 to 20) and 0.72 ohm (pull-down 17 to 18),
  and the comparator's level steps by 5.5 mV (rext) and 8.1 mV (pdn) a code there.
- The same at ss (commit 44903c6, code of 2000693; 632 s wall): codes 48 / 51, zout 51.26 /
  51.27 ohm; supply_restore_clocks 4230 (+5 % step; docs/failures/logic-restore-boundary-noise.md),
  the -5 % step moving the pull-up 48 -> 56 (8 steps, no cal_stuck); temp_restore_clocks 921.
- With the watchdog's probe rule (`GOSTEADY_MODEL_JOBS=3 signoff sim signoff/tx.toml model
  --corner C`; tx_sst_half extracted; ss at 335a0ab, tt at af4255c): supply_restore_clocks 630
  (ss) and 526 (tt), temp_restore_clocks 24 and 16, supply_code_span 1 and 1, temp_code_span 0
  and 1; codes 48 / 51 and 19 / 17.

## The circuit fault on a model row

circuit_replica_divider_segment (signoff/tx.toml and its patch in tests/faults/): one segment of tx_replica's half-supply divider, in the lower arm, 37.5 um long instead of
87.5 um, so that ref sits below half the supply. tx_logic calibrates on that reference: the
pull-up settles weak, above 55 ohm, and the drift runs never see both impedances within 50 ohm
+-10 % after the supply step, so drift_supply_restore counts the whole 8,000 word clocks after
it. The model bench on a copy of ce481b8 with the patch applied (`GOSTEADY_MODEL_JOBS=1 signoff
sim signoff/tx.toml model --corner C -j 1`; model; the same netlists as in section "Figures",
with the patched tx_replica):

| corner | ref / vdd | codes pu / pd (tx_logic on the model) | zout_pu / zout_pd there (tables) | drift_supply_restore (at most 2,000) | the other rows that missed |
|---|---|---|---|---|---|
| tt | 0.4623 | 10 / 16 | 57.44 / 51.78 ohm | 8,000 word clocks (both steps) | drift_supply_hold 3 steps, drift_temp_restore 101,756 word clocks |
| ss | 0.4625 | 26 / 49 | 58.42 / 51.79 ohm | 8,000 word clocks (both steps) | drift_supply_hold 6 steps, drift_temp_restore 101,756 word clocks |
| ff | 0.4623 | 2 / 6 | 56.71 / 51.12 ohm | 8,000 word clocks (both steps) | drift_temp_restore 101,756 word clocks |

Unpatched at tt, ref / vdd is 0.5001, the codes 20 / 18 (50.11 / 50.29 ohm) and
drift_supply_restore 498 word clocks (section "Figures"). At ff the weakest pull-up code, 0, is
60.86 ohm: the slip leaves the calibration a code to settle at there, 4 ohm stronger. A first
choice of the
slip, the lower arm a whole segment short, stopped the bench at ff before any figure
(docs/failures/model-fault-reference-range.md).
