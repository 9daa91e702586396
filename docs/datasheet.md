# gosteady-sst-tx datasheet (schematic and model)

A 3 Gb/s NRZ host transmitter lane for SKY130 in the style of SATA Gen2 (no compliance with any
standard is claimed): quarter-rate CMOS serialiser, inverter predrivers and a source-series-
terminated driver of 32 res_high_po legs per side whose output impedance calibrates itself against
an external precision resistor, with the logic (tx_logic, SystemVerilog) that calibrates it, keeps
it calibrated and feeds it PRBS7, PRBS31 or a user word.

Every figure below names the run that made it and says where it comes from: **schematic** (ngspice
on the hand-written SPICE cells, with junction areas and estimated wire loads; nothing is drawn or
extracted yet), **model** (the bit-by-bit Python model of model/, built at each corner from block
simulations of the same schematic) or **RTL** (tx_logic in Icarus). Unless a line says otherwise
the run is `signoff run signoff/tx.toml` inside `bash .ci/run` on a clean clone of main at
commit 7b8ed8c, 2026-12-19 (below: "the sign-off run"); its folders are build/signoff/tx/spec/BENCH/CORNER/.
ngspice's devices are silent in transient: the transistor figures carry no noise, and a few
hundred bits say nothing about a low error rate. Error rates below are the model's estimates.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply vdd | 1.71 V | 1.80 V | 1.89 V |
| junction temperature | 0 C | 27 C | 100 C |
| bit rate | | 3.0 Gb/s | |
| clock phases ph0..ph270 | | 750 MHz, four phases 90 degrees apart | |
| word d0..d15 | | 16 bits at 187.5 MHz, launched by tx_logic on the falling edge of ld | |
| logic word clock | | 93.75 MHz (32-bit words), made in tx_logic from ld | |
| external precision resistor rext | | 422 ohm, 0.1 %, to ground | |

Corners of the sign-off (signoff/tx.limits.toml): tt (tt, 1.8 V, 27 C); ss (ss, 1.71 V, 100 C,
high resistors and capacitors); ff (ff, 1.89 V, 0 C, low resistors and capacitors). The model's
drift runs also use each corner at vdd +-5 % and at 0 and 100 C.

## Pins

See the README's interface table. The driver's codes pu0..4, pd0..4 and the replica's codes
rpu0..4, rpd0..4 are binary (bit 4 the most significant), a larger code a stronger side;
post0..31 is a thermometer of legs on the post tap. Presets (tx_logic's reset values): long 11,
short 5 of 32.

## The lane on transistors (long channel, long preset 11 of 32)

| corner | codes pu / pd (tx_logic on the model) | bits compared | errors | eye height | eye width | energy |
|---|---|---|---|---|---|---|
| tt | 9 / 8 | 288 | 0 | 396.9 mV | 0.844 UI | 15.05 pJ/bit |
| ss | 24 / 25 | 288 | 0 | 331.3 mV | 0.828 UI | 13.85 pJ/bit |
| ff | 3 / 3 | 288 | 0 | 416.6 mV | 0.859 UI | 16.82 pJ/bit |

The lane bench (benches/lane/lane.py --bench lane) first runs the model stage at its corner
(block simulations, then tx_logic calibrating on the model: the codes above) and captures 20
PRBS7 words from tx_logic's generator; then the whole transistor lane (every tx_ cell, 2 853
MOSFETs) as three segments of eight words, each from idle with its own prefix word from the
sequence (16 bits skipped while the pipeline and the driver start), 96 bits compared in each:
288 bits in all at one sampling phase. Kit flops (sky130_fd_sc_hd__dfxtp_1) launch d0..d15 on the
falling edge of the lane's own ld; the four phases and every static level come through kit
standard cells; the long channel (13.98 dB at 1.5 GHz, 200 fF of pad and ESD at each end) ends
in 100 ohm differential. The eye is measured at 64 phases of the UI (txlane/measure.py,
compare_segments over the three segments). The energy is the mean power of the four tx_ supplies
over the compared bits, divided by 3 Gb/s; the kit cells, the channel and the logic are excluded.

### Energy by block (pJ/bit, the same run)

The specification's row (at most 25 pJ/bit at tt) is met with 15.05; the stretch row (15 pJ/bit)
is missed by 0.05 pJ/bit. The driver's supply carries 71 % of it (the SST legs' current into the
termination and the predrivers); the replica's 2.5 pJ/bit is mostly static current: its replica
legs conduct whenever en is high (into rext, and through the pull-up/pull-down pair), and so does
its divider. Turning the replica off between watchdog checks would save most of it (not done in
this release, and not simulated).

| corner | clocks (vddc) | serializer (vdds) | driver (vddd) | replica (vddr) | all |
|---|---|---|---|---|---|
| tt | 1.23 | 0.60 | 10.70 | 2.51 | 15.05 |
| ss | 1.16 | 0.57 | 9.81 | 2.31 | 13.85 |
| ff | 1.34 | 0.66 | 12.06 | 2.76 | 16.82 |

## The model beside the transistors

| channel, corner | transistors: height / width | model: height / width | height error (at most 20 %) | width error (at most 20 %) |
|---|---|---|---|---|
| long, tt (288 bits, lane) | 396.9 mV / 0.844 UI | 401.7 mV / 0.812 UI | 1.21 % | 3.70 % |
| long, ss (288 bits, lane) | 331.3 mV / 0.828 UI | 362.1 mV / 0.781 UI | 9.30 % | 5.66 % |
| long, ff (288 bits, lane) | 416.6 mV / 0.859 UI | 425.9 mV / 0.812 UI | 2.23 % | 5.45 % |
| short, tt (127 bits, driver-plus-channel bench) | 1058.4 mV / 0.828 UI | 1039.4 mV / 0.922 UI | 1.80 % | 11.32 % |

The model (docs/model.md): the channel's impulse response from an AC analysis of the same
netlist (checked against a step transient); the driver's pad waveforms from one block transient
at the corner (clock buffers, both tx_mux4to1, both tx_predrv and both tx_sst_half into the
channel's ends, on a PRBS pattern), cut into one-UI segments indexed by the two bits before each
edge, the bit and the mux window that sends it, placed at each window's own timing; the far end
is their superposition through the channel. A linear model of the same driver read the ss eye
13 % high and 26 % wide (docs/failures/model-linear-driver.md). The comparison is on the very bits,
codes and preset of the transistor run, with the model's noise and jitter set to zero, and both
eyes are measured by the same code.

### The model over a million bits, and its error-rate estimates

| figure | tt | ss | ff |
|---|---|---|---|
| PRBS31 bits, long channel (preset 11) | 1000000 | 1000000 | 1000000 |
| errors, long channel | 0 | 0 | 0 |
| PRBS31 bits, short channel (preset 5) | 1000000 | 1000000 | 1000000 |
| errors, short channel | 0 | 0 | 0 |
| far-end eye height, short channel, noise and jitter zero (mV) | 1010.0 | 953.6 | 1071.0 |
| estimated error rate, long channel (log10, an estimate) | -6474 | -7714 | -9529 |
| estimated error rate, short channel (log10, an estimate) | -19460 | -14020 | -25710 |

PRBS31 from the all-ones seed, bit by bit, with the stated noise and jitter, seeded: noise is the
driver's own thermal noise at the pads (ngspice .noise of a half with its 50 ohm load, 10 MHz to
3 GHz: about 0.05 mV rms differential), jitter 1 ps rms on every UI boundary (an assumed clock
source). The error rate is an estimate from those two alone at the best sampling point; it leaves
out supply and substrate noise, crosstalk, the receiver's own noise and any deterministic jitter
not in the model, so it is far more optimistic than a link budget would be. Read it as "the eye
is open by many sigma of the stated noise", not as a rate.

### De-emphasis presets (model)

`make presets` (docs/presets.md, model, PRBS31 at ss, every setting 0..15): the long channel's
eye is closed below setting 5 and largest at 11 (313 mV, 0.69 UI; setting 8, the first cut's
choice, gave 183 mV, 0.44 UI); the short channel's widest eye is at 5 to 9 (setting 5: 949 mV,
0.81 UI).

## Calibration and its drift

### Impedance after calibration on transistors (replica bench)

| corner | pu / pd code | zout_pu_ohm | zout_pd_ohm | mismatch, 10 samples: zout_pu, least to greatest (mean, sigma) | zout_pd (mean, sigma) |
|---|---|---|---|---|---|
| tt | 10 / 8 | 50.11 | 51.78 | 49.93 to 51.29 (50.42, 0.55) | 51.60 to 51.87 (51.76, 0.08) |
| ss | 25 / 25 | 50.86 | 51.51 | 50.47 to 51.77 (51.09, 0.41) | 51.12 to 52.04 (51.44, 0.26) |
| ff | 3 / 2 | 50.93 | 54.48 | 48.80 to 51.01 (50.70, 0.67) | 51.05 to 54.54 (53.12, 1.72) |

The replica bench (benches/replica/replica.py): tx_logic's own search in Icarus (cocotb), each
decision answered by a transient of the transistor tx_replica that starts at the previous code's
operating point, changes the codes when the logic does and is read when the logic clocks the
comparator (16 to 29 decisions a run); then operating points of one tx_sst_half at the codes
found into 50 ohm to vdd/2: zout_pu = (vdd - v_pad) / i_pad driving high, zout_pd = v_pad / i_pad
driving low. Mismatch samples draw the comparator's offset and the replica-to-leg mismatch;
nothing trims the offset. The search keeps the last code on the weak side, so both sides sit up to
one step above 50 ohm; at ff the codes fall near the bottom of the range, where one step is about
2.7 ohm, and the pull-down lands at up to 54.5 ohm: the least margin of the calibration.

The model's calibration (tx_logic on the model, which assumes a comparator offset of +1 sigma,
3.36 mV) settles one pull-up step lower at tt (9 / 8) and ss (24 / 25); the transistor replica
without mismatch gives 10 / 8 and 25 / 25.

### Drift (model and RTL)

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| after a 5 % supply step, word clocks until restored (at most 2 000) | 307 | 342 | 0 |
| then the largest span of either code (at most 1 step) | 1 | 0 | 1 |
| in and after the 1 ms ramp, longest run out of step (at most 2 000 word clocks) | 629 | 84 | 201 |
| then the largest span of either code (at most 1 step) | 0 | 0 | 0 |

tx_logic on the model at each corner: a 5 % supply step up and down after calibration, and a
1 ms linear ramp from 0 to 100 C and back (93 750 word clocks each way), the comparator's noise
0.5 mV rms; the counts are those of the specification's notes (model/drift.py), the worst of both
directions. The pull-down's "settled code" is the pull-down search's result against the pull-up
code held at that moment (the pull-down calibrates against the calibrated pull-up; docs/logic.md).
The watchdog checks each side every 512 word clocks with one probe a step weaker and one a step
stronger on the replica's own codes; the driver's codes move only when a restarted search settles.
docs/plots/drift_tt.png shows the codes and the model's impedance against word clocks in the
drift runs at tt (model/plots.py on the sign-off run's model folder).

## Return loss (schematic)

| corner | codes pu / pd | rl_min_db (limit at least 12) | where |
|---|---|---|---|
| tt | 9 / 8 | 18.95 dB | 1.500 GHz, both states |
| ss | 24 / 25 | 20.42 dB | 1.500 GHz, both states |
| ff | 3 / 3 | 17.93 dB | 1.500 GHz, both states |

The rl bench (benches/rl/rl.py): both tx_sst_half at the codes of tx_logic on the model, post 0,
the predrivers holding each static state through their real outputs, 200 fF of pad and ESD
capacitance at each pad, 50 ohm ports to vdd/2; AC from 10 MHz to 1.5 GHz (150 points);
-20 log10 |S11dd| with a 100 ohm differential reference (scikit-rf, txlane/rl.py). The worst
point is the top of the band, where the pads' capacitance dominates.

## De-emphasis (schematic)

| setting k | nominal (dB) | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|---|
| 0 | 0.00 | -0.16 | -0.23 | -0.06 |
| 1 | 0.56 | 0.35 | 0.29 | 0.43 |
| 2 | 1.16 | 0.91 | 0.86 | 0.97 |
| 3 | 1.80 | 1.51 | 1.47 | 1.56 |
| 4 | 2.50 | 2.17 | 2.13 | 2.20 |
| 5 | 3.25 | 2.89 | 2.86 | 2.91 |
| 6 | 4.08 | 3.68 | 3.67 | 3.69 |
| 7 | 5.00 | 4.57 | 4.56 | 4.57 |
| 8 | 6.02 | 5.57 | 5.57 | 5.56 |
| 9 | 7.18 | 6.71 | 6.71 | 6.68 |
| 10 | 8.52 | 8.02 | 8.04 | 8.00 |
| 11 | 10.10 | 9.59 | 9.62 | 9.56 |
| 12 | 12.04 | 11.52 | 11.54 | 11.48 |
| 13 | 14.54 | 14.01 | 14.03 | 13.98 |
| 14 | 18.06 | 17.54 | 17.55 | 17.52 |
| 15 | 24.08 | 23.60 | 23.58 | 23.61 |
| **deemph_min_db** (at most 0.1) | | -0.160 | -0.228 | -0.061 |
| **deemph_max_db** (at least 6) | | 23.60 | 23.58 | 23.62 |
| **deemph_step_max_db** (at most 1.2) | | 1.141 | 1.146 | 1.127 |

The deemph bench (benches/deemph/deemph.py): both tx_predrv and both tx_sst_half into 100 ohm
differential with 200 fF at each pad, at the codes of tx_logic on the model, settings 0 to 15 in
one transient of 256 bits (runs of five identical bits of each polarity, one settle bit where the
setting changes); 20 log10(v_first / v_steady) at the centre of the first and of the fourth bit
after each transition, the mean of both polarities (txlane/deemph.py). Measured levels run 0.2 to
0.5 dB under the nominal -20 log10(1 - 2k/32): the first bit has not fully settled at its centre,
and the legs that fight each other in de-emphasis are not linear resistors (circuits/tx_sst_half.spice
gives the DC levels). The step row runs from setting 0 to the first setting at or above 6 dB
(setting 9).

## Impedance against code (one half, 50 ohm load to vdd/2)

DC sweep of one leg, scaled by 1/32 (circuits/tx_sst_half.spice gives the table; schematic):

| corner | code 0 pu / pd | code 16 pu / pd | code 31 pu / pd | 50 ohm near code |
|---|---|---|---|---|
| tt | 74.2 / 81.4 | 45.7 / 43.8 | 40.8 / 38.4 | 10 |
| ss | 94.5 / 118.0 | 55.6 / 57.3 | 48.9 / 48.6 | 27 |
| ff | 60.4 / 64.1 | 38.2 / 36.3 | 34.4 / 32.2 | 3 |

## The logic (RTL)

tx_logic (rtl/, seven modules): 195 flip-flops; yosys (read_slang, synth on the typical Liberty,
no placement) maps it to 994 cells, about 8 500 um2, no latch. The logic bench
(benches/logic/logic.py, cocotb on Icarus around the model's nominal replica) runs 14 cases in
the sign-off run, none failing: power-up calibration with the codes settling near 0, 16 and 29,
supply steps, temperature ramps, references out of range at both ends (flagged), a comparator
stuck at either level (time-out), PRBS7, PRBS31 and the user word on d against txlane/prbs.py,
presets, no dithering with comparator noise of 0.3 step on a code boundary, and the reset test
(77 output bits, none X or Z). Its launch window into tx_mux16to4, by hand from the kit's Liberty
tables until the flow times it (docs/logic.md): setup margin 2.05 ns (slow) and 3.25 ns (fast),
hold margin 2.46 ns (slow) and 1.79 ns (fast). The mux's side of that window, from its own block
bench (benches/blocks/mux16/capture_bench.py, schematic, design-time headers): d must hold still
from 1.01 to 1.18 ns after ld rises at ss (1.12 to 1.23 ns at tt, 1.18 to 1.26 ns at ff), so a
word launched on the falling edge of ld has 3.68 ns to arrive at ss.

## Blocks (schematic)

| cell | devices | the size that limits it |
|---|---|---|
| tx_clkbuf (x4) | 20 MOSFETs, 2 MIM wire loads | output inverters, n 11.5 / p 30 um: edge rate and most of the clock power |
| tx_div4 | 44 MOSFETs, 4 MIM wire loads | the ld buffer on flop 2's slave node, 1.5 / 3 um: ld's clock-to-out |
| tx_mux16to4 | 468 MOSFETs, 16 MIM wire loads | the retiming flops' slave gate and output inverters: clock-to-out of m and p; its clock input buffer keeps phase 0 on time (docs/failures/lane-slow-corner-window.md) |
| tx_mux4to1 (x2) | 96 MOSFETs | the NAND4's four series NMOS (2 um): the falling edge |
| tx_predrv (x2) | 18 MOSFETs | the output inverters into 32 AOI22 inputs and the column wire; the yb path sized so that yb does not fall early |
| tx_sst_half (x2) | 822 MOSFETs, 32 res_high_po, 2 MIM wire loads | the NMOS trim range: at ss the pull-down reaches 48.6 ohm only at code 31 |
| tx_replica | 389 MOSFETs, 20 res_high_po, 17 MIM | the StrongARM input pair, 4 x 4 / 0.5 um per side: the untrimmed offset |

## Not yet verified

Extracted layout (nothing is drawn yet); the logic through the OpenROAD flow (its timing, and the
launch window of d into tx_mux16to4 with a real clock tree); gate-level simulation of tx_logic;
supply noise and the lane's switching currents on the comparator; power-up without the
divider's .ic state (the lane sets the divider's state; the mux16 block bench checks all four);
the process corners sf and fs; mismatch of the whole driver (only the replica bench draws it).
