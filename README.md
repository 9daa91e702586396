# gosteady-sst-tx: a 3 Gb/s self-calibrating SST transmitter lane for SKY130

gosteady-sst-tx is hard IP for a SKY130 storage-controller chip: a 3 Gb/s NRZ host transmitter in the
style of SATA Gen2 (no compliance with any standard is claimed), at 1.8 V +-5 % and 0 to 100 C. It runs
at quarter rate: a CMOS 16:4 latch mux and a 4:1 mux on four 750 MHz phases feed an inverter
predriver and a source-series-terminated (SST) driver of 32 res_high_po legs per side, split between
a main and a post-cursor tap in steps of 1/32. Its output impedance calibrates itself: a replica leg
drives an external precision resistor, a StrongARM comparator with no offset trim compares that level
with a res_high_po half-supply divider, and a search trims the pull-up and then the pull-down code until
the level settles. This first release is the whole lane as first-cut transistors (schematic): it
carries PRBS7 through the long channel without error, with the eye open in height and width, at the
typical, slow and fast corners, and calibrates within 45 to 55 ohm at all three corners with
mismatch. The logic, the model, the layout and the other benches are still to come (see the
results and signoff/pending).

## Block diagram

```
 logic (to come)                    pu0..4 pd0..4 post0..31 en cal_pd cmp_clk      cmp_out
   | d0..d15 (187.5 MHz words)              |                                      ^
   v                                        v                                      |
 tx_mux16to4 --m0..m3--> tx_mux4to1 (main) --> tx_predrv --+--> tx_sst_half (p) --> txp --\
   ^  ^      --p0..p3--> tx_mux4to1 (post) --> tx_predrv --+--> tx_sst_half (n) --> txn ---> pads, channel,
   |  ck0                     ^ c0 c90 c180 c270                                             100 ohm far end
   ld <-- tx_div4 <-- ck0   tx_clkbuf x4 <-- four 750 MHz bench phases
   (187.5 MHz, also to the logic)           tx_replica: 4 replica legs -> rext (external 422 ohm),
                                            StrongARM vs res_high_po vdd/2 -> cmp_out
```

Each cell is one hand-written SPICE file in circuits/; circuits/tx_lane.spice only wires them.
docs/design.md gives the timing and electrical contracts between the blocks.

## Results

<!-- results:begin -->
Made by `signoff run signoff/tx.toml` inside `bash .ci/run` on a clean clone of main, 2026-12-19 (35 minutes on 8 cores; schematic at tt, ss and ff, ten mismatch samples at each corner for the replica rows); written into this page by scripts/results_table.py from the run's
spec/table.md and signoff/pending. Figures are ngspice figures of the schematic unless
the Where column says otherwise; 'pending' rows are open items of signoff/pending.

| Row | What | Limit | Figure (worst) | Where | Status | Pending reason |
|---|---|---|---|---|---|---|
| prbs_tt | PRBS7 through the long channel, errors at the far end, typical (transistors) | at most 0 | 0 bits | tt; schematic | met |  |
| prbs_tt_bits | PRBS7 bits compared after settling, typical (transistors) | at least 254 | 288 bits | tt; schematic | met |  |
| prbs7_long | PRBS7 at 3 Gb/s, long channel, long preset: errors at the far end (transistors) | at most 0 | 0 bits | tt; schematic | met |  |
| prbs7_long_bits | PRBS7 bits compared after settling (transistors) | at least 254 | 288 bits | tt; schematic | met |  |
| eye_height_long | far-end differential eye height, long channel (transistors) | at least 60 | 248.08 mV | ss; schematic | met |  |
| eye_width_long | far-end differential eye width, long channel (transistors) | at least 0.55 | 0.5781 UI | ss; schematic | met |  |
| eye_height_long_stretch | stretch: far-end eye height, long channel (transistors) | at least 100 (stretch) | 248.08 mV | ss; schematic | met (stretch, gates nothing) |  |
| energy | energy per bit at typical, analog blocks, clock buffers and replica (transistors) | at most 25 | 15.055 pJ/bit | tt; schematic | met |  |
| energy_stretch | stretch: energy per bit at typical (transistors) | at most 15 (stretch) | 15.055 pJ/bit | tt; schematic | missed (stretch, gates nothing) |  |
| model_height_agreement | model against transistor lane: far-end eye height, long channel | at most 20 | none |  | not measured, pending | not built yet: the model does not exist, so the lane prints no agreement |
| model_width_agreement | model against transistor lane: far-end eye width, long channel | at most 20 | none |  | not measured, pending | not built yet: the model does not exist, so the lane prints no agreement |
| short_height_agreement | model against driver-plus-channel bench: eye height, short channel, short preset | at most 20 | none |  | not measured, pending | not built yet: no short-channel bench (it needs the model) |
| short_width_agreement | model against driver-plus-channel bench: eye width, short channel, short preset | at most 20 | none |  | not measured, pending | not built yet: no short-channel bench (it needs the model) |
| zout_pu | single-ended output impedance after calibration, driving high (transistors) | at least 45, at most 55 | 50.932 ohm | ff; schematic | met |  |
| zout_pd | single-ended output impedance after calibration, driving low (transistors) | at least 45, at most 55 | 54.478 ohm | ff; schematic | met |  |
| zout_pu_mismatch | the same, driving high, with mismatch and the untrimmed comparator offset, every sample | at least 45, at most 55 | 51.772 ohm | ss sample 1; schematic | met |  |
| zout_pd_mismatch | the same, driving low, with mismatch and the untrimmed comparator offset, every sample | at least 45, at most 55 | 54.539 ohm | ff sample 3; schematic | met |  |
| return_loss | differential return loss at the pad, worst from 10 MHz to 1.5 GHz (transistors) | at least 12 | none |  | not measured, pending | not built yet: no return-loss bench |
| deemph_top | post-cursor de-emphasis, highest setting (transistors) | at least 6 | none |  | not measured, pending | not built yet: no de-emphasis bench |
| deemph_bottom | post-cursor de-emphasis, lowest setting: off (transistors) | at most 0.1 | none |  | not measured, pending | not built yet: no de-emphasis bench |
| deemph_step | largest step between adjacent de-emphasis settings from 0 to 6 dB (transistors) | at most 1.2 | none |  | not measured, pending | not built yet: no de-emphasis bench |
| drift_supply_restore | after a 5 % supply step, word clocks until the impedance is restored (model) | at most 2000 | none |  | not measured, pending | not built yet: the model and the logic's state machine do not exist |
| drift_supply_hold | after a 5 % supply step and its restoration, each code held within one leg (one step) (model) | at most 1 | none |  | not measured, pending | not built yet: the model and the logic's state machine do not exist |
| drift_temp_restore | in and after a 1 ms ramp from 0 to 100 C, word clocks until the impedance is restored (model) | at most 2000 | none |  | not measured, pending | not built yet: the model and the logic's state machine do not exist |
| drift_temp_hold | after the temperature ramp and its restoration, each code held within one leg (one step) (model) | at most 1 | none |  | not measured, pending | not built yet: the model and the logic's state machine do not exist |
| model_long_errors | PRBS31 through the long channel with the long preset: errors (model) | at most 0 | none |  | not measured, pending | not built yet: the bit-by-bit model does not exist |
| model_long_bits | PRBS31 bits simulated through the long channel (model) | at least 1000000 | none |  | not measured, pending | not built yet: the bit-by-bit model does not exist |
| model_short_errors | PRBS31 through the short channel with the short preset: errors (model) | at most 0 | none |  | not measured, pending | not built yet: the bit-by-bit model does not exist |
| model_short_bits | PRBS31 bits simulated through the short channel (model) | at least 1000000 | none |  | not measured, pending | not built yet: the bit-by-bit model does not exist |
| model_long_ber | estimated error rate, long channel, with the noise and jitter the model states (model estimate) | at most -12 (stretch) | none |  | not measured (stretch, gates nothing) |  |
| model_short_ber | estimated error rate, short channel, with the noise and jitter the model states (model estimate) | at most -12 (stretch) | none |  | not measured (stretch, gates nothing) |  |
| model_short_height | far-end eye height, short channel, short preset (model) | at least 60 (stretch) | none |  | not measured (stretch, gates nothing) |  |
| logic_failures | failed cases of the self-checking logic bench around the model | at most 0 | none |  | not measured, pending | not built yet: no logic and no logic bench |
| logic_cases | cases run: power-up calibration, supply step, temperature ramp, unreachable reference, PRBS7 and PRBS31, presets and time-outs | at least 6 | none |  | not measured, pending | not built yet: no logic and no logic bench |
| logic_unreachable_flagged | a reference outside the code range is flagged by the sequencer | at least 1 | none |  | not measured, pending | not built yet: no logic and no logic bench |
| logic_reset_unknowns | outputs unknown after reset, in Icarus | at most 0 | none |  | not measured, pending | not built yet: no logic and no logic bench |
| flow_violations | detailed-route violations after the stock flow | at most 0 | none |  | not measured, pending | not built yet: no logic, so no flow script |
| flow_setup_slow | worst setup slack, slow corner, 5 % derate | at least 0 | none |  | not measured, pending | not built yet: no logic, so no flow script |
| flow_hold_slow | worst hold slack, slow corner, 5 % derate | at least 0 | none |  | not measured, pending | not built yet: no logic, so no flow script |
| flow_setup_fast | worst setup slack, fast corner, 5 % derate | at least 0 | none |  | not measured, pending | not built yet: no logic, so no flow script |
| flow_hold_fast | worst hold slack, fast corner, 5 % derate | at least 0 | none |  | not measured, pending | not built yet: no logic, so no flow script |
| flow_word_period | word clock period timed (93.75 MHz) | at most 10.667 | none |  | not measured, pending | not built yet: no logic, so no flow script |
| flow_load_period | 2:1 stage clock period timed (187.5 MHz) | at most 5.334 | none |  | not measured, pending | not built yet: no logic, so no flow script |
| flow_derate | on-chip variation derate, early and late, applied in the timing | at least 5 | none |  | not measured, pending | not built yet: no logic, so no flow script |
<!-- results:end -->

### The lane and the calibration at each corner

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

docs/datasheet.md gathers these with the blocks' device counts and limiting sizes.

## The two commands

    make lane     # sets up the venv and runs the transistor lane at typical (signoff sim ... lane --corner tt):
                  # prints bits, errors, eye and energy, and writes docs/plots/eye_long_tt.png
    make test     # sets up and passes the tests: builds from source, runs pytest, runs
                  # `signoff run` whole on each configuration in signoff/, and prints signoff/pending

`bash .ci/run` installs what the project uses on a fresh machine and then runs `make test`.

## Tools the project needs

- `signoff`, the machine's tested sign-off command: it is the project's sign-off, and only its last line
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
  signoff/pending, which CI prints.
- ngspice (45 here), with the SKY130 kit under $PDK_ROOT (sky130A): the signoff command supplies the models.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb, installed into .venv by the
  Makefile from the package registry. Every package that the specification names was served.
- Icarus Verilog, for the logic's bench when it lands.

## Interface

| pins | meaning |
|---|---|
| d0..d15 | 16-bit word at 187.5 MHz, d0 sent first; launched by the logic on the falling edge of ld (tx_mux16to4 captures it at the first rising ck edge after ld rises) |
| ph0, ph90, ph180, ph270 | four 750 MHz phases, phase k rising k UI after phase 0 |
| pu0..pu4, pd0..pd4 | the driver's static pull-up and pull-down trim codes (to both tx_sst_half), binary, bit 4 the most significant, a larger code a stronger (lower-impedance) side; tx_logic changes them only when a calibration search settles |
| rpu0..rpu4, rpd0..rpd4 | the replica's codes (to tx_replica), same coding: the calibration's search and watchdog probe codes, and the held codes otherwise, so that no probe moves the driver |
| post0..post31 | thermometer of legs on the post tap: setting k gives -20 log10(1 - 2k/32) dB of de-emphasis |
| en | 1 drives; 0 leaves txp/txn high-impedance and turns the replica off |
| cal_pd, cmp_clk, cmp_out | calibration: 0 compares the pull-up replica (on rext), 1 the pull-down replica pair; cmp_clk rising edge decides; cmp_out = 1 when the selected level is above vdd/2 |
| rext | the external precision resistor, 422 ohm 0.1 % to ground (E96): the replica balances with vdd/2 across the leg, where a leg is about 5 % more resistive than at the driver's vdd/4 operating point |
| ld | the 187.5 MHz load clock, to the logic |
| txp, txn | the differential output, to the pads |

De-emphasis presets (txlane/presets.py): long channel post setting 8 of 32 (6.0 dB nominal), short
channel 2 of 32 (1.2 dB nominal).

Calibration codes in the lane: until the logic and the model exist, the lane bench runs the same
successive-approximation search that the logic will run, by the transistor comparator's decisions at
the lane's own corner, and uses the codes that it finds.

## Layout of the project

circuits/ (one cell a file), benches/ (lane, replica, channels, block benches, behavioural bring-up
models), txlane/ (measurement code: waveform reader, PRBS, eye, bit comparison, energy), tests/
(pytest; cases/ holds inputs that the project wrote), signoff/ (tx.toml, the locked tx.limits.toml,
pending), docs/ (design notes, datasheet, plots/, failures/, attempts/), Makefile, .ci/run.
