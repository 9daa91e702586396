# gosteady-sst-tx: a 3 Gb/s self-calibrating SST transmitter lane for SKY130

gosteady-sst-tx is hard IP for a SKY130 storage-controller chip: a 3 Gb/s NRZ host transmitter in the
style of SATA Gen2 (no compliance with any standard is claimed), at 1.8 V +-5 % and 0 to 100 C. It runs
at quarter rate: a CMOS 16:4 latch mux and a 4:1 mux on four 750 MHz phases feed an inverter
predriver and a source-series-terminated (SST) driver of 32 res_high_po legs per side, split between
a main and a post-cursor tap in steps of 1/32. Its output impedance calibrates itself: a replica leg
drives an external precision resistor, a StrongARM comparator with no offset trim compares that level
with a res_high_po half-supply divider, and the logic's state machine steps the replica's pull-up and
then its pull-down code until the comparator's decision settles; the driver's codes then move to the
settled codes one step at a time, a step every four word clocks. A drift watchdog with hysteresis
keeps checking the held codes on the replica's own code pins and moves the driver's codes, again one
step at a time, only when a side has drifted past its dead band.

This release holds the whole lane as first-cut transistors, the synthesisable SystemVerilog
logic (rtl/, top tx_logic: word path and 2:1 stage, PRBS7 and PRBS31, de-emphasis presets,
calibration state machine with its watchdog, bring-up sequencer, the link's modes and the host's
register port), the bit-by-bit Python model
(model/) built at each corner from block simulations, with cocotb running the real tx_logic in
Icarus against the model's replica and comparator, and the layouts of four blocks: the driver's
output half tx_sst_half and the 3 Gb/s path's clock buffer tx_clkbuf, 4:1 mux tx_mux4to1 and
predriver tx_predrv (layout/BLOCK.py, one klayout.db script each, writing the block's GDS and its
LEF abstract; each block's own sign-off in signoff/BLOCK.toml). Every bench simulates those four as
extracted from their layouts (capacitance only); the other cells (tx_div4, tx_mux16to4,
tx_replica and the dummy clock load tx_clkdummy) are schematics with estimated wire loads, and the
lane top carries the estimated loads of the routes between the blocks, which are not drawn. The
transistor lane runs with the codes that tx_logic found on the model at its corner and with PRBS7 words from
tx_logic's generator. tx_logic also runs through the kit's stock OpenROAD flow (flow/, sky130hd,
slow and fast Liberty corners, 5 % derate), routed and timed with d's crossing into tx_mux16to4
(docs/logic.md).

## Block diagram

```
 tx_logic (rtl/)        pu0..5 pd0..5 post0..31 en | rpu0..5 rpd0..5 rep_en cal_pd cmp_clk cmp_out
   | d0..d15 (187.5 MHz words)              |                                      ^
   v                                        v                                      |
 tx_mux16to4 --m0..m3--> tx_mux4to1 (main) --> tx_predrv --+--> tx_sst_half (p) --> txp --\
   ^  ^      --p0..p3--> tx_mux4to1 (post) --> tx_predrv --+--> tx_sst_half (n) --> txn ---> pads, channel,
   |  ck0                     ^ c0 c90 c180 c270                                             100 ohm far end
   ld <-- tx_div4 <-- ck0   tx_clkbuf x4 <-- four 750 MHz bench phases
   (187.5 MHz, also to the logic)           tx_replica: 4 replica legs -> rext (external 422 ohm),
                                            StrongARM vs res_high_po vdd/2 -> cmp_out
```

Each cell is one hand-written SPICE file in circuits/; circuits/tx_lane.spice wires them and
carries the routes' estimated loads and the dummy gate loads (tx_clkdummy) that give the eight
clock nets, y and yb of every phase, the same load.
docs/design.md gives the timing and electrical contracts between the blocks.

How the benches simulate. Every bench makes its own figures in its own run folder: nothing is
shared between benches and nothing outlives a run. Each run writes its own copies of the sign-off
header and netlist (txlane/kitmodels.py, docs/decks.md): the kit's FET model file reduced to the
bins that the run's devices reach (byte-identical output; a kit FET instance holds 0.05 MB instead
of 0.78 MB) and the kit standard cells' parallel fingers merged. Every source time of a transient
deck lies on one 1/9 ps grid and is printed in full (txlane/timegrid.py), so that edges that
coincide by design coincide in the deck. The time steps are chosen by convergence checks against
runs at TMAX 2.5 ps and reltol 1e-4 (docs/convergence.md: the lane deck at 7.5 ps, the model's
driver transient at 5 ps, within 1 mV at the far end's eye centres; the driver benches' steps in
docs/convergence-driver-benches.md). Latencies that place a bench's stimulus are measured by that
bench in its own run (the idle bench's post pins: benches/idle/latency.py).

## Results

**This table is from the run at 93ad9a0**, before the tri-state leg, the half's buses, the clock
complements made in tx_div4 and tx_mux16to4 and the replica's sleep. The figures of the design as it
is now are in the next section ("The lane, the model and the calibration at each corner") and in
docs/datasheet.md, from the clean-clone runs at 97dd179 (stopped after its lane at tt failed a check
of the energy's sign and its de-emphasis bench at ss failed a spread check, both mended since,
docs/failures/) and 484a55a (not ended when this page was written); this table is to be written again
by scripts/results_table.py from a whole run of the present design.

<!-- results:begin -->
Made by `signoff run signoff/tx.toml` inside a clean-clone `bash .ci/run` of main at commit 93ad9a0, 2026-12-21 (tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv extracted from their drawn layouts, capacitance only, in every bench that simulates them; the other cells schematic; ten mismatch samples at each corner for the replica rows; the model and RTL rows from the model bench and the logic bench of the same run; the flow rows from the flow bench; the pending list as at 4d77c7c; written into this page by scripts/results_table.py from the run's
spec/table.md and signoff/pending. Figures are ngspice figures of the schematic unless
the Where column says otherwise; 'pending' rows are open items of signoff/pending.

| Row | What | Limit | Figure (worst) | Where | Status | Pending reason |
|---|---|---|---|---|---|---|
| prbs_tt | PRBS7 through the long channel, errors at the far end, typical (transistors) | at most 0 | 0 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| prbs_tt_bits | PRBS7 bits compared after settling, typical (transistors) | at least 254 | 256 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| prbs7_long | PRBS7 at 3 Gb/s, long channel, long preset: errors at the far end (transistors) | at most 0 | 0 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| prbs7_long_bits | PRBS7 bits compared after settling (transistors) | at least 254 | 256 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| eye_height_long | far-end differential eye height, long channel (transistors) | at least 60 | 348.27 mV | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| eye_width_long | far-end differential eye width, long channel (transistors) | at least 0.55 | 0.8125 UI | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| eye_height_long_stretch | stretch: far-end eye height, long channel (transistors) | at least 100 (stretch) | 348.27 mV | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met (stretch, gates nothing) |  |
| energy | energy per bit at typical, analog blocks, clock buffers and replica (transistors) | at most 25 | 15.841 pJ/bit | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| energy_stretch | stretch: energy per bit at typical (transistors) | at most 15 (stretch) | 15.841 pJ/bit | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | missed (stretch, gates nothing) |  |
| model_height_agreement | model against transistor lane: far-end eye height, long channel | at most 20 | 2.79 % | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| model_width_agreement | model against transistor lane: far-end eye width, long channel | at most 20 | 11.54 % | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| short_height_agreement | model against driver-plus-channel bench: eye height, short channel, short preset | at most 20 | 0.62 % | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| short_width_agreement | model against driver-plus-channel bench: eye width, short channel, short preset | at most 20 | 15.38 % | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| zout_pu | single-ended output impedance after calibration, driving high (transistors) | at least 45, at most 55 | 50.869 ohm | ss; schematic, tx_sst_half extracted | met |  |
| zout_pd | single-ended output impedance after calibration, driving low (transistors) | at least 45, at most 55 | 51.286 ohm | ss; schematic, tx_sst_half extracted | met |  |
| zout_pu_mismatch | the same, driving high, with mismatch and the untrimmed comparator offset, every sample | at least 45, at most 55 | 51.83 ohm | ss sample 10; schematic, tx_sst_half extracted | met |  |
| zout_pd_mismatch | the same, driving low, with mismatch and the untrimmed comparator offset, every sample | at least 45, at most 55 | 51.534 ohm | ss sample 3; schematic, tx_sst_half extracted | met |  |
| return_loss | differential return loss at the pad, worst from 10 MHz to 1.5 GHz (transistors); post 0 (de-emphasis off); with the long preset (11 of 32) in a run of equal bits the bench's rl_long_preset_db, worst 13.80 dB at ff (`signoff sim signoff/tx.toml rl --corner ff` at commit a9f8bf8; schematic, tx_sst_half extracted) | at least 12 | 16.164 dB | ff; schematic, tx_sst_half, tx_predrv extracted | met |  |
| deemph_top | post-cursor de-emphasis, highest setting (transistors) | at least 6 | 23.473 dB | ss; schematic, tx_sst_half, tx_predrv extracted | met |  |
| deemph_bottom | post-cursor de-emphasis, lowest setting: off (transistors) | at most 0.1 | -0.1612 dB | ff; schematic, tx_sst_half, tx_predrv extracted | met |  |
| deemph_step | largest step between adjacent de-emphasis settings from 0 to 6 dB (transistors) | at most 1.2 | 1.1419 dB | tt; schematic, tx_sst_half, tx_predrv extracted | met |  |
| drift_supply_restore | after a 5 % supply step, word clocks until the impedance is restored (model) | at most 2000 | 634 word clocks | ff; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| drift_supply_hold | after a 5 % supply step and its restoration, each code held within one leg (one step) (model) | at most 1 | 1 code steps | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| drift_temp_restore | in and after a 1 ms ramp from 0 to 100 C, word clocks until the impedance is restored (model) | at most 2000 | 26 word clocks | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| drift_temp_hold | after the temperature ramp and its restoration, each code held within one leg (one step) (model) | at most 1 | 1 code steps | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| model_long_errors | PRBS31 through the long channel with the long preset: errors (model) | at most 0 | 0 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| model_long_bits | PRBS31 bits simulated through the long channel (model) | at least 1000000 | 1e+06 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| model_short_errors | PRBS31 through the short channel with the short preset: errors (model) | at most 0 | 0 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| model_short_bits | PRBS31 bits simulated through the short channel (model) | at least 1000000 | 1e+06 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| model_long_ber | estimated error rate, long channel, with the noise and jitter the model states (model estimate) | at most -12 (stretch) | -5825 log10 | ff; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met (stretch, gates nothing) |  |
| model_short_ber | estimated error rate, short channel, with the noise and jitter the model states (model estimate) | at most -12 (stretch) | -19570 log10 | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met (stretch, gates nothing) |  |
| model_short_height | far-end eye height, short channel, short preset (model) | at least 60 (stretch) | 952.5 mV | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met (stretch, gates nothing) |  |
| logic_failures | failed cases of the self-checking logic bench around the model | at most 0 | 0 cases | tt | met |  |
| logic_cases | cases run: power-up calibration, supply step, temperature ramp, unreachable reference, PRBS7 and PRBS31, presets and time-outs | at least 6 | 34 cases | tt | met |  |
| logic_unreachable_flagged | a reference outside the code range is flagged by the sequencer | at least 1 | 1 flags | tt | met |  |
| logic_reset_unknowns | outputs unknown after reset, in Icarus | at most 0 | 0 bits | tt | met |  |
| flow_violations | detailed-route violations after the stock flow | at most 0 | 0 markers | tt | met |  |
| flow_setup_slow | worst setup slack, slow corner, 5 % derate | at least 0 | 0.2333 ns | tt | met |  |
| flow_hold_slow | worst hold slack, slow corner, 5 % derate | at least 0 | 0.3023 ns | tt | met |  |
| flow_setup_fast | worst setup slack, fast corner, 5 % derate | at least 0 | 1.8398 ns | tt | met |  |
| flow_hold_fast | worst hold slack, fast corner, 5 % derate | at least 0 | 0.0638 ns | tt | met |  |
| flow_word_period | word clock period timed (93.75 MHz) | at most 10.667 | 10.666 ns | tt | met |  |
| flow_load_period | 2:1 stage clock period timed (187.5 MHz) | at most 5.334 | 5.333 ns | tt | met |  |
| flow_derate | on-chip variation derate, early and late, applied in the timing | at least 5 | 5 % | tt | met |  |
| logic_powerup_states | random power-up states of every register tried, each followed by one reset | at least 64 | 64 states | tt | met |  |
| logic_powerup_wrong | power-up states after which one reset does not give the right bit order, codes, flags and idle | at most 0 | 0 states | tt | met |  |
| logic_oob_errors | COMRESET, COMINIT and COMWAKE sequences with a burst or gap off its nominal length, a burst that is not the bit-doubled ALIGN pattern, or a gap not in electrical idle | at most 0 | 0 sequences | tt | met |  |
| logic_mode_cases | mode cases run: electrical idle, COMRESET/COMINIT, COMWAKE, 1.5 Gb/s, polarity (their failures count in logic_failures) | at least 5 | 5 cases | tt | met |  |
| idle_diff | electrical idle: largest differential at the pads in a gap, from 20 UI after the gap begins to its end (transistors) | at most 25 | 4.913 mV | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| idle_entry | electrical idle: from the end of a burst's last bit to the differential at the pads staying within 25 mV (transistors) | at most 6.67 | 0.7753 ns | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| idle_cm_step | common mode at the pads in electrical idle against its mean over a burst (transistors) | at most 50 | 10.161 mV | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| oob_burst_diff | out-of-band burst: smallest differential at the pads at the centres of its 1.5 Gb/s bits, from the second bit after the gap (transistors) | at least 200 | 785.01 mV | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| gen1_long_errors | PRBS31 at 1.5 Gb/s (each bit sent twice) through the long channel: errors (model) | at most 0 | 0 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| gen1_long_bits | PRBS31 bits at 1.5 Gb/s simulated through the long channel (model) | at least 1000000 | 1e+06 bits | tt; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| gen1_eye_height | far-end eye height at 1.5 Gb/s, long channel, noise and jitter zero (model) | at least 60 | 412.9 mV | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| gen1_eye_width | far-end eye width at 1.5 Gb/s in its own UI, long channel, noise and jitter zero (model) | at least 0.55 | 0.8594 UI | ff; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | met |  |
| cm_tone | near-end common mode (v(txp) + v(txn)) / 2 at 3 GHz, the data-rate frequency, over the compared bits in windows of 64 UI, largest over the windows (transistors) | at most 5 | 8.113 mV | ss; schematic, tx_sst_half, tx_clkbuf, tx_mux4to1, tx_predrv extracted | missed, pending | 8.113 mV at ss in the clean-clone sign-off run at 93ad9a0 (3.261 / 1.001 mV at tt / ff), the lane in four segments of 64 bits a corner on the converged deck (TMAX 7.5 ps, source times on one grid; 7.927 mV at ss at 96d6b7f on the 20 ps deck): the legs' pull-up edge is slower than their pull-down (at ss about 0.58 of its slope), and the predriver's timing is already at its best at tt (docs/attempts/cm_tone.md) |
| replica_ref_shift | comparator input difference at each decision of one continuous bring-up search against its value at the operating point with the same codes, largest (transistors) | at most 1.0 | 0.2421 mV | ss; schematic, tx_sst_half extracted | met |  |
| zout_pu_5pct | stretch: output impedance after calibration within 5 %, driving high, with mismatch and the untrimmed comparator offset, every sample | at least 47.5, at most 52.5 (stretch) | 51.83 ohm | ss sample 10; schematic, tx_sst_half extracted | met (stretch, gates nothing) |  |
| zout_pd_5pct | stretch: output impedance after calibration within 5 %, driving low, with mismatch and the untrimmed comparator offset, every sample | at least 47.5, at most 52.5 (stretch) | 51.534 ohm | ss sample 3; schematic, tx_sst_half extracted | met (stretch, gates nothing) |  |
| ls_swing | low-swing mode, nominal swing code: near-end differential peak-to-peak in runs of equal bits, post 0 (transistors) | at least 400, at most 700 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_swing_low | low-swing mode, lowest swing code: the same swing (transistors) | at most 450 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_swing_high | low-swing mode, highest swing code: the same swing (transistors) | at least 650 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_zout_pu | low-swing mode: single-ended output impedance driving high at the pull-up code nearest 50 ohm, on the rail (transistors) | at least 47.5, at most 52.5 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_zout_pd | low-swing mode: single-ended output impedance driving low at the pull-down code nearest 50 ohm, on the rail (transistors) | at least 47.5, at most 52.5 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_rail_ripple | low-swing mode: peak-to-peak of the regulated rail at the legs while both halves send PRBS7 at 3 Gb/s from idle, from the first bit (transistors) | at most 30 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_rail_settle | low-swing mode: from the regulator's enable to its rail within 2 % of its final level, legs enabled (transistors) | at most 1000 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_return_loss | low-swing mode: differential return loss at the pad, worst from 10 MHz to 1.5 GHz, post 0 (transistors) | at least 12 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_energy | low-swing mode at typical, nominal swing code, PRBS7 at 3 Gb/s: energy per bit of both halves, their predrivers and the regulator, from the 1.8 V supply (transistors) | at most 6 | none |  | not measured, pending | not built yet: the low-swing mode (tx_ldo, the legs on its rail and the bench ls_driver) is not designed yet |
| ls_energy_stretch | stretch: the same energy per bit (transistors) | at most 4 (stretch) | none |  | not measured (stretch, gates nothing) |  |
<!-- results:end -->

**Which run.** The results table above and every figure below are from one run: `bash .ci/run`
on a clean clone of main at commit 93ad9a0 (CI=true, an empty HOME) on this 8-core machine, timed
by `/usr/bin/time -v` (5 630 s, 93.8 minutes, of wall time and 34 872 s, 581 minutes, of CPU, user plus system). Every bench made its own figures in its own run folder (no deck
cache: model/deckcache.py is gone), on the converged decks of docs/convergence.md. Set-up, build,
pytest and the extraction took about 6 minutes; `make signoff` ran the four drawn blocks' own
configurations side by side (about 7 minutes) and then the lane's, whose spec check ran 3 926 s and
its faults check 1 133 s. Their last lines:

    SIGNOFF PASS tx_clkbuf: 7 passed; not applicable: rebuilt, goals
    SIGNOFF PASS tx_mux4to1: 7 passed; not applicable: rebuilt, goals
    SIGNOFF PASS tx_predrv: 6 passed; not applicable: rebuilt, goals, faults
    SIGNOFF PASS tx_sst_half: 7 passed; not applicable: rebuilt, goals
    SIGNOFF FAIL tx (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The lane's spec check passed 52 of 63 items. Ten of the eleven others are on the pending list
(cm_tone, 8.113 mV at ss against 5, and the nine binding rows of the low-swing mode, which is not
built yet); the eleventh was the pending list itself: it held a row for the low-swing mode's
stretch row ls_energy_stretch, which gates nothing, so nothing could fail under it, and signoff
refuses such a row ("remove the row"). So that run ended in SIGNOFF FAIL and `bash .ci/run` exited
2; the row went at 4d77c7c (the tx_ldo line of the list says why), which changes no
simulation. Its faults check caught all six planted faults (6 of 6), among them the new circuit fault on a model row, circuit_replica_divider_segment (one segment of tx_replica's divider lower arm drawn 37.5 um long instead of 87.5, a slip of one digit), which fails drift_supply_restore (8 000 word clocks at tt, ss and ff in `signoff sim signoff/tx.toml model` runs on a patched copy at ce481b8, where the unpatched tt run gives 498). Only SIGNOFF PASS is signed off: the four drawn blocks are; tx stays
open on cm_tone and the low-swing mode. The stretch row energy_stretch (15.841 pJ/bit at tt
against 15; docs/attempts/energy_stretch.md) is missed and gates nothing; the stretch rows
zout_pu_5pct and zout_pd_5pct are met (least room 51.83 ohm, ss sample 10).

### The lane, the model and the calibration at each corner

From the clean-clone `bash .ci/run` at 484a55a (CI=true, an empty HOME), read from its run folders
(build/signoff/NAME/spec/BENCH/CORNER/) where it had printed them when this was written: the lane,
short, replica, rl, de-emphasis, logic, idle and flow benches and the four drawn blocks' configurations (every
one of these benches that the run at 97dd179 had also finished printed the same figures there);
the drift rows from the model bench of the run at 97dd179 (the same
circuits and RTL). The model bench and the faults check of the run at 484a55a had not ended.

| corner | codes pu / pd (tx_logic on the model) | bits compared | errors | eye height | eye width | energy | cm_tone |
|---|---|---|---|---|---|---|---|
| tt | 20 / 18 | 256 | 0 | 405.83 mV | 0.8594 UI | 15.051 pJ/bit | 3.495 mV |
| ss | 48 / 51 | 256 | 0 | 311.68 mV | 0.8125 UI | 13.496 pJ/bit | 6.623 mV |
| ff | 7 / 6 | 256 | 0 | 426.79 mV | 0.8438 UI | 16.773 pJ/bit | 3.647 mV |

| channel, corner | transistors: height / width | model: height / width | height error (at most 20 %) | width error (at most 20 %) |
|---|---|---|---|---|
| long, tt (256 bits, lane) | 405.83 mV / 0.8594 UI | 418.54 mV / 0.9062 UI | 3.13 % | 5.45 % |
| long, ss (256 bits, lane) | 311.68 mV / 0.8125 UI | 287.18 mV / 0.7969 UI | 7.86 % | 1.92 % |
| long, ff (256 bits, lane) | 426.79 mV / 0.8438 UI | 436.19 mV / 0.8750 UI | 2.20 % | 3.70 % |
| short, tt (127 bits, driver-plus-channel bench) | 1050.55 mV / 0.8125 UI | 1057.54 mV / 0.9375 UI | 0.67 % | 15.38 % |

Transistors (schematic cells with the four drawn blocks extracted from their layouts) and the model
built on the same netlists. The lane's codes and PRBS7 words come from tx_logic calibrating on the
model at the lane's own corner. Against the run at 93ad9a0 (the AOI22 leg, the half's met3 buses,
the clock complements from the buffers' yb): the eye at ss is 36.6 mV lower (311.68 against 348.27
mV), of which 15.7 mV came with the tri-state leg (332.59 mV on it before the buses, its header) and
the rest with the buses' 114.6 fF more at each pad and the larger tx_predrv; cm_tone fell at ss
(8.113 to 6.623 mV, still over its 5 mV) and rose at tt and ff, within the row.
The energy counts the replica asleep in the lane deck (its leakage) and one check of its own deck
at the watchdog's duty (lane: "replica: ... pJ a check ... once every 562 word clocks"): the
replica costs 0.209 (3 766.7 pJ a check at tt: 2.182 mA while deciding, 90 word clocks awake) pJ/bit at tt where it cost 1.312 awake all the time.

| corner | pu / pd code | zout_pu_ohm | zout_pd_ohm | ref_shift_mv (at most 1) | mismatch, 10 samples: zout_pu, least to greatest (mean, sigma) | zout_pd (mean, sigma) |
|---|---|---|---|---|---|---|
| tt | 20 / 17 | 50.11 | 51.00 | 0.193 | 50.05 to 50.58 (50.20, 0.20) | 50.23 to 51.09 (50.92, 0.25) |
| ss | 50 / 51 | 50.87 | 51.29 | 0.242 | 50.62 to 51.39 (50.94, 0.25) | 50.98 to 51.52 (51.20, 0.19) |
| ff | 7 / 6 | 49.77 | 51.12 | 0.196 | 49.70 to 49.81 (49.76, 0.04) | 51.03 to 51.19 (51.11, 0.05) |

tx_logic's own search, each decision answered by the transistor replica (a schematic), then the
extracted driver's impedance at the codes found; at each corner the whole search replayed in one
continuous transient of the replica (every decision gave the logic's answer), which gives
ref_shift_mv. The replica's multi-device transistors now carry mult beside m, so the kit's
mismatch is divided by sqrt(mult) as for separate devices: the samples' spread is about half
what it was at 93ad9a0 (zout_pu sigma 0.45 to 0.20 ohm at tt), where each group drew one
device's mismatch for all its devices. The replica wakes WAKE_WAIT = 40 word clocks before the
first decision of each check (docs/logic.md, "Replica sleep").

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| after a 5 % supply step, word clocks until restored (at most 2 000) | 498 | 630 | 634 |
| then the largest span of either code (at most 1 step) | 1 | 1 | 1 |
| in and after the 1 ms ramp, longest run out of step (at most 2 000 word clocks) | 26 | 16 | 24 |
| then the largest span of either code (at most 1 step) | 1 | 0 | 0 |

Model and RTL: tx_logic in Icarus against the model's replica and comparator at each corner, the
replica asleep between checks and woken for each; docs/plots/drift_tt.png shows the trace at tt.
None of the drift runs raised cal_stuck.

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| idle_diff_mv (at most 25) | 5.361 | 4.969 | 5.433 |
| entry_ns (at most 6.67) | 0.6713 | 0.8774 | 0.5648 |
| cm_step_mv (at most 50) | 0.380 | 9.631 | 4.890 |
| burst_diff_mv, bursts at post 0 (at least 200) | 835.33 | 783.98 | 874.78 |
| gen1_long_errors over 1 000 000 bits at 1.5 Gb/s (at most 0) | 0 | 0 | 0 |
| gen1_eye_height_mv (at least 60) | 443.4 | 412.3 | 469.0 |
| gen1_eye_width_ui, in 1.5 Gb/s UI (at least 0.55) | 0.9062 | 0.9062 | 0.8906 |

The idle figures are the idle bench's of the run at 484a55a (both tx_predrv and both extracted
tx_sst_half with the COMWAKE that tx_logic sends; its own latency deck placed the post pins, and
IDLE_POST_DELAY_LD = 1 is the rule's delay at every corner: the post change lands +1.296 / +1.854 /
+0.990 UI after the first constant bit at tt / ss / ff). The Gen1 figures are the model's (the model
bench of the run at 97dd179). docs/datasheet.md's idle tables are still those of 93ad9a0 and say so.

The logic bench (RTL) runs 36 cases with none failing: 64 random power-up states with none wrong,
COMRESET and COMWAKE with no sequence in error, five mode cases, a comparator answering at random
(six seeds), one case for each repair of the logic and two for the replica's sleep.

The drawn tx_sst_half (docs/plots/layout_tx_sst_half.png), the tri-state leg and its buses: 322.73 x
86.47 um (27 905 um2), SIGNOFF PASS in its own configuration, half_return_loss 15.85 / 17.09 / 14.85 dB at tt / ss /
ff (at least 12). The drawn 3 Gb/s path (docs/plots/layout_path.png), each block SIGNOFF PASS in its
own configuration: clkbuf_duty 0.65 / 0.36 / 0.64 ps (at most 3), mux_window_dcd 0.44 / 1.93 / 2.07 ps (at most 10),
predrv_edge 56.6 / 69.0 / 49.2 ps (at most 80) at tt / ss / ff.

### The low-swing mode: its regulator alone

The specification's low-swing mode (its legs' pull-up on a rail of 0.40 to 0.75 V set by a
three-bit swing code, rows ls_*) is not in the lane yet. Its regulator tx_ldo is designed
(circuits/tx_ldo.spice, schematic, not drawn: an NMOS lvt source follower from vdd driven by a
PMOS-input amplifier through a PMOS follower, the reference a tap of a 36-unit res_high_po divider
of vdd, so the rail is (8 + s) / 36 of vdd; about 1 nF of kit MOS and MIM decoupling, about
0.15 mm2 by estimate) and simulated alone on its block bench (benches/blocks/ldo, resistive loads
for the legs: none, 200 ohm for PRBS, 100 ohm for electrical idle; schematic; the runs that the
cell's header lists, on the circuit as it is since 120a4d6): the rail within
-1.03 to +1.32 % of its nominal scaled by vdd / 1.8 V over codes, loads and corners; phase margin
60.6 to 69.0 degrees with the legs off and 71.1 to 89.8 loaded; start-up to 2 % within 289 ns
(ss, code 7); the idle-to-PRBS load step with the pads' charge 18.4 mV peak-to-peak at most
(ss, code 7); 85 to 155 uA of quiescent current; 8.5 to 63 nA with en = 0. docs/datasheet.md has
the table. The legs on its rail, their layout, tx_logic's low-swing registers and the bench
ls_driver were built and run on the branch ls-legs but are not merged: on their extracted layout
the bench ls_driver stops at ss (an isolated 1 does not reach the pads) and ls_energy is 6.711
pJ/bit at tt against 6; and with the rail devices the lane costs 1.31 times its CPU at tt (side by
side on the present decks), so the whole CI needs a run with them before they can land
(docs/failures/ci-time-rail-legs.md, with the branch's figures). The rows ls_* stand in
signoff/pending.

docs/datasheet.md gathers these with the return loss, the de-emphasis, the model's million-bit
runs and error-rate estimates (with the noise and jitter they assume), the energy of each block,
the pipeline latencies, the logic and the flow, from the same run.

## The two commands

    make lane     # sets up the venv and runs the lane bench at typical (signoff sim ... lane --corner tt):
                  # the model stage, tx_logic on the model, then the transistor lane; prints bits,
                  # errors, eye, energy, the pads' common-mode tone and the model's agreement, and
                  # writes docs/plots/eye_long_tt.png; LANE_JOBS=N runs N segments at once (default 2)
    make test     # sets up and passes the tests: builds from source, runs pytest, runs
                  # `signoff run` whole on each configuration in signoff/, and prints signoff/pending
    make layout   # draws every drawn block: build/layout/BLOCK.gds and its LEF abstract BLOCK.lef
                  # (layout/BLOCK.py, for each layout/extract/BLOCK.toml)
    make extract  # their extracted netlists for the benches (Magic, capacitance only, parallel
                  # fingers merged): build/layout/BLOCK.extracted.spice; make test runs both

`bash .ci/run` installs what the project uses on a fresh machine and then runs `make test`. On
a clean clone at 1b0b906 (`env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`, exit 0,
this 8-core machine, nothing else heavy beside it) it took 2 616 s (43.6 minutes) of wall time and
13 423 s (224 minutes) of CPU (user plus system, summed over every process, by `/usr/bin/time
-v`): under the two hours, but over the specification's aims of 30 minutes and of 180 CPU
minutes, so a 2-core machine would take about 1 h 52 min (224 CPU minutes over two cores; 2 h 28
min by the run at 625d182 below, over the two hours). The
run before it, at 316dfd5 (the same command, with other simulations beside it for most of the
run, load average 4 to 24), took 3 528 s and 15 355 CPU s. The same tree again, at 625d182 (only
docs and pending reasons changed since 1b0b906), took 3 382 s and 17 804 CPU s with every figure the
same: on this machine a run's CPU seconds vary by up to about 40 % from one run to the next (the
lane 3 408 against 4 793 CPU s), so the columns below compare within that, and each deck's saving
is the one its paired runs give in the docs named below. The clean-clone runs that landed before
took 4 665 to 6 220 s on the machine that judges them. What the benches cost (each bench
prints its own CPU seconds, user plus system, with every process it ran; spec check 1 618 s of
wall time at 1b0b906, 2 556 s at 316dfd5):

| bench | runs | CPU s at 1b0b906 | at 316dfd5 | what sets it |
|---|---|---|---|---|
| lane | 3 corners | 3 408 | 4 242 | the whole transistor lane (3 598 MOSFETs) in two segments of 128 compared bits a corner (four of 64 at 316dfd5), the model stage and its driver transient |
| idle | 3 corners | 2 066 | 1 752 | the latency deck (the whole lane, five halves; TMAX 20 ps since 1b0b906, the lane's 7.5 ps before) and the COMWAKE record (reltol 1e-5 since 1b0b906, 1e-4 before) |
| model | 3 corners | 1 444 | 1 829 | DC tables of the half and the replica, the driver transient (one deck; two parts at 316dfd5), tx_logic on the model in Icarus, the drift and million-bit runs |
| replica | 3 corners, 30 samples | 1 196 | 1 272 | 33 searches of tx_logic on the transistor replica, the continuous replay at each corner |
| flow | 1 | 1 046 | 1 128 | the stock OpenROAD flow of tx_logic |
| deemph | 3 corners | 551 | 643 | the codes on the model, one transient of every post setting at reltol 1e-4 |
| short | tt | 476 | 555 | its model stage (with the driver transient) and the driver through the short channel |
| rl | 3 corners | 214 | 305 | the codes on the model, one AC analysis a state |
| logic | 1 | 63 | 67 | tx_logic in Icarus and Verilator |

Beside them: the four drawn blocks' configurations (their benches 663 CPU s at 1b0b906, with drc,
lvs and pex), and the faults check (707 s of wall time: the planted circuit fault on a model row
reruns the model bench at every corner). The deck changes between the two runs: the lane in two
segments of 128 compared bits (docs/convergence.md, "The lane in two segments of 128 bits"), the
model stage's half DC deck without KLU and its driver transient as one deck (docs/model.md,
section "Cost"), the idle bench's latency deck at its own TMAX and its probe and record at reltol
1e-5 so that cm_step_mv meets the convergence criterion, and the replica bench's search a little
cheaper with its comparator latch held at a logic level (docs/convergence-driver-benches.md). The
benches at 93ad9a0 took 34 872 CPU s in all on this machine under a heavier load from other runs
(CPU seconds grow with the load here: docs/convergence.md), not a like-for-like comparison. What
is left to reach the aims, not built: a lane deck with fewer devices or fewer UI of prefix and
latency per compared bit, and the driver benches' decks at the header's reltol where their own
convergence checks allow it.

Longer runs, each recorded in docs/ with its results: `make model` (the model bench at
CORNER=tt|ss|ff), `make drift-plot` (the drift runs' trace, docs/plots/drift_CORNER.png),
`make presets` (the PRBS31 sweeps of every post setting at ss, 3 Gb/s and 1.5 Gb/s, docs/presets.md).

## Tools the project needs

- `signoff`, the machine's tested sign-off command: it is the project's sign-off, and only its last line
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
  signoff/pending, which CI prints.
- ngspice (45 here), with the SKY130 kit under $PDK_ROOT (sky130A): the signoff command supplies the models.
- Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb, installed into .venv by the
  Makefile from the package registry. Every package that the specification names was served.
- Icarus Verilog 13 (`-g2012`), for tx_logic under cocotb (the logic bench, and the calibration loop
  of every bench that takes its codes from the logic).
- Verilator (5.046 here; .ci/run installs Debian's where none is on PATH), for the logic bench's
  random power-up states (benches/logic/runs.py: every register of tx_logic from a seeded random value).
- OpenROAD-flow-scripts ($FLOW_HOME) with OpenROAD and Yosys (read_slang built in), for the logic's
  flow (bench flow, flow/run_flow.sh); its work folder is build/flow.
- KLayout's Python module (`klayout.db`, in this machine's $PYTHON_EXE), for the layout script and
  its plot; Magic and netgen, which signoff runs for drc, lvs and the extraction.

## Interface

| pins | meaning |
|---|---|
| rst | tx_logic's reset, active high, a raw pin with no timing relation to ld: a pulse of at least RST_MIN_NS = 1.0 ns (nominal) resets every register; the reset is released synchronously in each clock domain, and the register port takes writes from the second word clock after the release |
| wclk | out of tx_logic: the 93.75 MHz word clock for the host. The host launches reg_we, reg_addr, reg_wdata and user_word from its rising edge; tx_logic samples them at its falling edge, half a word clock later. wclk is low during the reset |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | the host's register port: one write per rising edge of reg_we as sampled (a level held for several word clocks makes one write; the host drops reg_we for at least one word clock between writes); a write launched at rising wclk edge k takes effect at edge k+1. The register map is in docs/logic.md |
| reg_rdata[7:0] | out: the register at the sampled reg_addr, registered (an address launched at rising edge k is read at edge k+2) |
| user_word[31:0] | the user word (DATA_SEL 2), bit 0 first in time, sampled with the port at the falling wclk edge; at 1.5 Gb/s its bits 0..15 |
| cal_done, cal_timeout, cal_unreachable, cal_stuck | out: calibration flags. cal_done: the bring-up has finished and the driver is at its codes (cleared by a restart and when CTRL enable falls, so that no data goes out before a new bring-up ends); cal_timeout: a bring-up search did not settle; cal_unreachable: a search pinned at code 0 or 63; cal_stuck (sticky until CTRL clear or reset): after the bring-up, STUCK_CHECKS = 4 watchdog checks failed in a row, or a watchdog search did not settle: the codes held at the bring-up or at the last check that passed are put back and the watchdog stops until CTRL clear (a comparator that answers at random or is stuck after the bring-up ends here) |
| cal_probe, cal_search | out: a watchdog probe code or a search code is on the replica side that cal_pd selects |
| reg_refused | out: a register write was refused (a setting above 15, DATA_SEL 3, an out-of-band request while a sequence runs or before calibration is done; docs/logic.md lists every refusal; sticky until CTRL clear or reset) |
| oob_busy | out: a COMRESET/COMINIT or COMWAKE sequence is being sent |
| d0..d15 | 16-bit word at 187.5 MHz, d0 sent first; launched by the logic on the falling edge of ld (tx_mux16to4 captures it at the first rising ck edge after ld rises) |
| ph0, ph90, ph180, ph270 | four 750 MHz phases, phase k rising k UI after phase 0 |
| pu0..pu5, pd0..pd5 | the driver's static pull-up and pull-down trim codes 0..63 (to both tx_sst_half), a larger code a stronger (lower-impedance) side: bit 0 switches each leg's half-weight trim unit, bits 1..5 its binary units of weight 1, 2, 4, 8 and 16 (bit 5 the most significant). Six bits, not the block list's five: with whole units alone one step near 50 ohm is 2.0 to 3.2 ohm at ff, too coarse for 50 ohm +-5 %; the half unit halves it. tx_logic moves them one step every four word clocks toward the held codes, which change only when a calibration search settles |
| rpu0..rpu5, rpd0..rpd5 | the replica's codes (to tx_replica), same coding: the calibration's search and watchdog probe codes, and the held codes otherwise, so that no probe moves the driver |
| post0..post31 | thermometer of legs on the post tap: setting k gives -20 log10(1 - 2k/32) dB of de-emphasis; 16 legs in electrical idle; launched with d on the falling edge of ld, IDLE_POST_DELAY_LD = 1 ld period after the half it belongs to (docs/logic.md) |
| en | 1 drives both tx_sst_half; 0 leaves txp/txn high-impedance (CTRL enable) |
| rep_en | out of tx_logic, to tx_replica's en: the replica (its legs and divider) is on only while the calibration uses it: from en rising to the end of the bring-up's pull-down search, and for each drift watchdog check from WAKE_WAIT = 40 word clocks before its first probe code (the reference's settling after the wake, measured on transistors, docs/logic.md) to its end (90 of every 562 word clocks when a check passes); 0 between checks, after cal_stuck, when CTRL enable is 0 and after reset. Its own pin because en also turns on both driver halves, which stay on while the replica sleeps |
| cal_pd, cmp_clk, cmp_out | calibration: 0 compares the pull-up replica (on rext), 1 the pull-down replica pair, and the side not selected is off (no current); cmp_clk rising edge decides, and both comparator inputs are cut from their sources from that edge until shortly after its fall, so that no decision leaves charge on the next; cmp_out = 1 when the selected level is above vdd/2 |
| rext | the external precision resistor, 422 ohm 0.1 % to ground (E96): the replica balances with vdd/2 across the leg, where a leg is about 5 % more resistive than at the driver's vdd/4 operating point |
| ld | the 187.5 MHz load clock, to the logic |
| txp, txn | the differential output, to the pads |

tx_sst_half's supplies and pad (layout/tx_sst_half.py, its LEF): vdd and vss are each four met5
stripes 3.2 um wide across the block's full height (vss at x = 0, 74.4, 223.2 and 297.6 um, vdd at
37.2, 111.6, 186.0 and 260.4 um), several pin shapes of one net joined inside the block, which the
chip's grid meets at every stripe; pad is a 4.8 um met5 stripe at the block's middle reaching its
bottom edge; m and p are on met2 at the left end. The block uses metals up to met5: nothing is
routed over it.

Modes (tx_logic's registers LINK and OOB; docs/logic.md gives the register map and the timing).
After reset tx_logic calibrates by itself; from reset it sends electrical idle (constant words,
16 of 32 legs on the post tap: both pads at the common mode) until the host writes LINK.send = 1
and the calibration is done; the data then starts from the generator's first word (PRBS7 after
reset) with post from POST_SEL (the long preset after reset). A write to OOB sends a COMRESET
(= COMINIT) or a COMWAKE sequence: six bursts of 320 UI of ALIGN primitives at 1.5 Gb/s,
separated by 960 UI (COMRESET) or 320 UI (COMWAKE) of electrical idle, then idle or data again;
oob_busy is high meanwhile; the bursts go out at post 0 (no de-emphasis), and a sequence asked
for while data is sent starts with one gap of idle. LINK.gen1 sends 1.5 Gb/s (each bit of the word
source twice) with post setting PRESET_GEN1 = 10 of 32, chosen on the model's 1.5 Gb/s PRBS31 eye
at the slow corner (docs/presets.md). LINK.invert inverts every data and burst bit and the idle
words too (all ones), so that every gap starts at the common mode. Each LINK change takes effect
at a word boundary. CTRL enable = 0 is the power-down state (en = 0).

De-emphasis presets (txlane/presets.py, and tx_logic's reset values): long channel post setting
11 of 32, short channel 5 of 32, chosen on the model's PRBS31 eye at the slow corner
(docs/presets.md). Measured de-emphasis of the transistor driver at each setting is in the
datasheet (0.2 to 0.5 dB under the nominal -20 log10(1 - 2k/32), the first bit not yet settled at its centre).

Calibration codes in the lane: every bench that needs the driver's codes (lane, deemph, rl,
short, idle) runs tx_logic in Icarus against the model's replica and comparator at its own corner and
takes the codes that it settles at; the replica bench runs the same tx_logic search with each
decision answered by the transistor replica (benches/replica).

## Layout of the project

circuits/ (one cell a file), rtl/ (tx_logic, one module a file), model/ (the bit-by-bit model,
its block simulations, the cocotb calibration loop), benches/ (lane and model, replica, deemph,
rl, short, idle (with the lane's pipeline latency, measured in its own run), logic, channels, block benches, behavioural
bring-up models), txlane/ (measurement code: waveform reader, PRBS, eye and bit comparison,
impedance, energy, de-emphasis, return loss, the pads' common mode, electrical idle and bursts,
8b/10b and the out-of-band sequences, the pipeline latency), tests/ (pytest; cases/ holds inputs
that the project wrote, faults/ the planted faults),
flow/ (the logic's flow script, its configuration, SDC and timing scripts), layout/ (one
layout script a drawn block, the drawn primitives they share (draw.py), the LEF writer (lef.py),
the extraction configurations (extract/), the plot, the merge of the extracted netlists'
parallel fingers), signoff/ (tx.toml, tx_sst_half.toml, tx_clkbuf.toml, tx_mux4to1.toml,
tx_predrv.toml, the locked limits, pending), sweeps/ (configurations
of recorded runs beyond the sign-off: the sf and fs corners), docs/ (design, logic and model notes, presets,
datasheet, plots/, failures/), Makefile, .ci/run.
