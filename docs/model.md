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
process, started as soon as its inputs are known and run side by side (model/decks.py): at most
`jobs()` at once in a bench, $GOSTEADY_MODEL_JOBS or else 4 (CI runs on 8 cores and the sign-off
tool runs two benches at once in its faults stage; a shared machine sets its own count), the
decks on the way to the codes and the driver transient before the drift conditions' tables;
every static level and clock from a DC, pulse or PWL source through a kit standard cell
(sky130_fd_sc_hd__buf_2, inv_2, clkinv_4), each block loaded by its next stage. Each run folder
gets a `.spiceinit` with `set ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue` and
`set num_threads=1`, lines of the start-up file that the sign-off tool gives every command bench
(one in the run folder replaces the tool's): the first two make the devices drawn with nf > 1
read w as their total width, as in sign-off, and with them the kit's subcircuit expansion of two
tx_sst_half took 3.6 s instead of 66 s (it grows with the square of the instances otherwise;
scratch decks in /work/runs/model/exp, tt).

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
   its own decks: one half deck (16 sweeps) and two replica decks (the 16 sweeps at pu = pd, and
   the 16 of the pull-down's second level followed at the corner by the 19 check levels: the
   replica's DC levels depend a little on what the deck solved before, and the check levels in a
   deck of their own came out up to 2.3 mV lower, docs/failures/model-dc-deck-history.md).
   tx_replica turns off the side that cal_pd does not select, so the replica decks sweep each
   pu = pd block twice, with cal_pd = 0 for the rext levels and the pull-up's current and with
   cal_pd = 1 for pdn, and the other blocks (pdn alone) with cal_pd = 1 (`dctables.sweeps_of`,
   `merge_sweeps`); a pdn taken with cal_pd = 0 would read vdd (the pair's pull-down off).
   Fifteen DC decks at tt (twelve at ss and ff), three for the corner's own condition, each from
   a fresh load (a few seconds); at tt (2662751) every table of every condition was, to the
   last digit, the one deck's of 68999e1 (one earlier run was not: docs/failures,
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
     lie PAIR_SHIFT apart, (40, 28) and (40, 52), are read as second pdn levels and not as checks
     (as on the five-bit trim, where (20, 14) and (20, 26) were). Thirty-two sweeps a deck.
   - A small-signal deck: one half at the code nearest 50 ohm on both sides (from the table
     just made) driving high and low, the pad's impedance with an AC current into it
     (Z = Z_s || 50 ohm) from 10 MHz to 48 GHz, and its output noise (devices and load)
     integrated from 10 MHz to 3 GHz (no KLU: it breaks .noise).
2. **Block transient** (model/drivertran.py): four 750 MHz phases from pulse sources through
   sky130_fd_sc_hd__clkinv_4 into the four tx_clkbuf, c0/c0b loaded with 41 fF of MIM for the
   clock pins of tx_div4 and tx_mux16to4 (9 fF and 32 fF, their headers' figures); the two
   tx_mux4to1 on streams from PWL sources through sky130_fd_sc_hd__inv_2 with the 20 fF of wire
   that tx_mux16to4 puts on each output, each stream changing in the middle of the window two
   before its own; the two tx_predrv; the two tx_sst_half wired as in circuits/tx_lane.spice at
   the codes that tx_logic found on the model, every leg on the main tap; the long channel and
   its termination. 17 bits (a de Bruijn sequence of order 4 and one more bit) sent four times,
   so that every 4-bit pattern falls in every one of the four windows: every key and window of
   the lookup once or twice (64 of them in 68 segments). The four times round are two decks run
   side by side, each from its own operating point, the cycle twice in each: 8 bits before and 3
   after (45 bits, 18.1 ns), and 10 before, so that its first bit falls in window 2, and 3 after
   (47 bits, 18.8 ns). Every segment follows at least the same eight bits as in one deck of 79
   bits (29.5 ns) that sent the cycle four times over. Each deck saves only the nine vectors
   that the stage reads.
3. **Channels** (model/channel.py): benches/channels/long.spice and short.spice with term.spice,
   the pads held by two antiphase voltage sources: H(f) = V_far,diff / V_pad,diff by AC on a
   2.5 MHz grid to 48 GHz (the DC point from an operating point), the impulse response h by
   inverse FFT on a 10.42 ps grid (400 ns long), the input impedance, and the DC load. The same
   deck's step transient (20 ps rise, 20 ns) is checked against the running sum of h: largest
   difference 0.08 % of the final value on the long channel and 0.61 % on the short
   (`channel.simulate`, 2026-12-19; the stage refuses more than 2 %).

Cost at one corner, before and after the decks ran side by side (`time signoff sim
signoff/tx.toml model --corner tt` and `... short --corner tt`, 2026-12-20, on this shared 8-core
machine with three cores for the run and a load of 4 to 11 from other runs, so that the times
move by tens of percent from run to run; the seconds of a deck are ngspice's own elapsed time;
after the change with GOSTEADY_MODEL_JOBS=3):

| part | model bench, 68999e1 | model bench, 2662751 | short bench, 68999e1 | short bench, 6593641 |
|---|---|---|---|---|
| DC tables at the corner, small-signal deck, tx_logic's codes | 223 s (one half deck of 68 s beside one replica deck of 216 s, every condition) | 58 s (half 16 s, replica 34 s and 57 s, side by side) | 191 s (half 44 s beside replica 177 s) | 62 s (half 15 s, replica 29 s and 59 s, side by side) |
| driver transient | 465 s (one deck, 79 bits, 1.62 GB) | 311 s and 311 s, side by side (two parts, 45 and 47 bits, 1.29 GB each) | 581 s, beside the short deck's 433 s | 297 s and 274 s, beside the short deck's 302 s |
| drift conditions' tables, drift runs | in the DC tables; drift runs 13 s beside the transient | 12 decks, 315 s in all, in the third slot beside the transient, ending with it; drift runs 15 s | none | none |
| million-bit runs and the summary | 89 s | 78 s | none | none |
| whole bench | 13 min 17 s | 8 min 11 s | 13 min 22 s | 6 min 21 s |

A second run of the model bench at 717681a (the .spiceinit written in one step, a load of 4 to
7) took 7 min 11 s, the bench 418 s of it, with every DC table of every condition and every
printed figure the same as at 2662751. The bench's simulations took 773 s of CPU before and 986 s
after (`lane.py`'s own count): the
two parts each repeat the lead bits and the start from an operating point. The million-bit runs
(PRBS31 through each channel, one after the other, 45 to 83 s each on this machine) are now the
model bench's largest part after the transient. The lane bench
(`make lane CORNER=tt` at 6593641 with GOSTEADY_MODEL_JOBS=1, the model's decks one at a time
beside the three segments) took 26 min 41 s, its segments 1 446 s or less of wall time each; the
model stage's transient is not on its critical path.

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
and whole units are the same devices, and the six-bit tables of the replica have not been
simulated (tx_replica on this base still has five code bits). HALF_UNIT = 0.52 (pull-up) and 0.50
(pull-down) are fitted to the odd codes of the six-bit tx_sst_half's own DC half deck
(model/dctables.py's half deck on the six-bit schematic, tt, 1.8 V, 27 C, a scratch run of
2026-12-20: the odd codes' place between their even neighbours, rms error 0.001), and at the even
codes 10..40 this form's zout and that table's agree within 0.17 %. It gives codes 20 / 17 at tt
with 422 ohm and no offset (the five-bit form gave 10 / 8: 10 and 8.5 units), zout 50.13 /
51.01 ohm, and codes 0, 32 and 58 at 640, 380 and 340 ohm (the logic bench's references).

### Comparator offset and noise

- Offset: the input pair is one instance of sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 a side; the
  kit's threshold mismatch is sw_mm_vth0 / sqrt(l w mult), sw_mm_vth0 = 3.356 mV um (the kit's
  combined models, models_global.spice), one draw an instance: 2.37 mV a side, sigma 3.36 mV for
  the pair (OFFSET_SIGMA_V). The latch's share is left out. The model bench runs its comparator at
  +1 sigma (+3.36 mV), seed 1, so its codes are those of an untrimmed comparator one sigma off; at
  tt that moves the pull-up from 10 to 9 (zout_pu 51.2 ohm).
- Noise: 0.5 mV rms a decision (NOISE_RMS_V), an estimate: the kT/C of the 1 pF hold capacitors
  is 64 uV a side; the StrongARM pair's thermal noise over its integration is taken as the rest.

### Driver (model/driver.py)

The differential pad voltage of the block transient, D(t) = v(txp) - v(txn), is cut into
segments one UI long on a uniform grid, each from the centre of bit k to the centre of bit k + 1
(so it holds the edge into bit k + 1), 32 samples a UI, and filed under its key (b[k+1], b[k],
b[k-1], b[k-2]) and the window (k + 1) mod 4 of the 4:1 mux that sends bit k + 1 (every one of
the 64 is seen once or twice, over the transient's two parts: `driver.build_lookup_parts`, d_pad
the mean over the edges of both). The segments of a key with an edge are aligned at their zero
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
long, 101.3 ohm short); 1 - 2k/32 for ideal resistors. At tt, codes 9 / 8, k = 8: r_k = 0.5157
(0.5 for ideal resistors: the legs are more resistive with more voltage across them).

### Link (model/link.py)

    v_far[n] = sum_m v_pad[m] h[n - m] DT      (overlap-add FFT convolution)

Pad waveforms are taken on the long channel; on the short one they are moved by the source and
load ratio (Z_in,short / (Z_s + Z_in,short)) ((Z_s + Z_in,long) / Z_in,long), with Z_s the
half's differential small-signal impedance (Z_hi + Z_lo at the code nearest 50 ohm, 10 at tt:
103.5 ohm at 10 MHz, 98.4 - 10.9j ohm at 1.4 GHz), folded into the short channel's impulse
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
  the corner): 0.048 mV rms at tt, 0.054 at ss, 0.047 at ff, taken to the far end unattenuated
  (conservative: the channel loses most of it). The receiver's own noise is not the IP's and is not in it.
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
alone on the ff stage folder of the run below, model code of commit 27e8806, 2026-12-20).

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
  its first segment, by 2 mV at its last (scratch decks at codes 9 / 8).
- The post tap's own path: the post mux and predriver are taken to behave as the main ones one
  UI later (the same cells); opposed legs only through the DC ratio r_k, not their dynamics.
- tx_mux16to4 and tx_div4 (as clock loads only) and their timing; the streams are ideal in time.
- Mismatch between legs, halves and windows' devices; supply and ground noise; crosstalk; the
  replica's settling (a decision sooner than 5 ns after a code change fails instead), kickback and
  metastability; the divider's settling; the comparator latch's offset share.
- The link at other supplies or temperatures than the corner's (the drift runs use the DC tables
  only).
- The short channel's pad waveforms are moved from the long channel's by a small-signal source
  impedance taken at one code (the one nearest 50 ohm).
- The transistor lane's own start: the model's driver turns on from 0 V differential into bit 0
  with half an edge (the lane's segments raise en just before their first word); the first 16
  bits of a segment, which the lane skips, carry what differs.

## Validation

- Out of sample, ss (the hardest corner): a separate block transient of the same driver at codes
  25 / 25 with post 8/32 on 120 PRBS7 bits (`drivertran.deck(..., post=8)`, the deck of this
  module with eight legs on the post tap; run folder /work/runs/model/val_ss, 2026-12-19) against
  the model of the ss stage (its de Bruijn transient at codes 24 / 25, post 0): far-end eye over
  96 bits 261.0 mV / 0.672 UI (transistors, compare_bits) and 273.5 mV / 0.688 UI (model), 4.8 %
  and 2.4 % apart; far-end difference 9 to 12 mV rms once settled.
- Against the transistor lane at tt: the segment records of two lane runs (benches/lane/lane.py,
  three idle-started segments of 96 compared bits, post 8, codes 9 / 8, the PRBS7 words tx_logic
  sent on the model; measured here with txlane.measure.compare_segments on the same bits) and the
  model of the tt stage on those bits: the later run (/work/runs/lane/tt_run1, 2026-12-19 07:27)
  337.9 mV / 0.781 UI for the transistors, 342.1 mV / 0.703 UI for the model (+1.2 %, -10.0 %);
  an earlier deck of the lane (/work/runs/lane/dev/tt_full) 318.6 mV / 0.734 UI (+7.4 %, -4.3 %).
  The model's closed span at the crossing is two to four 1/64-UI phases wider than the
  transistors', on both sides, with the same slopes: about 10 ps more spread of the crossings.
  Both lane runs raised en with the data, so their compared bits were sent while the driver was
  still turning on (docs/failures/lane-driver-turn-on.md); the lane bench now starts with the
  driver on, and its own comparison with the model is in the datasheet.
- A linear model (each segment the least-squares linear function of its four bits, windows
  averaged) from the ss record gives 312.1 mV / 0.688 UI on PRBS7 with post 8 where the lookup
  gives 277.1 mV / 0.547 UI on the same bits (three segments of 96 bits, idle start): 13 % and 26 %
  higher (docs/failures, model-linear-driver).
- In sample: the block's own far end against the model on the bits it sent (`block_check` of
  the stage), after 14 UI of each part: 21.9 mV rms, 64.9 mV at most, at tt (2662751, the model
  bench above; each part starts from its own operating point, so its first bits weigh more than
  in the one deck of 79 bits: `block_check` of that deck's record at 68999e1 gives 16.6 mV rms
  against this lookup, a scratch computation, and the bench gave 15.1 mV against its own
  lookup). Not rerun at ss and ff since the change.
- The comparator model against the transistor replica: the codes at tt with no offset, 10 / 8,
  are the replica bench's search's at tt (README results); at ss and ff the tables' settled codes
  without offset, 25 / 25 and 3 / 2, are too.

## Six-bit codes: the model stage at tt, a scratch run

`benches/lane/lane.py --bench model` by hand at commit 5457b31 (its code that of 2000693; the commits
between change documents only; SIGNOFF_CORNER tt, 1.8 V, 27 C;
SIGNOFF_HEADER the kit's typical header of a `signoff sim` folder; GOSTEADY_MODEL_JOBS=2;
SIGNOFF_NETLIST a scratch netlist of the worktree's schematics of every block with tx_sst_half's
six-bit schematic, and, in place of tx_replica, a scratch copy of the five-bit tx_replica with
its leg replaced by the six-bit tx_sst_half_leg and the decode given bit 5, since the six-bit
tx_replica had not been committed; model; schematic, scratch run; 864 s wall):

| figure | tt |
|---|---|
| codes (tx_logic on the model at power-up, comparator +1 sigma), pu / pd | 19 / 17 (20 / 17 with no offset) |
| zout_pu / zout_pd at those codes (model, tables) | 50.62 / 51.00 ohm |
| supply_restore_clocks (worse of +5 % and -5 %) | 418 (+5 %: 378) |
| supply_code_span | 1 |
| temp_restore_clocks (worse of 0 -> 100 C and 100 -> 0 C) | 1191 |
| temp_code_span | 0 |
| long_bits / long_errors | 1,000,000 / 0 |
| short_bits / short_errors | 1,000,000 / 0 |
| long_ber_log10 / short_ber_log10 (estimates) | -7699 / -22180 |
| short_eye_height_mv | 1026 |
| gen1_long_bits / gen1_long_errors | 1,000,000 / 0 |
| gen1_eye_height_mv / gen1_eye_width_ui | 441.4 / 0.906 |

With the codes held at (19, 17) the same tables give the driver's impedance 53.28 / 59.61 ohm at
100 C, 49.62 / 48.09 ohm at 0 C, 52.20 / 52.30 ohm at 1.71 V and 49.43 / 49.94 ohm at 1.89 V; a
step is 0.51 ohm (pull-up 19 to 20) and 0.72 ohm (pull-down 17 to 18), so the pull-up moves a
step in about 14 C and the pull-down in about 6 C, and a 5 % supply step moves them 2 to 4 steps
and 1 to 2. In the four drift runs no code reverses its direction once: the pull-up goes 18 -> 24
and back in 6 steps, the pull-down 14 -> 30 and back in 16, the supply steps move each code one
way to its new value and the codes then stay over the 8,000 word clocks after it (21 watchdog
checks). The comparator's level steps by 5.5 mV (rext, pull-up 19) and 8.1 mV (pdn, pull-down
17) a code at the held codes, 11 and 16 times the stated noise.

The same scratch run at ss (commit 44903c6, code of 2000693; SIGNOFF_CORNER ss, 1.71 V, 100 C,
the kit's ss header; the same scratch netlist; model; schematic, scratch run; 632 s wall): codes
48 / 51 (50 / 51 with no offset), zout 51.26 / 51.27 ohm; supply_restore_clocks = 4230, above the
specification's 2,000 (+5 % step; docs/failures/logic-restore-boundary-noise.md: the end codes
the row measures from lie on a boundary within the comparator's noise), supply_code_span 1;
temp_restore_clocks 921, temp_code_span 0; long and short 1,000,000 bits with no error
(long_ber_log10 -7696, short_ber_log10 -21320), short_eye_height_mv 965.5; gen1 1,000,000 bits
with no error, eye 413.3 mV / 0.891 UI. The -5 % step moves the pull-up 48 -> 56 (8 steps, inside
WATCH_SPAN = 12, no cal_stuck: the slip of docs/failures/logic-watch-span-supply-step.md does not
recur here) and the pull-down 51 -> 57. ff was not run.

## Six-bit codes: the model stage with the watchdog's probe rule (signoff sim)

`GOSTEADY_MODEL_JOBS=3 signoff sim signoff/tx.toml model --corner C` (model; tx_sst_half its
extracted six-bit layout from `make extract`, tx_replica the six-bit schematic with its unselected
side off, the other blocks their schematics; the replica decks with cal_pd = 0 for the rext levels
and cal_pd = 1 for pdn; tx_logic with the probe rule, docs/logic.md). ss at commit 335a0ab
(1,587 s wall, 3,472 s of simulation CPU); tt at commit af4255c (the code of 335a0ab; 1,572 s
wall, 3,673 s CPU):

| figure | tt | ss |
|---|---|---|
| codes (tx_logic on the model at power-up, comparator +1 sigma), pu / pd | 19 / 17 | 48 / 51 |
| zout_pu / zout_pd at those codes (model, tables) | 50.62 / 51.00 ohm | 51.27 / 51.29 ohm (the corner's half deck alone, a scratch run on the same netlist and the kit's ss header) |
| supply_restore_clocks (worse of +5 % and -5 %) | 526 | 630 |
| supply_code_span | 1 | 1 |
| temp_restore_clocks (worse of 0 -> 100 C and 100 -> 0 C) | 16 | 24 |
| temp_code_span | 1 | 0 |
| long_bits / long_errors | 1,000,000 / 0 | 1,000,000 / 0 |
| short_bits / short_errors | 1,000,000 / 0 | 1,000,000 / 0 |
| long_ber_log10 / short_ber_log10 (estimates) | -7473 / -19680 | -6382 / -20250 |
| short_eye_height_mv | 1027 | 955 |
| gen1_long_bits / gen1_long_errors | 1,000,000 / 0 | 1,000,000 / 0 |
| gen1_eye_height_mv / gen1_eye_width_ui | 441.6 / 0.8906 | 413.1 / 0.8906 |

At ss supply_restore_clocks was 4,230 before the probe rule (the scratch run below, on a scratch
six-bit replica with both sides on, schematic tx_sst_half): a late watchdog move of the pull-up by
one step took the pull-down two. With the rule the row is 630 word clocks. At tt the codes and
zout are those of the scratch run below (19 / 17, 50.62 / 51.00 ohm); supply_restore_clocks 526
(418 there) and temp_restore_clocks 16 (1,191 there); temp_code_span is 1 at tt (0 there), at the
row's limit of one step. ff was not run in this
round (the stage takes about 26 minutes a corner here, three decks at once).

## Figures at each corner

These figures are of the five-bit trim (codes 0..31, one unit a step) and of the model and RTL of
that trim; the six-bit stage's figures at tt and ss are in the section "Six-bit codes: the model
stage with the watchdog's probe rule" above (ff not yet run on six bits). On six bits the codes
are about twice these.

From `signoff sim signoff/tx.toml modeldev --corner CORNER` (the stage, full = True; model; DC
tables and block transient of the corner's schematic), 2026-12-19:

| figure | tt | ss | ff |
|---|---|---|---|
| codes (tx_logic on the model at power-up), pu / pd | 9 / 8 | 24 / 25 | 3 / 3 |
| zout_pu / zout_pd at those codes (model, tables) | 51.20 / 51.78 ohm | 51.26 / 51.51 ohm | 50.93 / 51.13 ohm |
| supply_restore_clocks (worse of +5 % and -5 %) | 307 | 342 | 0 |
| supply_code_span | 1 | 0 | 1 |
| temp_restore_clocks (worse of 0 -> 100 C and 100 -> 0 C) | 629 | 84 | 201 |
| temp_code_span | 0 | 0 | 0 |
| long_bits / long_errors (PRBS31, long preset 8, noise and jitter) | 1,000,000 / 0 | 1,000,000 / 0 | 1,000,000 / 0 |
| short_bits / short_errors (PRBS31, short preset 2) | 1,000,000 / 0 | 1,000,000 / 0 | 1,000,000 / 0 |
| long_ber_log10 (estimate) | -4397 | -1570 | -5148 |
| short_ber_log10 (estimate) | -15531 | -12400 | -27916 |
| short_eye_height_mv (noise and jitter zero) | 999.2 | 945.2 | 1094.7 |
| long channel PRBS31 eye, noise and jitter zero (not a row) | 252.1 mV / 0.594 UI | 182.7 mV / 0.438 UI | 277.3 mV / 0.656 UI |
| short channel PRBS31 eye width (not a row) | 0.875 UI | 0.719 UI | 0.906 UI |
| stated noise at the sampler (from the corner's pads) | 0.048 mV rms | 0.054 mV rms | 0.047 mV rms |
| block check: far-end rms difference, in sample | 14.9 mV | 15.4 mV | 15.2 mV |
| the stage's wall time on this shared machine | 416 s | 381 s | 553 s |

### 1.5 Gb/s (model.gen1_* figures)

From `signoff sim signoff/tx.toml model --corner CORNER` at commit 27e8806, 2026-12-20 (five-bit trim; model; DC
tables and block transient of the corner's schematic; PRBS31 at 1.5 Gb/s, each bit twice, long
channel, Gen1 preset 10 of 32; errors with the stated noise and jitter, the eye with both zero;
width in 1.5 Gb/s UI):

| figure | tt | ss | ff |
|---|---|---|---|
| codes (tx_logic on the model at power-up), pu / pd | 9 / 8 | 24 / 25 | 3 / 3 |
| gen1_long_bits (counted at 1.5 Gb/s) | 1,000,000 | 1,000,000 | 1,000,000 |
| gen1_long_errors | 0 | 0 | 0 |
| gen1_eye_height_mv | 435.3 | 407.1 | 464.2 |
| gen1_eye_width_ui | 0.8906 | 0.8438 | 0.8906 |
| the bench's wall time on this shared machine (the whole model bench) | 961 s | 669 s | 1258 s |

The ss figures equal the sweep's line for setting 10 (docs/presets.md), from the same code on
another run of the same stage.

The error-rate figures are estimates (Gaussian tails of a 0.05 mV noise and 1 ps of jitter taken
over the worst margins of a million bits), not counts; the counts are the errors of the million
bits simulated with that noise and jitter. All four drift figures lie within the specification's
2,000 word clocks and one step at every corner.
