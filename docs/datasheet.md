# gosteady-sst-tx datasheet (schematic and model)

A 3 Gb/s NRZ host transmitter lane for SKY130 in the style of SATA Gen2 (no compliance with any
standard is claimed): quarter-rate CMOS serialiser, inverter predrivers and a source-series-
terminated driver of 32 res_high_po legs per side whose output impedance calibrates itself against
an external precision resistor, with the logic (tx_logic, SystemVerilog) that calibrates it, keeps
it calibrated, feeds it PRBS7, PRBS31 or a user word and runs the link's modes. After reset the
logic calibrates and sends electrical idle until the host asks for data (LINK.send); on request it
sends COMRESET (= COMINIT) and COMWAKE out-of-band sequences; it sends 1.5 Gb/s (each bit twice)
with its own de-emphasis preset, and inverts the polarity from a word boundary. The host reaches
it through a register port on the logic's own word clock, wclk.

**This release's run.** The trim has a sixth, half-weight bit (codes 0..63), the replica's
comparator inputs are isolated for each decision, its unselected side is off, and the watchdog
confirms its probes. The clean-clone run at 96d6b7f (the README names it) gives the README's whole
results table and the section "The lane in four segments, tx_replica's divider switch in 2 um
fingers", which sets its figures beside those of the run at 8b4da21. The sections naming the
clean-clone runs at 1d1e176 and 8b4da21 keep those runs' figures, with the divider switch of two
8 um fingers and the lane in three segments of 96 bits (the two runs printed the same figures,
digit for digit, except ref_shift_mv at ss: 0.236 mV at 8b4da21, 0.242 at 1d1e176, the replica
search's transients now on KLU, docs/failures/ci-time-six-bit-tables.md). Those sections are
"Calibration and its drift" (its replica and drift tables), "The lane on six-bit codes, with the
drawn 3 Gb/s path" and "Energy by block"; sections that name the runs at 8ab734f or 386a53f keep
those runs' figures (five-bit trim), as each says, and the README's table shows which rows moved.

Every figure below names the run that made it and says where it comes from: **extracted driver**
(ngspice on the hand-written SPICE cells with junction areas and estimated wire loads, except
tx_sst_half, which is its drawn layout extracted by Magic, capacitance only: signoff labels such a
row "on the schematic", since the other cells are schematics), **schematic** (every cell from its
SPICE netlist), **model** (the bit-by-bit Python model of model/, built at each corner from block
simulations of the same netlists, tx_sst_half extracted) or **RTL** (tx_logic in Icarus, and in
Verilator for the power-up states). Unless a line says otherwise a figure is from
`signoff run signoff/tx.toml` and `signoff run signoff/tx_sst_half.toml` inside `bash .ci/run` on
a clean clone of main at commit 386a53f, 2026-12-20 (below: "the sign-off run"); its folders are
build/signoff/tx/spec/BENCH/CORNER/ in that clone. ngspice's devices are silent in transient: the
transistor figures carry no noise, and a few hundred bits say nothing about a low error rate. Error
rates below are the model's estimates.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply vdd | 1.71 V | 1.80 V | 1.89 V |
| junction temperature | 0 C | 27 C | 100 C |
| bit rate | | 3.0 Gb/s; 1.5 Gb/s with LINK.gen1 (each bit sent twice through the 3 Gb/s lane) | |
| clock phases ph0..ph270 | | 750 MHz, four phases 90 degrees apart | |
| word d0..d15 | | 16 bits at 187.5 MHz, launched by tx_logic on the falling edge of ld | |
| logic word clock wclk | | 93.75 MHz (32-bit words), made in tx_logic from ld; an output for the host, whose register port tx_logic samples at wclk's falling edge | |
| reset pulse rst | 1.0 ns (RST_MIN_NS, nominal) | | |
| external precision resistor rext | | 422 ohm, 0.1 %, to ground | |

Corners of the sign-off (signoff/tx.limits.toml): tt (tt, 1.8 V, 27 C); ss (ss, 1.71 V, 100 C,
high resistors and capacitors); ff (ff, 1.89 V, 0 C, low resistors and capacitors). The model's
drift runs also use each corner at vdd +-5 % and at 0 and 100 C.

Modes (electrical idle, data at 3 Gb/s or 1.5 Gb/s, COMRESET/COMINIT, COMWAKE, polarity,
power-down): "Modes" below, the README's Modes paragraph and docs/logic.md.

## Plots (docs/plots; docs/plots/README.md gives each one's script)

| plot | what | from |
|---|---|---|
| channel_loss.png | insertion loss of the short and long channels | the channel fit (benches/channels/fit.py) |
| eye_long_tt.png | far-end eye, long channel, post 11/32, 288 bits: 389.5 mV, 0.859 UI | the sign-off run's lane bench at tt (transistors, tx_sst_half extracted) |
| eye_short_tt.png | far-end eye, short channel, post 5/32, 127 bits, transistors beside the model: 1048.7 / 1044.1 mV | the sign-off run's short bench at tt (transistors, tx_sst_half extracted; model) |
| eye_model_long_tt.png, eye_model_short_tt.png | the model's far-end eyes over 10^6 PRBS31 bits, noise and jitter zero: 355.1 mV, 0.750 UI (long); 1014.6 mV, 0.906 UI (short) | the sign-off run's model bench at tt (model) |
| bathtub_long_tt.png | the model's error-rate estimate against sampling phase, long channel, with its stated 0.048 mV rms noise and 1 ps rms jitter: log10 -6801 at the centre | the sign-off run's model bench at tt (model estimate) |
| training_tt.png | power-up calibration on six-bit codes: replica and driver codes against word clocks, from START_CODE 32, the driver's codes one step every four word clocks; cal_done at word clock 263 (2.81 us), codes 20 / 18 | the model bench at tt of the clean-clone run at 96d6b7f (model and RTL; model tables from the schematic with the four drawn blocks extracted) |
| drift_tt.png | codes and the model's impedance through the supply steps and temperature ramps | the sign-off run's model bench at tt (model and RTL, tx_sst_half extracted) |
| layout_tx_sst_half.png | the drawn tx_sst_half | layout/plot_layout.py on the built GDS |
| layout_path.png | the drawn tx_clkbuf, tx_mux4to1 and tx_predrv, side by side | layout/plot_layout.py on the built GDS |
| comwake_tt.png | a COMWAKE at the pads: the end of a burst (post 10 of 32), the gap, the next burst; idle_diff 3.277 mV, entry 0.6099 ns | the sign-off run's idle bench at tt (transistors, tx_sst_half extracted; codes from the model; streams from the RTL) |

## Pins

See the README's interface table. tx_logic's host pins: rst (a raw pin, a pulse of at least
RST_MIN_NS = 1.0 ns, nominal, resets every register in both clock domains), wclk (out, the
93.75 MHz word clock; the host launches from its rising edge and tx_logic samples at its falling
edge), the register port reg_we, reg_addr[3:0], reg_wdata[7:0] (one write per rising reg_we as
sampled) with its registered read-back reg_rdata[7:0], and user_word[31:0]. Flags: cal_done,
cal_timeout, cal_unreachable, cal_stuck (sticky: a watchdog search after the bring-up did not
settle and the held codes were kept), cal_probe and cal_search (a probe or search code is on the
replica), reg_refused (sticky: a refused write) and oob_busy (an out-of-band sequence is being
sent). The driver's codes pu0..5, pd0..5 and the replica's codes rpu0..5, rpd0..5 are 0..63: bit 0
switches each leg's half-weight trim unit, bits 1..5 its binary units 1, 2, 4, 8, 16 (bit 5 the
most significant), a larger code a stronger side; the driver's codes move one step every four word
clocks toward the held codes. post0..31 is a thermometer of legs on the post tap,
16 in electrical idle. Presets (tx_logic's reset values): long 11, short 5 and Gen1 10 of 32.

## The lane on transistors (long channel, long preset 11 of 32)

| corner | codes pu / pd (tx_logic on the model) | bits compared | errors | eye height | eye width | energy |
|---|---|---|---|---|---|---|
| tt | 9 / 8 | 288 | 0 | 389.48 mV | 0.8594 UI | 15.770 pJ/bit |
| ss | 24 / 25 | 288 | 0 | 342.86 mV | 0.8281 UI | 14.317 pJ/bit |
| ff | 3 / 3 | 288 | 0 | 415.84 mV | 0.8594 UI | 17.580 pJ/bit |

Extracted driver, the sign-off run (codes: the bench's line "lane: corner C; codes pu .. pd ..").

The lane bench (benches/lane/lane.py --bench lane) first runs the model stage at its corner
(block simulations, then tx_logic calibrating on the model: the codes above) and captures PRBS7
words from tx_logic's generator. tx_logic holds electrical idle until the host writes LINK.send,
and leaving idle restarts the generator from its seed, so the words are captured from the first
data word after the model stage's LINK.send write and start at the generator's first bit. Then
the whole transistor lane (every tx_ cell, 2 853 MOSFETs) runs as three segments of eight words,
each with its own prefix word from the sequence (16 bits skipped while the pipeline and the
channel settle), 96 bits compared in each: 288 bits in all at one sampling phase (in that run;
the bench now sends four segments of six words, 64 bits compared in each, 256 in all: section
"The lane in four segments, tx_replica's divider switch in 2 um fingers"). Each segment
starts with the driver on (en high from the operating point, so the trim and base gate nets of
both halves, each carrying the trim gates of all 32 legs, sit at their levels) and the channel at
rest (the operating point holds the pads and the far end at the common mode). The bench fails
unless every conducting gate net sits, over the first compared word, within 1 % of vdd of its
mean over the compared bits: in the sign-off run the largest departure was
-0.18 / -0.27 / +0.19 % of vdd at
tt / ss / ff (the bench's lines "driver turn-on over the first compared word", the worst
segment). Kit flops (sky130_fd_sc_hd__dfxtp_1) launch d0..d15 on the falling edge of the lane's
own ld; the four phases and every static level come through kit standard cells; the long channel
(13.98 dB at 1.5 GHz, 200 fF of pad and ESD at each end) ends in 100 ohm differential. The eye is
measured at 64 phases of the UI (txlane/measure.py, compare_segments over the three segments).
The energy is the mean power of the four tx_ supplies over the compared bits, divided by 3 Gb/s;
the kit cells, the channel and the logic are excluded.

### The common mode at the pads (row cm_tone, at most 5 mV)

| corner | cm_tone_mv: 3 GHz, largest of the three segments | cm_pp_mv: peak-to-peak | cm_1g5_mv: 1.5 GHz | cm_6g_mv: 6 GHz |
|---|---|---|---|---|
| tt | 3.058 mV | 98.51 mV | 1.415 mV | 3.921 mV |
| ss | 9.917 mV | 137.26 mV | 1.945 mV | 7.906 mV |
| ff | 4.785 mV | 97.13 mV | 1.008 mV | 4.190 mV |

Extracted driver, the sign-off run's lane bench. The row is on the pending list (signoff/pending):
"Additions to the specification, 2026-12-20", section "The common-mode tone at the pads", gives
9.0 mV at ss from a sign-off run, and the row stays there until the driver's rising and falling
edges are made symmetric. For each segment the bench takes (v(txp) + v(txn)) / 2 over its 96
compared bits as they leave the driver (the window of the energy figure), resampled at 64 points
a UI, its mean removed, and the peak amplitude of its DFT at 3 GHz, the data-rate frequency,
where a rise/fall mismatch at the pads puts a tone (txlane/common_mode.py); the 1.5 GHz and 6 GHz
amplitudes and the peak-to-peak (the largest over the segments) are printed beside it, with no
row.

### Energy by block (pJ/bit)

The specification's row is at most 25 pJ/bit at tt; the stretch row is 15 pJ/bit. The driver's
supply carries most of it (the SST legs' current into the termination and the predrivers); the
replica's share is mostly static current: its replica legs conduct whenever en is high (into rext,
and through the pull-up/pull-down pair), and so does its divider. Three attempts at the stretch
row are recorded in docs/attempts/energy_stretch.md; the fourth builds the first (the side that
cal_pd does not select turned off).

| corner | clocks (vddc) | serializer (vdds) | driver (vddd) | replica (vddr) | all |
|---|---|---|---|---|---|
| tt | 2.299 | 0.577 | 11.623 | 1.301 | 15.800 |
| ss | 2.130 | 0.539 | 10.381 | 1.176 | 14.227 |
| ff | 2.613 | 0.626 | 13.031 | 1.442 | 17.711 |

The lane bench of the clean-clone run at 1d1e176 (the bench's lines "lane: energy from SUPPLY";
schematic, the four drawn blocks extracted). The replica's side that cal_pd does not select is
off; the replica off between watchdog checks (attempt 3) is not built.

## The model beside the transistors

| channel, corner | transistors: height / width | model: height / width | height error (at most 20 %) | width error (at most 20 %) |
|---|---|---|---|---|
| long, tt (lane) | 389.48 mV / 0.8594 UI | 393.84 mV / 0.8125 UI | 1.12 % | 5.45 % |
| long, ss (lane) | 342.86 mV / 0.8281 UI | 334.91 mV / 0.7812 UI | 2.32 % | 5.66 % |
| long, ff (lane) | 415.84 mV / 0.8594 UI | 423.51 mV / 0.8281 UI | 1.84 % | 3.64 % |
| short, tt (127 bits, driver-plus-channel bench) | 1048.70 mV / 0.8438 UI | 1044.07 mV / 0.9219 UI | 0.44 % | 9.26 % |

Extracted driver and model, the sign-off run (the lane's model eye: its line "lane: model on the
same bits"; the short bench's eyes: its lines "short: transistors" and "short: model"). The
model's driver comes from a block transient with en high from its operating point, as the lane's
driver is.

The model (docs/model.md): the channel's impulse response from an AC analysis of the same
netlist (checked against a step transient); the driver's pad waveforms from a block transient
at the corner in two parts, each from its own operating point (clock buffers, both tx_mux4to1,
both tx_predrv and both tx_sst_half into the channel's ends, on a PRBS pattern), cut into one-UI
segments indexed by the two bits before each edge, the bit and the mux window that sends it,
placed at each window's own timing; the far end is their superposition through the channel. A
linear model of the same driver read the ss eye 13 % high and 26 % wide
(docs/failures/model-linear-driver.md). The comparison is on the very bits, codes and preset of
the transistor run, with the model's noise and jitter set to zero, and both eyes are measured by
the same code.

### The model over a million bits, and its error-rate estimates

| figure | tt | ss | ff |
|---|---|---|---|
| PRBS31 bits, long channel (preset 11): long_bits | 1000000 | 1000000 | 1000000 |
| errors, long channel: long_errors | 0 | 0 | 0 |
| PRBS31 bits, short channel (preset 5): short_bits | 1000000 | 1000000 | 1000000 |
| errors, short channel: short_errors | 0 | 0 | 0 |
| far-end eye height, short channel, noise and jitter zero (mV): short_eye_height_mv | 1015 | 943.8 | 1075 |
| estimated error rate, long channel (log10, an estimate): long_ber_log10 | -6801 | -5360 | -9593 |
| estimated error rate, short channel (log10, an estimate): short_ber_log10 | -1.664e+04 | -1.156e+04 | -2.24e+04 |

The model bench of the sign-off run (model). PRBS31 from the all-ones seed, bit by bit, with the
stated noise and jitter, seeded: noise is the driver's own thermal noise at the pads (ngspice
.noise of a half with its 50 ohm load, 10 MHz to 3 GHz: about 0.05 mV rms differential), jitter
1 ps rms on every UI boundary (an assumed clock source). The error rate is an estimate from those
two alone at the best sampling point; it leaves out supply and substrate noise, crosstalk, the
receiver's own noise and any deterministic jitter not in the model, so it is far more optimistic
than a link budget would be. Read it as "the eye is open by many sigma of the stated noise", not
as a rate.

Cost (docs/model.md): the model stage's block decks run side by side, one ngspice thread each
(model/decks.py, four at once by default); `signoff sim signoff/tx.toml model --corner tt` at
2662751 took 8 min 11 s on the shared machine with three decks at a time, against 13 min 17 s at
68999e1 with one driver deck; the 1.5 Gb/s run below adds about a minute a corner (62 s at ff,
model code of 27e8806, 3.7 GB resident at its peak).

### De-emphasis presets (model)

`make presets` (docs/presets.md, model, PRBS31 at ss, every setting 0..15; the model at 6fbb776,
2026-12-19): the long channel's eye is closed below setting 5 and largest at 11 (313 mV, 0.69 UI;
setting 8, the first cut's choice, gave 183 mV, 0.44 UI); the short channel's widest eye is at 5
to 9 (setting 5: 949 mV, 0.81 UI). The 1.5 Gb/s preset, 10, is in "1.5 Gb/s on the model" below.

## Calibration and its drift

### Impedance after calibration on transistors (replica bench)

Six-bit trim (codes 0..63, bit 0 the half unit), the comparator's inputs isolated for each
decision, the side that cal_pd does not select off (`signoff sim signoff/tx.toml replica --corner C --samples 10 -j 4` at d638658, each corner
and its ten samples; schematic of tx_replica, tx_sst_half extracted):

| corner | pu / pd code | zout_pu_ohm | zout_pd_ohm | ref_shift_mv (at most 1) | mismatch, 10 samples: zout_pu, least to greatest (mean, sigma) | zout_pd (mean, sigma) |
|---|---|---|---|---|---|---|
| tt | 20 / 17 | 50.1098 | 51.0034 | 0.194 | 49.52 to 50.75 (50.17, 0.39) | 50.19 to 51.76 (50.95, 0.43) |
| ss | 50 / 51 | 50.8688 | 51.2863 | 0.242 (0.236 at 8b4da21) | 50.22 to 51.68 (51.00, 0.46) | 50.85 to 52.27 (51.45, 0.45) |
| ff | 7 / 6 | 49.7672 | 51.1188 | 0.196 | 48.80 to 49.95 (49.60, 0.40) | 49.72 to 51.26 (50.99, 0.46) |

Every figure lies within 47.5 to 52.5 ohm, the stretch rows zout_pu_5pct and zout_pd_5pct (the
least room: 52.27 ohm, ss sample 7, pull-down). The release before (five-bit trim, the kickback
left on the reference, both replica sides on), from the clean-clone run at 386a53f:

| corner | pu / pd code (five-bit) | zout_pu_ohm | zout_pd_ohm | mismatch: zout_pu | zout_pd |
|---|---|---|---|---|---|
| tt | 10 / 8 | 50.1098 | 51.7829 | 50.01 to 51.28 (50.45, 0.55) | 51.67 to 51.94 (51.78, 0.08) |
| ss | 25 / 25 | 50.8688 | 51.5285 | 50.48 to 51.80 (51.13, 0.43) | 51.02 to 51.95 (51.48, 0.28) |
| ff | 3 / 2 | 50.9287 | 54.4705 | 48.87 to 51.05 (50.74, 0.66) | 51.09 to 54.58 (53.12, 1.72) |

The impedance is a DC figure: the extraction adds capacitance only, so the codes and impedances
are the schematic's (tx_replica is a schematic; the driver half is its extraction).

The replica bench (benches/replica/replica.py): tx_logic's own search in Icarus (cocotb), each
decision answered by a transient of the transistor tx_replica that starts at the previous code's
operating point, changes the codes when the logic does and is read when the logic clocks the
comparator (29 / 41 / 53 decisions at tt / ss / ff); then operating points of one tx_sst_half at
the codes found into 50 ohm to vdd/2: zout_pu = (vdd - v_pad) / i_pad driving high, zout_pd =
v_pad / i_pad driving low. At each corner the bench then replays the logic's whole sequence of
code changes and comparator clock edges in ONE transient of the replica from the en = 0 operating
point, so that what a decision leaves on the replica carries over to the next as on the chip; every
replayed decision must give the answer the logic got (they all did, in one search at each corner),
and ref_shift_mv is the largest change of the comparator's input difference at a clock edge
against its operating point with the same inputs (rows.md, "replica: the comparator's reference
over a search"). Mismatch samples draw the comparator's offset and the replica-to-leg mismatch;
nothing trims the offset; a sample runs the decision-by-decision search and the driver alone (the
replay's 150 to 340 s would run again in each of the 30 samples), and says so in its output: its
codes are not checked against a continuous transient. Two ff samples replayed while designing
(seeds 1 and 2) gave ref_shift_mv 0.201 and 0.190 mV and the same codes.

Why the figures moved:
- The comparator's reference. Before, inp (fed from about 200 ohm at rext) recovered between
  decisions and inn (behind the divider's two 20.4 kohm arms and 1.9 pF) did not, so the kickback
  of each decision built up on the reference: a replay of the five-bit cell's tt search gave -3.79
  mV, about one offset sigma, which the decision-by-decision bench did not see. Now both inputs are
  cut from their sources by matched transmission gates from cmp_clk's rise until 1.0 / 1.6 / 2.3 ns
  (ff / tt / ss) after its fall, after the StrongARM has reset (0.36 to 0.56 ns), so the charge
  each input's gate took comes back before the gate closes; the hold capacitors sit on the
  comparator's side (circuits/tx_replica.spice, Isolation).
- The half step. Near 50 ohm one step is now 0.52 / 0.68 ohm at tt, 0.17 / 0.20 ohm at ss and
  1.16 / 1.42 ohm at ff (pull-up / pull-down; half_rl's 64-code sweep, extracted), against 0.97 /
  1.30, 0.33 / 0.42 and 2.09 / 2.65 ohm with whole units. The search keeps the last code on the
  weak side, so a side sits up to one step above 50 ohm: at ff that was up to 2.7 ohm.
- The energy: the side that cal_pd does not select is off, 2.1 mA less at every corner (2.171 /
  2.153 mA at tt, cal_pd 0 / 1, against 4.4 / 4.3 mA before; the replica bench's operating points).
  After a change of side the newly selected input is within 0.255 mV of its operating point at
  the decision, 21.3 ns later, at ss (docs/plots/replica_settling.png).

The model's calibration (tx_logic on the model, which assumes a comparator offset of +1 sigma,
3.36 mV) settles at 19 / 17, 48 / 51 and 7 / 6 at tt / ss / ff (the model bench's line "tx_logic on the model settles at"). The
lane, deemph, rl, short and idle benches each run the same calibration on the model at their
corner; their codes are in their own tables.

### Drift (model and RTL)

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| after a 5 % supply step, word clocks until restored (at most 2 000): supply_restore_clocks | 526 | 630 | 634 |
| then the largest span of either code (at most 1 step): supply_code_span | 1 | 1 | 1 |
| in and after the 1 ms ramp, longest run out of step (at most 2 000 word clocks): temp_restore_clocks | 16 | 24 | 55 |
| then the largest span of either code (at most 1 step): temp_code_span | 1 | 0 | 0 |

The model stage, `GOSTEADY_MODEL_JOBS=3 signoff sim signoff/tx.toml model --corner C`
(model; tx_sst_half extracted, the other blocks schematics) at af4255c (tt), 335a0ab (ss) and
c85e75c (ff), the logic of each the same; the model benches of the clean-clone run at 8b4da21
gave the same figures at every corner (those of the run at 1d1e176 at tt and ss): tx_logic on the model at each corner: a 5 % supply step up and down after
calibration, and a 1 ms linear ramp from 0 to 100 C and back (93 750 word clocks each way), the
comparator's noise 0.5 mV rms; the counts are those of the specification's notes (model/drift.py),
the worst of both directions, on the driver's codes, and a step is one six-bit code (half a trim
unit). The pull-down's "settled code" is the pull-down search's result against the pull-up code
held at that moment (the pull-down calibrates against the calibrated pull-up; docs/logic.md).

The watchdog checks each side every 512 word clocks on the replica's own codes, with a dead band
of one step: a held code h stays while its threshold lies between h-1 and h+1. Each probe follows
a rule that confirms a weak answer (docs/logic.md, "The probe rule"): at h-1 the code is held only
on four weak answers in a row (HOLD_DECISIONS) and fails at the first strong one; at h+1 the first
strong answer passes and the probe fails only on eight weak answers in a row (MOVE_DECISIONS).
On the half step the comparator's level moves 5 to 11 times the stated noise per step, so a
threshold lies within a sigma of a code boundary twice as often as on whole units; with one
decision a probe, a threshold just past h-1 held a code two steps off for 2 520 word clocks in the
logic bench's temperature ramp, and at ss a late one-step pull-up move after the +5 % step took the
pull-down two steps (supply_restore_clocks 4 230, a scratch model stage): docs/failures/logic-
restore-boundary-noise.md. Under the rule a check passes with a probability below 1/16 anywhere in
the zone where the code is two steps strong, whatever the threshold's distance from the edge, and a
late one-step move on the weak side comes with below 2e-3 a check at the edge (model/probe_rule.py,
against the stated noise): bounds in probability, not to zero. A check of both held sides takes 50
word clocks, at most 120. The searches take one decision a code, so the bring-up is unchanged. The
driver's codes move only after a restarted search settles, one step every four word clocks toward
the settled code. A watchdog search is bounded to twelve steps either side of the held code
(WATCH_SPAN, six whole units: the 5 % supply step at ss moves the pull-up's threshold by eight);
one that does not settle keeps the held codes and raises cal_stuck.

How often the watchdog must move a code (model: the DC tables of a model stage at tt, 1.8 V and
27 C, codes 19 / 17 held; `benches/lane/lane.py --bench model` run by hand at 5457b31, a scratch
run with the schematic of tx_sst_half and a scratch six-bit replica; the driver's tables do not
depend on the replica): with the
codes held the driver's impedance is 53.28 / 59.61 ohm at 100 C, 49.62 / 48.09 ohm at 0 C, 52.20 /
52.30 ohm at 1.71 V and 49.43 / 49.94 ohm at 1.89 V (pull-up / pull-down). One code step is 0.51
ohm (pull-up) and 0.72 ohm (pull-down) there: about 14 C or 29 to 38 mV of supply a step for the
pull-up, about 6 C or 50 to 61 mV for the pull-down. At the fastest drift the specification
defines (0 to 100 C in 1 ms), one watchdog period (512 word clocks, 5.46 us) is 0.55 C, 0.09 of a
pull-down step, so a check finds at most one step to move. That the dead band never dithers on the
finer step: the comparator's level moves 5.5 mV (pull-up) and 8.1 mV (pull-down) a step at the held
codes, 11 and 16 times the noise; in the logic bench's no_dither case (a threshold held between two
codes; `signoff sim signoff/tx.toml logic --corner tt` at eee4f1e, RTL) neither side moved after
calibration; in the four drift runs of that scratch stage at tt, before the probe rule, no code
reversed direction (pull-up 18 to 24, pull-down 14 to 30 and back, monotonic each way); under the
rule a held code falsely fails a probe with 8.5e-6 a check at ss (model/probe_rule.py).

## Return loss (extracted driver), post 0 and the long preset

The row (rl_min_db) holds the post setting at 0: all 32 legs of each half on the main tap. The lane
always runs a preset, and with the long preset (11 of 32) the legs of a half oppose each other
only in a bit that repeats the bit before (a run of equal bits): the post tap carries the bit
before, inverted, so the 11 post legs then drive against the other 21. In a bit that follows a bit
of the other value the post tap's inverted bit before equals the present bit, and all 32 legs drive
the same way, as at post 0. The rl bench measures both: post 0 (the row's figure, which is also
the pad in a bit after a change with a preset on) and the long preset in a run of equal bits
(rl_long_preset_db, printed beside the row's figure; no row of its own).

| corner | codes pu / pd | rl_min_db, post 0 (limit at least 12) | rl_long_preset_db, long preset, run of equal bits |
|---|---|---|---|
| tt | 19 / 17 | 17.325 dB (17.235) | 15.277 dB (15.057) |
| ss | 48 / 51 | 18.742 dB (18.745) | 17.093 dB (17.066) |
| ff | 7 / 6 | 16.164 dB (16.108) | 13.971 dB (13.800) |

Extracted driver, six-bit codes: the rl bench of the clean-clone run at 1d1e176; in brackets the
run at 386a53f (five-bit codes 9 / 8, 24 / 25, 3 / 3). At the bottom of the band the preset costs more than at its
top: in `signoff sim signoff/tx.toml rl --corner tt` at a9f8bf8 it gave 19.28 dB at 10 MHz
against 28.14 dB at post 0, since the opposed legs carry a larger drop, at which their transistors
are more resistive (circuits/tx_sst_half.spice, De-emphasis), and the pair's differential
impedance there was 124.4 ohm against 108.1 ohm at post 0 (from S11dd at 10 MHz of that run's
tables); the worst point was 1.5 GHz, the top of the band, at every corner and setting of that
run. The drawn block's pad carries 84 to 120 fF more than its schematic's, which cost the block
alone 1.67 to 1.95 dB of return loss in the extracted run at 49cdbbd ("The drawn driver" below).

The rl bench (benches/rl/rl.py): both tx_sst_half at the codes of tx_logic on the model, the
predrivers holding each static state through their real outputs (the main and post streams at the
same bit: at post 0 the post legs are unused, at the long preset they drive the other state), 200
fF of pad and ESD capacitance at each pad, 50 ohm ports to vdd/2; AC from 10 MHz to 1.5 GHz (150
points); -20 log10 |S11dd| with a 100 ohm differential reference (scikit-rf, txlane/rl.py). The
worst point is the top of the band, where the pads' capacitance dominates.

## De-emphasis (extracted driver)

| setting k | nominal (dB) | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|---|
| 0 | 0.00 | -0.245 | -0.207 | -0.171 |
| 1 | 0.56 | 0.270 | 0.314 | 0.339 |
| 2 | 1.16 | 0.825 | 0.881 | 0.876 |
| 3 | 1.80 | 1.428 | 1.491 | 1.467 |
| 4 | 2.50 | 2.086 | 2.158 | 2.114 |
| 5 | 3.25 | 2.800 | 2.890 | 2.829 |
| 6 | 4.08 | 3.590 | 3.704 | 3.612 |
| 7 | 5.00 | 4.486 | 4.607 | 4.486 |
| 8 | 6.02 | 5.501 | 5.620 | 5.473 |
| 9 | 7.18 | 6.649 | 6.735 | 6.607 |
| 10 | 8.52 | 7.976 | 8.008 | 7.926 |
| 11 | 10.10 | 9.515 | 9.523 | 9.489 |
| 12 | 12.04 | 11.451 | 11.405 | 11.412 |
| 13 | 14.54 | 13.942 | 13.926 | 13.905 |
| 14 | 18.06 | 17.448 | 17.457 | 17.439 |
| 15 | 24.08 | 23.481 | 23.487 | 23.505 |
| **deemph_min_db** (at most 0.1) | | -0.2451 | -0.2069 | -0.1706 |
| **deemph_max_db** (at least 6) | | 23.4809 | 23.4874 | 23.5048 |
| **deemph_step_max_db** (at most 1.2) | | 1.1483 | 1.1146 | 1.1338 |

Extracted driver, six-bit codes, the deemph bench of the clean-clone run at 1d1e176 (each setting: the bench's line
"deemph: setting k").

The deemph bench (benches/deemph/deemph.py): both tx_predrv and both tx_sst_half into 100 ohm
differential with 200 fF at each pad, at the codes of tx_logic on the model, settings 0 to 15 in
one transient of 256 bits (runs of five identical bits of each polarity, one settle bit where the
setting changes); 20 log10(v_first / v_steady) at the centre of the first and of the fourth bit
after each transition, the mean of both polarities (txlane/deemph.py). Measured levels run under
the nominal -20 log10(1 - 2k/32) (0.2 to 0.5 dB in the run at 8cff041): the first bit has not
fully settled at its centre, and the legs that fight each other in de-emphasis are not linear
resistors (circuits/tx_sst_half.spice gives the DC levels). The step row runs from setting 0 to
the first setting at or above 6 dB (setting 9).

## Modes: electrical idle, out-of-band bursts, 1.5 Gb/s and polarity

tx_logic's modes (docs/logic.md, "Modes"), as simulated on the RTL by the logic bench (below,
"The logic"):

- Electrical idle: every word all zero and 16 of 32 legs on the post tap, so 16 legs drive the main
  tap's 0 and 16 the post tap's 1, and each pad sits at the common mode behind its calibrated
  impedance. From reset, through the bring-up, until the host writes LINK.send = 1 and the
  calibration is done (and again whenever send = 0 or enable = 0), the lane sends idle. Leaving
  idle for data restarts the PRBS generators from their seed.
- COMRESET (= COMINIT) and COMWAKE: on a write to OOB while the lane is calibrated and no sequence
  runs, six bursts of 10 word clocks (320 UI: four ALIGN primitives, K28.5 D10.2 D10.2 D27.3, at
  1.5 Gb/s, every bit twice) with post PRESET_GEN1 = 10 of 32, each followed by 30 word clocks
  (960 UI, COMRESET) or 10 (320 UI, COMWAKE) of electrical idle; then data (send = 1) or idle.
  oob_busy is high over the sequence; a request during a sequence is refused (reg_refused).
- 1.5 Gb/s (LINK.gen1): bits 0..15 of each word of the word source, each sent twice, with post
  PRESET_GEN1 = 10 of 32 (the PRBS generators advance 16 bits a word clock).
- Polarity (LINK.invert): every data and burst bit inverted from a word boundary; idle words are
  not inverted.
- Power-down: CTRL enable = 0 (en = 0).

### Electrical idle and COMWAKE bursts on transistors (extracted driver)

A COMWAKE as tx_logic sends it, at the pads: the end of its second burst, the gap after it and
the start of its third burst (544 UI), both tx_predrv and both tx_sst_half (extracted) into the
long channel and the 100 ohm far end, at the codes of tx_logic on the model at each corner, the
bursts at PRESET_GEN1 = 10 of 32.

| corner | codes pu / pd | **idle_diff_mv** (at most 25) | **entry_ns** (at most 6.67) | **cm_step_mv** (at most 50) | **burst_diff_mv** (at least 200) | common mode, idle / burst | driver supply current, idle / burst |
|---|---|---|---|---|---|---|---|
| tt | 9 / 8 | 3.277 | 0.6099 | 0.957 | 332.97 | 902.56 / 903.52 mV | 16.52 / 17.66 mA |
| ss | 24 / 25 | 2.897 | 0.8228 | 4.461 | 312.41 | 856.20 / 851.74 mV | 16.03 / 16.98 mA |
| ff | 3 / 3 | 3.389 | 0.5096 | 4.089 | 354.01 | 943.03 / 947.12 mV | 17.26 / 18.78 mA |

The sign-off run's idle bench at each corner (the common mode and the current: the bench's lines
"idle: common mode" and "idle: driver supply"). Where they come from: the driver on transistors
(tx_predrv schematic, tx_sst_half extracted, capacitance only: signoff labels the rows "on the
schematic"), the codes from the model (tx_logic calibrating on the model's replica at the
corner), the streams from the RTL (tx_logic in Icarus, captured by the harness of
model/calloop.py with the post thermometer launched with each half). docs/plots/comwake_tt.png
shows the tt record.

The idle bench (benches/idle/idle.py, measurement in txlane/idle.py): tx_logic calibrates on the
model, is asked for a COMWAKE (register OOB), and its d halves and post values are captured and
checked to be one (six bursts of 320 UI of ALIGN, every bit twice, post 10 of 32; gaps of 320 UI
of zero words with 16 of 32 legs on the post tap). The main stream and its post copy (one UI
later) enter the predrivers through kit inverters; each post leg that changes has its own kit
inverter, switched where the lane switches it against the data: the post override, launched one
ld period after the half it belongs to (IDLE_POST_DELAY_LD = 1), reaches the post pins 4.94 /
4.80 / 5.02 ns (tt / ss / ff) before that half's first bit reaches the legs' m input, as the
pipeline latency below gives. The bench times its own sources at the corner in a short probe run
first, and checks its record against the plan: the post pins within 1 ps of their planned times.
At the pads: idle_diff_mv is the largest |v(txp) - v(txn)| from 20 UI after the gap begins to
half a UI before the next burst's first bit (whose edge is centred on the gap's end); entry_ns
runs from the nominal end of the burst's last bit (the bits' boundaries at the pads: the mean
delay of the burst's differential zero crossings) to the last time |v(txp) - v(txn)| exceeds
25 mV; the common mode is averaged over the same idle window and over the compared bits of the
burst after the gap, its 1.5 Gb/s bits from the second on (63 bits), at whose centres
burst_diff_mv is the smallest |v(txp) - v(txn)|. The supply current is the mean drawn from vddd
(both tx_predrv and both tx_sst_half) over the idle window and over those burst bits: in idle each
half has 16 legs pulling up against 16 pulling down.

Cost in the sign-off run: 634 / 549 / 564 s wall for the whole bench at tt / ss / ff, of which
the transient of 544 UI took 491 / 442 / 415 s of analysis at TMAX 50 ps (5 549 to 6 468 time
points), beside the other benches. A tt run at TMAX 20 ps (`--tmax 20e-12`, at 72e10aa, from a
scratch configuration; bursts then at setting 5) moved the four figures by at most 0.78 mV.

Not measured on transistors: COMRESET and COMINIT (the same burst edges, gaps of 960 UI); the
serialiser and clocks in the same transient (the pipeline latency below is a separate run of the
whole lane); the far end; the first burst after power-up idle and the last gap of a sequence;
mismatch.

### Pipeline latency and the post override's residue (extracted driver)

The post thermometer goes from tx_logic to the legs directly; the data goes through tx_mux16to4,
tx_mux4to1 and tx_predrv, about one ld period longer. The whole transistor lane (the lane bench's
deck, with kit flops of the logic's type launching d0..d15 and post0..15 on the falling edge of
ld) gives, from the falling ld edge:

| corner | d launch | d to the legs' m input | in ld periods / UI | m to a main leg's gate | post launch | post pin to a post leg's gate | post at the gate, launched 1 ld later, after the first constant bit |
|---|---|---|---|---|---|---|---|
| tt | 0.425 ns | 5.469 ns | 1.0255 / 16.41 | 0.120 ns | 0.527 ns | 0.132 ns | +1.21 UI |
| ss | 0.573 ns | 5.496 ns | 1.0305 / 16.49 | 0.160 ns | 0.699 ns | 0.177 ns | +1.66 UI |
| ff | 0.338 ns | 5.447 ns | 1.0214 / 16.34 | 0.095 ns | 0.432 ns | 0.100 ns | +0.97 UI |

Runs: `signoff sim sweeps/latency.toml latency --corner tt` (and `--corner ss --out
build/signoff/latency_ss`) with benches/idle/latency.py at 517c604, and `--corner ff --out
build/signoff/latency_ff` at c676998 (the same bench and blocks; the cells' netlists are
unchanged since, but for a comment); txlane/pipeline.py holds the figures. The data's latency is set by the clocks (the load edge and
the first window follow c0), so it moves by 49 ps over the corners; the post path is a flop and a
leg's gates, which move with the corner.

The residue. The specification's notes ask that the post override reach the legs in the same UI
as the first constant bit. IDLE_POST_DELAY_LD = 1 lands it 0.97 UI after the first constant bit at
ff, inside that bit's UI, and 1.21 / 1.66 UI after it at tt / ss, in the next UI: missed at tt and
ss by 0.21 and 0.66 UI. There the first constant bit, and the start of the second, go out with the
previous word's post setting (into idle: the data's or the burst's setting; out of idle: 16). Why:
tx_logic launches post on ld edges only, in whole ld periods of 16 UI, and the lane's d-to-legs
latency is 16.34 to 16.49 UI; a delay of 0 ld periods would change the legs 14 to 15 UI before the
first constant bit, while the burst's last bits are still at the pads, so 1 is the smallest delay
that is never early, and no whole number of ld periods lands the change in the first bit's UI at
every corner. With constant data either side the residue can only delay the pads' settling into
idle by about that much (an estimate; entry_ns above includes it). What would close it: a post
register retimed on the quarter-rate clock at the mux (steps of 4 UI); it is not built. The post
launch was measured with a kit dfxtp_1 driving both halves' post pins directly; a buffered output
of the logic would be faster.

### 1.5 Gb/s on the model

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| codes (tx_logic on the model), pu / pd | 9 / 8 | 24 / 25 | 3 / 3 |
| gen1_long_bits, counted at 1.5 Gb/s (at least 1 000 000) | 1000000 | 1000000 | 1000000 |
| gen1_long_errors (at most 0) | 0 | 0 | 0 |
| gen1_eye_height_mv (at least 60) | 437.1 | 408.1 | 466.1 |
| gen1_eye_width_ui, in 1.5 Gb/s UI (at least 0.55) | 0.875 | 0.8438 | 0.8906 |

The model bench of the sign-off run (model; DC tables and block transient of the corner's
schematic, tx_sst_half extracted): PRBS31 from the all-ones seed at 1.5 Gb/s, each bit twice
through the 3 Gb/s lane's model (model/gen1.py), long channel, PRESET_GEN1 = 10 of 32; 750 bits
of settling, then 1 000 000 compared, errors with the stated noise and jitter, the eye with both
zero, width the longest open span of delays in 1/64 of a 1.5 Gb/s UI. The post tap stays one
3 Gb/s UI late, so a setting de-emphasises the second half of each doubled bit: a shorter, weaker
boost than the same setting at 3 Gb/s.

The preset: `.venv/bin/python -m model.preset_sweep STAGE ss --gen1` (docs/presets.md, section
"1.5 Gb/s (Gen1)"; model, on the stage folder of `make model CORNER=ss` at 68999e1, sweep code of
75b07d9, 2026-12-20) over every setting 0..15 on the long channel at ss: every setting leaves the
1.5 Gb/s eye open; setting 10 has the largest height times width (407.1 mV, 0.844 UI), only
setting 0 is higher (426.3 mV) but 0.27 UI narrower, and the 3 Gb/s long preset, 11, gives
356.7 mV and 0.891 UI.

## Impedance against code (one half, 50 ohm load to vdd/2)

The half's DC sweep over the 64 codes, both sides at the same code, its inputs through kit
inverters (bench half_rl, `signoff sim signoff/tx_sst_half.toml half_rl --corner C --schematic`
at 7f623c3; schematic; the drawn block, extracted with capacitance only, gives the same within
0.01 ohm):

| corner | code 0 pu / pd | code 32 pu / pd | code 63 pu / pd | codes nearest 50 ohm, pu / pd | one step there, pu / pd |
|---|---|---|---|---|---|
| tt | 75.69 / 83.59 | 45.60 / 43.76 | 40.55 / 38.17 | 20 / 18 (50.11 / 50.29) | 0.52 / 0.68 |
| ss | 97.99 / 124.86 | 55.76 / 57.97 | 48.78 / 48.84 | 55 / 57 (49.97 / 49.95) | 0.17 / 0.20 |
| ff | 60.86 / 64.73 | 38.07 / 35.87 | 34.16 / 31.72 | 7 / 7 (49.77 / 49.70) | 1.16 / 1.42 |

(ohm). Code 2k is the five-bit code k exactly (the same units on); an odd code adds the half unit,
0.50 to 0.53 of a unit's current at 0.1 V across it (circuits/tx_sst_half.spice, Sizes). A leg is
Z = Rf + A / (b + k) with k units on, so one step near 50 ohm is (50 - Rf)^2 / A whatever the base:
with whole units 2.1 / 2.7 ohm at ff, too coarse for 50 ohm +-5 %; the half unit halves it.

## The logic (RTL)

tx_logic (rtl/, ten modules, one a file): 309 flip-flops (yosys 0.69 at b8db5f7, mapped on the
typical Liberty: 165 sky130_fd_sc_hd__dfrtp_1 and 78 dfstp_1 on the rising edge, 65 dfrtn_1 on the
falling edge, 1 dfxtp_1; docs/logic.md, "Synthesis"; rtl/ is unchanged since). It holds the word
path and its 2:1 stage, PRBS7 and PRBS31, the presets, the link's modes with the ALIGN primitive
from its 8b/10b codes, the calibration with its bounded watchdog and cal_stuck, the driver's
one-step code moves, the bring-up sequencer, the reset synchroniser and the host's register port
on wclk.

The logic bench (bench logic, benches/logic/logic.py: cocotb on Icarus
around the model's nominal replica, and a plain SystemVerilog bench in Icarus from X and in
Verilator from random power-up states, benches/logic/modes.py) runs
27 cases in the sign-off run, 0 failing;
unreachable_flagged 1, unknown_outputs_after_reset
0, powerup_states 64,
powerup_wrong 0, oob_errors 0, mode_cases
5.
The cases:

- Calibration and data (14): power-up calibration with the codes settling near 0, 16 and 29,
  supply steps up and down, a temperature ramp, references out of range at both ends (flagged), a
  comparator stuck at either level (time-out), PRBS7, PRBS31 and the user word on d against
  txlane/prbs.py, presets, no dithering with comparator noise of 0.3 step on a code boundary,
  and the reset case (none of the output bits X or Z).
- Power-up states (1): 64 runs in Verilator, each from seeded random values of every register
  (--x-initial unique, +verilator+rand+reset+2, seeds 1 to 64), each with one reset pulse of
  RST_MIN_NS, compared word clock by word clock with the Icarus run from X (d halves, post, driver
  and replica codes, every flag, reg_rdata, electrical idle until LINK.send).
- The seven repairs (7), each a case that fails on the logic before them (commit 68999e1's rtl/,
  behind a port adapter; each case's docstring in benches/logic/modes.py says how):
  - the word halves in order after any power-up state (the divider's registers cleared by every
    reset): fix_halves;
  - a comparator that stops answering after the bring-up leaves the driver's codes where they
    were and raises cal_stuck (watchdog searches bounded to four steps): fix_dead_comparator;
  - every state machine leaves an unused state for its reset state: fix_illegal_states;
  - a reset pulse of one ld period reaches every domain (rst synchronised and held in both clock
    domains): fix_one_ld_reset;
  - the host's word clock on the wclk pin and one write per rising reg_we: fix_host_writes;
  - the driver's codes move one step at a time: fix_code_steps;
  - electrical idle from reset until LINK.send: fix_idle_before_cal.
- The modes (5): electrical idle (idle words, the post override at the legs, each return to data
  from PRBS7's seed), COMRESET and COMWAKE (six bursts of doubled ALIGN at PRESET_GEN1, gaps of
  960 and 320 UI, oob_busy over the sequence, a second request refused), 1.5 Gb/s (each bit twice,
  PRBS7 and PRBS31, post PRESET_GEN1) and polarity (inverted from one word boundary, idle words
  not inverted).

The electrical-idle case checks the post override on the ld grid: at the post pins one ld period
after its d half (txlane/pipeline.py POST_AFTER_D_LD). Where it lands within the UI at the legs is
the measured residue of "Pipeline latency and the post override's residue" above.

Through the kit's stock OpenROAD flow (bench flow, flow/run_flow.sh; sky130hd, slow Liberty
ss_100C_1v60 and fast ff_n40C_1v95, 5 % derate early and late), timed on the routed design with
its extracted parasitics, one corner loaded at a time; the sign-off run,
18.0 minutes for the flow:

| figure (limit) | slow | fast |
|---|---|---|
| worst setup slack (at least 0) | 0.2698 ns | 1.8535 ns |
| worst hold slack (at least 0) | 0.2730 ns | 0.0854 ns |
| d[15:0] into tx_mux16to4, setup slack of its capture window | 1.6599 ns | 3.1240 ns |
| d[15:0] into tx_mux16to4, hold slack of its capture window | 3.1758 ns | 1.9998 ns |

Route violations 0; periods constrained: ld
5.333 ns (187.5 MHz), the word clock 10.666 ns
(93.75 MHz); derate 5 %; 2 506 cells,
20 750 um2 of cells. In the flow at b8db5f7 (the present RTL and flow files;
docs/logic.md) the worst setup path was post[3] out against ld and the worst hold path cmp_out
into its synchroniser, at both corners. The host port and user_word are timed against wclk_host,
a clock on the wclk output port, and captured at the falling wclk edge; rst, a raw asynchronous
pin, has a 2 ns bound to its synchroniser. The crossing's window is that of tx_mux16to4's own
block bench (benches/blocks/mux16/capture_bench.py, schematic, design-time headers): d must hold
still from 1.01 to 1.18 ns after ld rises at ss (1.12 to 1.23 ns at tt, 1.18 to 1.26 ns at ff);
the slow corner is timed against the ss window and the fast against the ff window, the clocks
propagated through the tree the flow built (docs/logic.md).

## The drawn driver: tx_sst_half (extracted layout)

docs/plots/layout_tx_sst_half.png (layout/plot_layout.py, from the GDS that layout/tx_sst_half.py
draws, `make layout`). One output of the driver, 322.73 x 86.47 um,
27 905 um2 (signoff's figure tx_sst_half.area_um2; 2.5 um taller than the five-bit block for the
sixth decode gate set's tracks); two in the lane. Metals li, met1, met2 and met3.

- Floorplan: one leg cell stepped 32 times at a 9.3 um pitch, the 32 res_high_po_1p41 bodies
  (l = 2.5 um) in one row in one orientation, with a shorted dummy res_high_po at each end (lvs
  drops them: 928 devices match, 896 MOSFETs and 32 resistors); in each leg, from the bottom,
  the NMOS trim units (the half unit, one 2.5 um finger, above the base strip), the pad bus over the resistors' pad heads, the data inverter beside its
  resistor, the post inverter and AOI22 with the m and p columns between their NMOS and PMOS,
  and the PMOS trim units (the half unit, one 1.05 um finger, under the base strip); the trim
  decode (six gate sets) and en buffer in one row under the left end.
- Each leg's data PMOS keeps its body on its own source node sp, in an n-well island of its own
  (as the schematic and the replica's copy of the leg have it); tying it to vdd was not simulated.
- Current density (the script's rule): at most 1 mA/um on met1 and met2, 2 mA/um on met3 and
  0.15 mA a via cut, a third to a half of the DC limits at 90 C in the kit's sky130_fd_sc_hd
  technology LEF, for a half's 9.5 mA DC at 1.89 V and its edges. The pad bus is met3 fed at its
  middle and widens from 0.6 um at its ends to 2.4 um there (16 legs, 4.8 mA, each side); vss and
  vdd are 6.0 and 5.6 um met3 buses.
- Sign-off of the block alone (`signoff run signoff/tx_sst_half.toml` in the sign-off run): its
  last line `SIGNOFF PASS tx_sst_half: 6 passed; not applicable: lef, rebuilt, goals` (drc with the kit's KLayout deck and Magic's
  full rules, lvs, pex, half_return_loss at every corner, and the layout fault layout_open_leg,
  the last leg's pad head left off the pad bus, which must fail lvs).

Extracted wiring (Magic, capacitance only, `signoff extract`, on the layout as it has been since
49cdbbd): 3 663 fF in all. On the m and p columns 75.1 and 78.8 fF (20.0 fF of it between them),
where the schematic had estimated 30 fF each; on pad 65.0 fF (44.8 fF of it to vss); on each leg's
o, sp and sn nodes 5.5, 15.1 and 11.7 fF (175, 483 and 375 fF over the 32 legs).

The block's own capacitance at its pad and its return loss alone (bench half_rl: codes nearest
50 ohm from its own DC sweep, 200 fF of pad and ESD, 50 ohm port; pad_cap_ff is Im(Y)/omega at
1.5 GHz driving high without the 200 fF):

| corner | codes pu / pd | pad capacitance, schematic / extracted | rl driving high, schematic / extracted | rl driving low, schematic / extracted | half_return_loss (at least 12) |
|---|---|---|---|---|---|
| tt | 20 / 18 | 242.0 / 343.6 fF | 19.66 / 17.91 dB | 19.05 / 17.22 dB | 17.22 dB |
| ss | 55 / 57 | 163.3 / 247.6 fF | 21.37 / 19.59 dB | 20.46 / 18.74 dB | 18.74 dB |
| ff | 7 / 7 | 328.4 / 447.8 fF | 18.18 / 16.47 dB | 18.00 / 16.04 dB | 16.04 dB |

Extracted: `signoff run signoff/tx_sst_half.toml` at 7f623c3 (SIGNOFF PASS; the clean-clone run
repeats it); schematic: `signoff sim signoff/tx_sst_half.toml half_rl --corner C --schematic` at
7f623c3, the codes of its own 64-code sweep. The drawn block adds 100 to 120 fF at its pad, more
than the pad bus's own 65 fF: the wiring and drawn junctions of each leg's o, sp and sn nodes sit
behind the leg resistors, and at 1.5 GHz the pad sees part of them (their share was not separated
by simulation).

The lane's benches simulate this extraction with its parallel fingers merged into one instance
each (layout/merge_parallel.py, `make extract`): Magic extracts 3 040 fingers, the schematic has
896 devices, and the merged netlist is the same circuit in 896 instances (its differential output
0.08 mV rms from the unmerged one's on the de-emphasis deck at tt; docs/failures/extracted-fingers-cost.md).

## The lane in four segments, tx_replica's divider switch in 2 um fingers (clean-clone run at 96d6b7f)

The lane bench of `signoff run signoff/tx.toml` in the clean-clone run at 96d6b7f: the same cells as
in the section below, except tx_replica's divider bottom switch (eight 2 um fingers where it had
two of 8 um: the kit's model bin of the wide fingers never converges in Newton's method at ff and
0 C, docs/failures/replica-divider-switch-bin.md; ref/vdd up by 1.7e-5 / 5.4e-5 / 5.1e-5 at tt /
ss / ff), and the lane sent as four segments of 64 compared bits a corner (256 bits) where it
was three of 96 (288 bits). Beside it, in brackets, the run at 8b4da21.

| corner | codes pu / pd | eye height (mV) | eye width (UI) | energy (pJ/bit) | cm_tone (mV, at most 5) | cm p-p (mV) | model height / width error (%) |
|---|---|---|---|---|---|---|---|
| tt | 20 / 18 (19 / 17) | 400.62 (398.78) | 0.8906 (0.8906) | 15.86 (15.80) | 3.224 (3.167) | 100.20 (98.83) | 3.07 / 3.51 (3.06 / 5.26) |
| ss | 48 / 51 (48 / 51) | 345.79 (345.79) | 0.8281 (0.8281) | 14.21 (14.23) | 7.927 (7.552) | 113.61 (116.09) | 0.17 / 9.43 (0.17 / 9.43) |
| ff | 7 / 6 (7 / 6) | 426.60 (426.92) | 0.8438 (0.8438) | 17.68 (17.71) | 1.008 (0.854) | 111.63 (111.98) | 2.23 / 5.56 (2.20 / 5.56) |

256 bits compared at each corner, 0 errors; the replica's own supply 1.312 / 1.179 / 1.445
pJ/bit at tt / ss / ff. The codes at tt, tx_logic's on the model, moved one step with the divider
switch, and the tt figures with them; at ss and ff the codes are the same and the figures differ
mostly by the bits compared (the replica in the lane draws 1.179 against 1.176 pJ/bit at ss):
cm_tone is the largest over the segments, and four shorter ones gave a larger largest at ss
(7.927 mV, on the pending list). On the channel alone
(benches/lane/settling.py) four segments of 64 bits give the eye of three of 96 within 0.1 mV.
From the same run, the replica bench (the replica a schematic, tx_sst_half extracted): codes
20 / 17, 50 / 51 and 7 / 6, impedances 50.11 / 51.00, 50.87 / 51.29 and 49.77 / 51.12 ohm and
ref_shift_mv 0.194, 0.235 and 0.196 at tt / ss / ff, the same as at 8b4da21 to 0.01 ohm and
0.001 mV; the model bench's drift rows 498 / 630 / 634 word clocks after the supply step and
26 / 16 / 24 in the temperature ramp (526 / 630 / 634 and 16 / 24 / 55 at 8b4da21), every span
at most one step; deemph_step_max 1.147 / 1.115 / 1.134 dB; rl_min 17.57 / 18.74 / 16.16 dB,
with the long preset 15.60 / 17.09 / 13.97 dB; the README's tables have the rest.

## The lane on six-bit codes, with the drawn 3 Gb/s path (clean-clone run at 1d1e176)

The lane bench of `signoff run signoff/tx.toml` in the clean-clone run at 1d1e176: tx_sst_half
(six trim bits), tx_clkbuf, tx_mux4to1 and tx_predrv extracted from their layouts, the lane top's
clock routes and dummy loads, the other cells schematic, tx_replica with its unselected side off;
codes from tx_logic on the model. Beside it, in brackets, the run at 8ab734f (five-bit trim, both
replica sides on).

| corner | codes pu / pd | eye height (mV) | eye width (UI) | energy (pJ/bit) | cm_tone (mV, at most 5) | cm p-p (mV) | model height / width error (%) |
|---|---|---|---|---|---|---|---|
| tt | 19 / 17 (9 / 8) | 398.78 (397.02) | 0.8906 (0.8906) | 15.80 (16.93) | 3.167 (3.166) | 98.83 (97.26) | 3.06 / 5.26 (3.06 / 5.26) |
| ss | 48 / 51 (24 / 25) | 345.79 (345.52) | 0.8281 (0.8281) | 14.23 (15.35) | 7.552 (7.351) | 116.09 (114.27) | 0.17 / 9.43 (0.10 / 9.43) |
| ff | 7 / 6 (3 / 3) | 426.92 (424.87) | 0.8438 (0.8438) | 17.71 (18.95) | 0.854 (1.77) | 111.98 (115.34) | 2.20 / 5.56 (2.31 / 5.56) |

288 bits compared at each corner, 0 errors. The energy fell by 1.12 to 1.24 pJ/bit with the replica's
unselected side off (the replica's own supply: 1.301 / 1.176 / 1.442 pJ/bit at tt / ss / ff); energy_stretch (15
pJ/bit at tt, stretch) is still missed (docs/attempts/energy_stretch.md). The short channel's
driver bench at tt gives a model width error of 15.38 % and a height error of 0.02 %. The idle
bench's figures of this run are in the README's modes table.

The near-end windows at ss, in the run at 8ab734f (five-bit codes; benches/blocks/datapath/lane_windows.py on that run's ss folder, the
compared bits of the three segments; not rerun on six bits): duty-cycle distortion (rising bits' mean delay less the
falling bits') +16.6 / +19.1 / +18.3 / +15.9 ps in windows 0..3 (+17.4 ps over all bits), rms
spread 10.5 / 11.1 / 11.1 / 9.7 ps. Before the path was drawn, in the data-path bench at ss
(schematic cells, tx_sst_half extracted, post 8, 20 words, the lane top before this release) the near-end
windows' distortion was -5.8 / -12.4 / -23.8 / -17.6 ps and phase 0 lagged the others by 8.1 ps:
the windows now differ by 3 ps instead of 18, phase 0 keeps time with the others, and what is
left is one common distortion, from the phase source's and the clock buffer's duty and the legs'
rise against their fall. cm_tone stays on the pending list: the legs' pull-up edge is slower than
their pull-down (docs/attempts/cm_tone.md).

## The drawn 3 Gb/s path: tx_clkbuf, tx_mux4to1, tx_predrv (extracted layout)

docs/plots/layout_path.png (layout/plot_layout.py from the GDS of layout/tx_clkbuf.py,
layout/tx_mux4to1.py and layout/tx_predrv.py, `make layout`). Each block is one klayout.db script
that draws its own devices with the shared pieces of layout/draw.py and writes its LEF abstract
(layout/lef.py: every port on its labelled metal, all other metal as obstruction); each is signed
off alone (signoff/BLOCK.toml, kind analog: drc, lvs, pex and lef, and its one row at tt, ss and
ff on the extracted layout), and every bench of the lane simulates its extraction (capacitance
only, parallel fingers merged). Figures: `signoff run signoff/tx_predrv.toml` and `signoff run
signoff/tx_mux4to1.toml` (both SIGNOFF PASS) and `signoff sim signoff/tx_clkbuf.toml clkbuf_load`
on the integration of the drawn path (main at cef3e66 holds the same blocks and benches); the
clean-clone run that the README names repeats them.

| block | size (um, um2) | metals | extracted wiring | row (limit) | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| tx_clkbuf (x4) | 31.72 x 9.65, 306.1 | li, met1, met2, met3 | 93.9 fF | clkbuf_duty (at most 3 ps) | 2.28 | 0.71 | 2.29 |
| tx_mux4to1 (x2) | 23.3 x 15.7, 368.0 | li, met1, met2 | 94.2 fF | mux_window_dcd (at most 10 ps) | 0.37 | 1.96 | 2.02 |
| tx_predrv (x2) | 20.39 x 24.80, 505.7 | li, met1, met2, met3 | 99.7 fF | predrv_edge (at most 80 ps) | 63.2 | 77.97 | 53.9 |

- tx_clkbuf: ten inverter columns, the y path and its mirror image the yb path about the input;
  seven metal2 tracks in an order symmetric about a. Its sizes cancel the duty error that its
  kit clkinv_4 source brings (a's own: 1.34 / 6.59 / 4.84 ps), so that y's is -2.28 / +0.71 /
  +2.29 ps signed; the price is an a-to-y delay of 354 / 462 / 273 ps and a y-to-yb skew of up to
  33 ps at ss (yb's own duty error 47 ps at ss, no limit; open). Supply 1.45 / 1.35 / 1.67 mW.
- tx_mux4to1: four window slices drawn alike and the small inverter that now makes yb from y (its
  yb copy is gone: 26.9 fF less on every phase); the four clock tracks of equal length between vss
  shields. Each phase pin is 17.5 fF (8.7 fF of it the drawn track), each data input 6.8 to 8.4 fF.
  Window duty-cycle distortion, windows 0..3: +0.28 / -0.23 / +0.27 / -0.37 ps (tt), +1.32 / +1.72
  / +1.96 / -0.22 ps (ss), -1.49 / -2.02 / -1.67 / -1.75 ps (ff). On the schematic alone, which
  carries no wire, the row misses (11.9 / 17.4 / 6.4 ps): the lane simulates the extraction.
- tx_predrv: two mirrored rows of stage columns; input capacitance of a 15.0 fF extracted. Its y to
  yb skew (no limit), rising / falling data: +5.1 / -2.6 (tt), -3.1 / +5.9 (ss), +7.2 / -0.7 ps
  (ff). predrv_edge at ss has 2 ps of margin (yb's fall).

## Blocks (tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv drawn)

| cell | devices | the size that limits it |
|---|---|---|
| tx_clkbuf (x4) | 20 MOSFETs (76 drawn fingers); drawn, its wiring extracted | the first stage A1 (n 6.08 / p 13.92 um) and the output NMOS (8.24 um) against the source's duty error (circuits/tx_clkbuf.spice) |
| tx_div4 | 44 MOSFETs, 4 MIM wire loads | the ld buffer on flop 2's slave node, 1.5 / 3 um: ld's clock-to-out |
| tx_mux16to4 | 468 MOSFETs, 16 MIM wire loads | the retiming flops' slave gate and output inverters: clock-to-out of m and p; its clock input buffer keeps the clock pin load (paid on every clock net) small |
| tx_mux4to1 (x2) | 46 MOSFETs; drawn, its wiring extracted | the NAND3's clock devices (2.5 / 2 um, the phases' load) against the NAND4 (2.7 / 7.6 um): the windows' duty-cycle distortion (circuits/tx_mux4to1.spice) |
| tx_predrv (x2) | 18 MOSFETs; drawn, its wiring extracted | the output inverters (n 16 / p 42 um) into 32 AOI22 inputs and the drawn column; the yb path sized so that yb does not fall early |
| tx_sst_half (x2) | 896 MOSFETs (3 040 drawn fingers), 32 res_high_po and 2 shorted dummies; drawn, its wiring extracted | the NMOS trim range: at ss the pull-down reaches 48.84 ohm only at code 63 (50 ohm at 57) |
| tx_replica | 514 MOSFET instances, 20 res_high_po, 38 MIM | the StrongARM input pair, 4 x 4 / 0.5 um per side: the untrimmed offset; the isolation gates (2 x 4 / 2 x 8 um), matched on both inputs, and their closing delay after cmp_clk falls (circuits/tx_replica.spice) |
| tx_clkdummy (x64, in the lane top) | 2 MOSFETs (MOS capacitors) | one tx_mux4to1 NAND3 clock input's gates, n 2.5 / p 2 um (5.3 fF): the unit of the dummy loads that give the eight clock nets the same load |
| tx_lane (top) | 8 MIM route loads, 64 tx_clkdummy | each clock net's 200 um route estimated at 40 fF; with the dummies every phase carries the same load on y and yb (docs/failures/lane-clock-phase-loads.md) |

## The process corners sf and fs, and mismatch (model; docs/sweeps.md)

`make corners` (the model bench at sf and fs, 1.8 V, 27 C, nominal resistors and capacitors) and
`make mismatch` (the model bench at tt with five mismatch samples), model with tx_sst_half
extracted, each run once on 2026-12-19, on the logic before its repairs, and not rerun since
(docs/sweeps.md gives the commands, commits and every figure). Every model row's limit held at
sf, at fs and in every sample: codes 14 / 7 (sf) and 7 / 9 (fs); supply restore 819 / 0 word
clocks, temperature restore 753 / 702 (at most 2 000); PRBS31 0 errors in 10^6 bits on each
channel; over the five samples the temperature restore spans 437 to 718 word clocks and the long
channel's noiseless eye 354.6 to 362.3 mV. In this kit's models sf is the fast NMOS and slow PMOS
corner (nfet +8.0 %, pfet -13.3 % of saturation current against tt). Signoff judges none of
these: they are recorded runs, not sign-off corners.

## Not yet verified

- Gate-level simulation of tx_logic (the synthesised or routed netlist); the logic bench runs the
  RTL only.
- COMRESET and COMINIT on transistors: the idle bench sends COMWAKE (the same burst edges, gaps of
  320 UI); the 960 UI gaps were run on the RTL only.
- The post override's residue: it reaches the legs 1.21 / 1.66 UI after the first constant bit at
  tt / ss, in the second UI, against "the same UI" of the specification's notes (met at ff, 0.97
  UI); a post register retimed on the quarter-rate clock is not built.
- cm_tone (at most 5 mV) is on the pending list: 7.55 mV at ss in the clean-clone run at 1d1e176
  (3.17 / 0.85 mV at tt / ff): the legs' pull-up edge is slower than their pull-down
  (docs/attempts/cm_tone.md).
- The watchdog's probe rule bounds the drift rows' runs in probability, not to zero: Gaussian
  noise can pass any number of confirmations (docs/logic.md, "The probe rule"). The watchdog span
  is now twelve six-bit steps (six whole units), which covers the 5 % supply step at ss.
- The routes between the blocks are not drawn (no lane layout): their loads are estimates in the
  lane top; tx_div4, tx_mux16to4, tx_replica and tx_clkdummy are schematics. `make lane-skew`
  (the lane at sf and fs, 1.71 V, 100 C) has not been run on the drawn path.
- Mismatch samples of the replica bench run the decision-by-decision search without the
  continuous replay (it runs at the three corners, and in two ff samples while designing): a
  sample's codes are not checked against a continuous transient.
- Extracted layout of every cell but tx_sst_half (they keep estimated wire loads); wire
  resistance (the extraction is capacitance only); what the drawn driver costs the lane against
  its schematic (not measured on the lane bench as it now starts); the flow's GDS in Magic's drc
  and lvs (signoff times the routed design but draws no check of its layout here); supply noise
  and the lane's switching currents on the comparator; power-up without the divider's .ic state
  (the lane sets the divider's state; the mux16 block bench checks all four); the sf and fs
  corners and the driver's mismatch on transistors (only on the model, above); mismatch between
  the legs of the drawn driver in the lane transient.
