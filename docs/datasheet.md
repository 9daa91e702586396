# gosteady-sst-tx datasheet (first cut, schematic)

A 3 Gb/s NRZ host transmitter lane for SKY130 in the style of SATA Gen2 (no compliance with any
standard is claimed): quarter-rate CMOS serialiser, inverter predrivers and a source-series-
terminated driver of 32 res_high_po legs per side whose output impedance calibrates against an
external precision resistor. Every figure below is an ngspice figure of the schematic (hand-written
SPICE with junction areas and estimated wire loads, no extracted layout) and names the run that
made it. The logic, the model, the layout and the return-loss, de-emphasis and short-channel
benches do not exist yet; their rows are open (signoff/pending).

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply vdd | 1.71 V | 1.80 V | 1.89 V |
| junction temperature | 0 C | 27 C | 100 C |
| bit rate | | 3.0 Gb/s | |
| clock phases ph0..ph270 | | 750 MHz, four phases 90 degrees apart | |
| word d0..d15 | | 16 bits at 187.5 MHz, launched on ld rising | |
| external precision resistor rext | | 422 ohm, 0.1 %, to ground | |

Corners of the sign-off (signoff/tx.limits.toml): tt (tt, 1.8 V, 27 C); ss (ss, 1.71 V, 100 C,
high resistors and capacitors); ff (ff, 1.89 V, 0 C, low resistors and capacitors).

## Pins

See the README's interface table. Codes pu0..4 and pd0..4 are binary (bit 4 the most significant),
a larger code a stronger side; post0..31 is a thermometer of legs on the post tap.

## Lane figures

<!-- lane figures are filled in from the sign-off run named below -->
| corner | codes pu / pd (found by the lane's own search) | bits compared | errors | eye height | eye width | energy |
|---|---|---|---|---|---|---|
| tt | 10 / 8 | 288 | 0 | 320.2 mV | 0.75 UI | 15.06 pJ/bit |
| ss | 25 / 25 | 288 | 0 | 248.1 mV | 0.58 UI | 13.70 pJ/bit |
| ff | 3 / 2 | 288 | 0 | 338.2 mV | 0.77 UI | 16.33 pJ/bit |

From `signoff run signoff/tx.toml` inside `bash .ci/run` on a clean clone, 2026-12-19 (schematic;
build/signoff/tx/spec/lane/CORNER/lane_result.json for the energies at ss and ff, which no row
judges). `make lane` on the same day gave the same tt figures and docs/plots/eye_long_tt.png.
The least margin is the eye width at ss (0.58 UI against 0.55). The energy at tt is 0.06 pJ over
the stretch row's 15 pJ (the specification's row, 25 pJ, is met).

The lane bench (benches/lane/lane.py): the calibration search on the transistor replica at the
lane's own corner gives the codes; then PRBS7 as 16-bit words through every cell, the long channel
(13.98 dB at 1.5 GHz, 200 fF of pad and ESD at each end) and a 100 ohm far-end termination;
20 words sent, the first 2 skipped while the pipeline and channel settle. The eye is measured on
the far-end differential voltage at 64 phases of the UI (txlane/measure.py); the energy is the
mean power of the tx_ cells' supply over the compared bits, divided by 3 Gb/s (the bench's
sources run from a separate supply). ngspice's devices are silent in transient: these figures
hold no noise, and a run of about 290 bits says nothing about a low error rate.

## Calibration

| corner | pu / pd code | zout_pu_ohm | zout_pd_ohm | mismatch, 10 samples: zout_pu (mean, sigma) | zout_pd (mean, sigma) |
|---|---|---|---|---|---|
| tt | 10 / 8 | 50.11 | 51.78 | 49.93 to 51.29 (50.42, 0.55) | 51.60 to 51.87 (51.76, 0.08) |
| ss | 25 / 25 | 50.86 | 51.51 | 50.47 to 51.77 (51.09, 0.41) | 51.12 to 52.04 (51.44, 0.26) |
| ff | 3 / 2 | 50.93 | 54.48 | 48.80 to 51.01 (50.70, 0.67) | 51.05 to 54.54 (53.12, 1.72) |

From `signoff run signoff/tx.toml` inside `bash .ci/run` on a clean clone, 2026-12-19 (schematic).
The search keeps the last code on
the weak side of the target, so both sides sit up to one step above 50 ohm; at ff the codes fall
near the bottom of the range, where one step is about 2.7 ohm, and the pull-down lands at up to
54.5 ohm: the least margin of the calibration (0.5 ohm to the 55 ohm bound).

The replica bench (benches/replica/replica.py) runs the successive-approximation search that the
logic will run, MSB first, each step decided by the StrongARM comparator in a transient
simulation: pull-up against rext, then pull-down against the calibrated pull-up. It then drives
a 50 ohm load to vdd/2 from one tx_sst_half at the codes found and gives zout_pu_ohm =
(vdd - v_pad) / i_pad driving high and zout_pd_ohm = v_pad / i_pad driving low. Mismatch samples
(ten at each corner, fixed seeds) draw the comparator's offset and the replica-to-leg mismatch;
nothing trims the offset.

## Impedance against code (one half, 50 ohm load to vdd/2)

DC sweep of one leg, scaled by 1/32 (circuits/tx_sst_half.spice gives the table):

| corner | code 0 pu / pd | code 16 pu / pd | code 31 pu / pd | 50 ohm near code |
|---|---|---|---|---|
| tt | 74.2 / 81.4 | 45.7 / 43.8 | 40.8 / 38.4 | 10 |
| ss | 94.5 / 118.0 | 55.6 / 57.3 | 48.9 / 48.6 | 27 |
| ff | 60.4 / 64.1 | 38.2 / 36.3 | 34.4 / 32.2 | 3 |

## Blocks

| cell | devices | the size that limits it |
|---|---|---|
| tx_clkbuf (x4) | 20 MOSFETs, 2 MIM wire loads | output inverters, n 11.5 / p 30 um: edge rate and most of the power |
| tx_div4 | 44 MOSFETs, 4 MIM wire loads | the ld buffer on flop 2's slave node, 1.5 / 3 um: ld's clock-to-out |
| tx_mux16to4 | 464 MOSFETs, 14 MIM wire loads | the retiming flops' slave gate (2 / 4 um) and output inverters (3 / 6 um): clock-to-out of m and p |
| tx_mux4to1 (x2) | 96 MOSFETs | the NAND4's four series NMOS (2 um): the falling edge and the clock-to-out (12 ps of duty-cycle distortion at ss) |
| tx_predrv (x2) | 18 MOSFETs | the output inverters, n 16 / p 42 um, into 32 AOI22 inputs and the column wire |
| tx_sst_half (x2) | 822 MOSFETs, 32 res_high_po, 2 MIM wire loads | the NMOS trim range: at ss the pull-down reaches 48.6 ohm only at code 31 |
| tx_replica | 389 MOSFETs, 20 res_high_po, 17 MIM | the StrongARM input pair, 4 x 4 / 0.5 um per side: the untrimmed offset |

The lane top (circuits/tx_lane.spice) holds 2 849 MOSFETs. A whole-lane transient costs about
4.3 CPU seconds a bit in ngspice (docs/failures/lane-simulation-cost.md).

## Not yet verified

Extracted layout (nothing is drawn yet); return loss; de-emphasis levels and steps; the short
channel; supply and temperature drift of the calibration (needs the logic and the model); supply
noise and the lane's switching currents on the comparator; power-up without the divider's .ic
state (the lane bench sets the divider's state; the block bench checks all four power-up states).
