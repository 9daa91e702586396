# gosteady-sst-tx datasheet (schematic, extracted layout and model)

A 3 Gb/s NRZ host transmitter lane for SKY130 in the style of SATA Gen2 (no compliance with any
standard is claimed): quarter-rate CMOS serialiser, inverter predrivers and a source-series-
terminated driver of 32 res_high_po legs per side whose output impedance calibrates itself against
an external precision resistor, with the logic (tx_logic, SystemVerilog) that calibrates it, keeps
it calibrated, feeds it PRBS7, PRBS31 or a user word and runs the link's modes. After reset the
logic calibrates and sends electrical idle until the host asks for data (LINK.send); on request it
sends COMRESET (= COMINIT) and COMWAKE out-of-band sequences (bursts without de-emphasis); it sends
1.5 Gb/s (each bit twice) with its own de-emphasis preset, and inverts the polarity, idle included,
from a word boundary. The host reaches it through a register port on the logic's own word clock,
wclk.

**The run.** Every figure below, unless a line names another run, is from one run: `bash .ci/run`
on a clean clone of main at commit 97dd179, 2026-12-22 (CI=true, an empty HOME), which ran `signoff
run` on each drawn block's own configuration and then on signoff/tx.toml (below: "the sign-off run";
its folders are build/signoff/NAME/spec/BENCH/CORNER/ in that clone). That run did not end: it was
stopped at 01:41 UTC, 63 minutes after its start, when the lane's spec check had ended in ERROR
(28 of 62 items passed) and its faults check was running. What it finished: the four drawn blocks'
configurations (each SIGNOFF PASS); the lane bench at ss and ff; the short, replica (three corners
and 30 mismatch samples), rl, model and logic benches; the deemph bench at tt and ff. What it did
not: the lane bench at tt ran its four segments and then failed its own check of the sleeping
replica's supply ("lane: FAILED: mean power drawn is -8.63881e-08 W: not positive; check the
convention"; the check was changed after this run, in 63d9194, docs/failures/lane-sleeping-replica-energy-sign.md), so it printed no figure; the deemph
bench at ss failed its own timing check ("deemph: FAILED: the crossing of the transition at bit
251 lies 0.256 UI from the common delay of 1.789 UI: more than 0.25 UI"; the check was changed after this run, in 484a55a, docs/failures/deemph-zero-crossing-spread.md); the idle bench (three
corners) and the flow bench were stopped before their end; the lane's planted faults were not
judged. A figure of those benches below names the other run it comes from, and the circuits it
was made on; the lane's figures at tt come from the lane bench at tt of the clean-clone run of
`bash .ci/run` at 484a55a (main after this run, the same circuits; its lane bench's check of the
sleeping replica's supply and its de-emphasis bench's spread check changed), read from its folders
while that run went on. Where a figure comes from:
**transistors** (ngspice on the hand-written SPICE cells, with junction areas and estimated wire
loads, and the four drawn blocks tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv as extracted
from their layouts by Magic, capacitance only: signoff labels such rows "on the schematic", since
the other cells are schematics), **model** (the bit-by-bit Python model of model/, built at each
corner from block simulations of the same netlists) or **RTL** (tx_logic in Icarus, and in
Verilator for the power-up states). ngspice's devices are silent in transient: the transistor
figures carry no noise, and a few hundred bits say nothing about a low error rate. Error rates
below are the model's estimates.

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

## Plots (docs/plots; docs/plots/README.md gives each one's script and run)

| plot | what | from |
|---|---|---|
| channel_loss.png | insertion loss of the short and long channels | the channel fit (benches/channels/fit.py) |
| eye_long_ss.png | far-end eye of the transistor lane, long channel, post 11/32, 256 bits | the sign-off run's lane bench at ss (transistors) |
| eye_long_tt.png | the same at tt | the lane bench at tt of the clean-clone run at 484a55a (transistors; the same circuits): this run's lane bench at tt printed no figure |
| eye_short_tt.png | far-end eye, short channel, post 5/32, transistors beside the model | the sign-off run's short bench at tt (transistors; model) |
| eye_model_long_tt.png, eye_model_short_tt.png | the model's far-end eyes over 10^6 PRBS31 bits, noise and jitter zero | the sign-off run's model bench at tt (model) |
| bathtub_long_tt.png | the model's error-rate estimate against sampling phase, long channel, with its stated noise and jitter | the sign-off run's model bench at tt (model estimate) |
| training_tt.png | power-up calibration: replica and driver codes against word clocks | the sign-off run's model bench at tt (model and RTL) |
| drift_tt.png | codes and the model's impedance through the supply steps and temperature ramps | the sign-off run's model bench at tt (model and RTL) |
| comwake_tt.png | a COMWAKE at the pads: the end of a burst (post 0), the gap, the next burst | the idle bench at tt of the clean-clone run at 93ad9a0 (transistors, the AOI22 select, before the half's buses; codes from the model; streams from the RTL): this run's idle bench was stopped |
| ldo_start_ss.png, ldo_step_ss.png | tx_ldo alone at ss: the rail's start-up from en with the idle load, and its idle-to-PRBS load step with the pads' charge | benches/blocks/ldo/ldo_bench.py start / step at ss (schematic; resistive loads for the legs) |
| layout_tx_sst_half.png, layout_path.png | the drawn tx_sst_half; tx_clkbuf, tx_mux4to1 and tx_predrv side by side | layout/plot_layout.py on the built GDS |

## Pins

See the README's interface table. tx_logic's host pins: rst (a raw pin, a pulse of at least
RST_MIN_NS = 1.0 ns, nominal, resets every register in both clock domains), wclk (out, the
93.75 MHz word clock; the host launches from its rising edge and tx_logic samples at its falling
edge), the register port reg_we, reg_addr[3:0], reg_wdata[7:0] (one write per rising reg_we as
sampled) with its registered read-back reg_rdata[7:0], and user_word[31:0]. Flags: cal_done
(cleared by a restart and when CTRL enable falls), cal_timeout, cal_unreachable, cal_stuck (sticky
until CTRL clear or reset: after the bring-up, four watchdog checks failed in a row or a watchdog
search did not settle; the codes of the bring-up or of the last check that passed are put back and
the watchdog stops), cal_probe and cal_search (a probe or search code is on the replica),
reg_refused (sticky: a refused write) and oob_busy (an out-of-band sequence is being sent). To
the analog blocks: en drives the two tx_sst_half only (0 leaves txp and txn high-impedance);
rep_en is the replica's own enable (tx_replica's en: its legs and divider), 1 from en rising to
the end of the bring-up's pull-down search and, for each drift watchdog check, from WAKE_WAIT =
40 word clocks before its first probe code to the check's end (90 of every 562 word clocks when
a check passes), 0 between checks, after cal_stuck, while CTRL enable is 0 and after reset
(docs/logic.md, "Replica sleep"); cal_pd selects the replica's side, cmp_clk strobes the
comparator and cmp_out is its answer. The driver's codes pu0..5, pd0..5 and the replica's codes rpu0..5, rpd0..5 are 0..63: bit 0 switches
each leg's half-weight trim unit, bits 1..5 its binary units 1, 2, 4, 8, 16 (bit 5 the most
significant), a larger code a stronger side; the driver's codes move one step every four word
clocks toward the held codes. post0..31 is a thermometer of legs on the post tap, 16 in electrical
idle, 0 in an out-of-band burst. Presets (tx_logic's reset values): long 11, short 5 and Gen1 10
of 32.

## The lane on transistors (long channel, long preset 11 of 32)

| corner | codes pu / pd (tx_logic on the model) | bits compared | errors | eye height | eye width | energy | cm_tone (at most 5 mV) |
|---|---|---|---|---|---|---|---|
| tt (at 484a55a) | 20 / 18 | 256 | 0 | 405.83 mV | 0.8594 UI | 15.051 pJ/bit | 3.495 mV |
| ss | 48 / 51 | 256 | 0 | 311.68 mV | 0.8125 UI | 13.496 pJ/bit | 6.623 mV |
| ff | 7 / 6 | 256 | 0 | 426.79 mV | 0.8438 UI | 16.773 pJ/bit | 3.647 mV |

Transistors, the sign-off run's lane bench (codes: its line "lane: corner C; codes pu .. pd .."). At
tt the bench ran its four segments at codes 20 / 18 and then failed its check of the sleeping
replica's supply (above), so the rows at tt (prbs_tt, prbs_tt_bits, the eye at tt, energy and the
model's agreement at tt) were not measured in this run. The row tt above (and the tt rows of the
tables below marked so) is the lane bench at tt of the clean-clone run of `bash .ci/run` at 484a55a
(main after this run: the lane bench's check of the sleeping replica's supply changed, the circuits
those of 97dd179), read while that run went on: the same circuits and codes (3745 CPU s). Earlier
lane runs at tt, on earlier circuits: the clean-clone run at 93ad9a0 (the AOI22 select, the half's
met3 buses, tx_predrv's and tx_clkbuf's earlier sizes, the blocks' clocks from the ckb pins, the
replica always on): 0 errors in 256 bits, 401.67 mV, 0.8906 UI, 15.841 pJ/bit, cm_tone 3.261 mV;
`signoff sim signoff/tx.toml lane --corner tt` at 20ea068 (the tri-state select before the half's
buses, the circuits of abdc32a, the other blocks and the replica as at 93ad9a0;
circuits/tx_sst_half.spice): 0 errors, 408.06 mV, 0.875 UI, 15.551 pJ/bit, 4.684 mV.
The lane bench (benches/lane/lane.py --bench lane) first runs the model stage at its corner
(block simulations, then tx_logic calibrating on the model: the codes above) and captures PRBS7
words from tx_logic's generator from the first data word after the model stage's LINK.send write.
Then the whole transistor lane (every tx_ cell of circuits/tx_lane.spice) runs as two segments
of ten words, each with a prefix word from the sequence (16 bits while the pipeline and the
channel settle) and 128 bits compared: 256 bits at one sampling phase (the rows ask for 254; the
sign-off runs whose figures this sheet gives sent the same 256 bits as four segments of 64, and
docs/convergence.md, section "The lane in two segments of 128 bits", compares the two plans at
tt). Each
segment starts with the driver on (en high from the operating point) and the channel at rest (the
operating point holds the pads and the far end at the common mode) and the replica asleep, as
tx_logic keeps it between the drift watchdog's checks (rep_en and cmp_clk low); the bench fails
unless every conducting trim and base gate net sits, over the first compared word, within 1 % of
vdd of its mean over the compared bits. Kit flops (sky130_fd_sc_hd__dfxtp_1) launch d0..d15 on the falling
edge of the lane's own ld; the four phases and every static level come through kit standard
cells; the long channel (13.98 dB at 1.5 GHz, 200 fF of pad and ESD at each end) ends in 100 ohm
differential. The deck steps at TMAX 7.5 ps with the header's reltol 1e-3, 0.607 mV from a run at
2.5 ps and 1e-4 at the far end's eye centres (docs/convergence.md); every source time lies on
one 1/9 ps grid. The eye is measured at 64 phases of the UI over the segments together
(txlane/measure.py). The energy is the mean power of the four tx_ supplies over the compared
bits, divided by 3 Gb/s; the kit cells, the channel and the logic are excluded. The replica's
share (vddr) is its leakage asleep in the lane deck plus its checks: one passing watchdog check
(WAKE_WAIT = 40 word clocks of wake-up and ten decisions, awake 90 word clocks) simulated on
transistors in a short deck of the same run (benches/replica/wake.py check_energy, tx_replica at
the lane's codes from its sleeping operating point), counted once every 562 word clocks (WATCH_PERIOD
512 and the check's own 50, 32 bits a word clock; the parameters read from rtl/tx_logic.sv). A
failed check (a search after drift) is longer and rare and is not counted.

The pads' common mode (row cm_tone): for each segment, (v(txp) + v(txn)) / 2 over its compared
bits as they leave the driver, read in windows of 64 UI (two to a segment of 128 bits, so that the
row is as strict as with segments of 64 bits), resampled at 64 points a UI, its mean removed, and
the peak amplitude of its DFT at 3 GHz, where a rise/fall mismatch at the pads puts a tone
(txlane/common_mode.py); the largest over the windows. Beside it, with no row, the largest
peak-to-peak and the amplitudes at 1.5 and 6 GHz:

| corner | cm_tone_mv (3 GHz) | cm_pp_mv | cm_1g5_mv | cm_6g_mv | cm_tone_mv of the four segments |
|---|---|---|---|---|---|
| tt (at 484a55a) | 3.495 | 70.37 | 1.053 | 0.831 | 3.315 / 2.999 / 3.495 / 2.833 |
| ss | 6.623 | 64.72 | 1.018 | 3.081 | 6.534 / 5.943 / 6.623 / 5.938 |
| ff | 3.647 | 76.30 | 1.280 | 1.883 | 3.499 / 3.224 / 3.647 / 3.061 |

cm_tone is on the pending list (signoff/pending) for its figure at ss: at ss the pads rise at
about 0.80 of the slope at which they fall while their crossings line up, and no width of the
tap select's NMOS both times and shapes the ss edges (docs/attempts/cm_tone.md).

### Energy by block (pJ/bit)

| corner | clocks (vddc) | serializer (vdds) | driver (vddd) | replica (vddr) | all |
|---|---|---|---|---|---|
| tt (at 484a55a) | 2.268 | 0.724 | 11.849 | 0.209 | 15.051 |
| ss | 2.099 | 0.672 | 10.536 | 0.188 | 13.496 |
| ff | 2.527 | 0.794 | 13.223 | 0.230 | 16.773 |

The lane bench's lines "lane: energy from SUPPLY" (vddr: asleep in the lane deck plus one check
at its duty, the bench's line "lane: replica": at ss 0.0001 pJ/bit asleep and 0.1882 pJ/bit of
checks, 3385.3 pJ a check, 2.063 mA while deciding; at ff 0.0001 and 0.2297 pJ/bit, 4130.7 pJ,
2.270 mA; one check every 562 word clocks, 17 984 bits). In the run at 93ad9a0, with the replica
always on, vddr was 1.179 pJ/bit at ss and 1.445 at ff. The row is at most 25 pJ/bit at tt; the
stretch row, 15 pJ/bit at tt, gates nothing (docs/attempts/energy_stretch.md); neither has a
figure in this run, which has no lane figure at tt; in the lane bench at tt of the run at
484a55a (above) the energy is 15.051 pJ/bit (replica 0.0000 pJ/bit asleep and 0.2094 pJ/bit of checks,
3766.7 pJ a check, 2.182 mA while deciding). The replica is on only in
the bring-up and in the watchdog's checks (rep_en), not whenever en is high.

## The model beside the transistors

| channel, corner | transistors: height / width | model: height / width | height error (at most 20 %) | width error (at most 20 %) |
|---|---|---|---|---|
| long, tt (lane, at 484a55a) | 405.83 mV / 0.8594 UI | 418.54 mV / 0.9062 UI | 3.13 % | 5.45 % |
| long, ss (lane) | 311.68 mV / 0.8125 UI | 287.18 mV / 0.7969 UI | 7.86 % | 1.92 % |
| long, ff (lane) | 426.79 mV / 0.8438 UI | 436.19 mV / 0.8750 UI | 2.20 % | 3.70 % |
| short, tt (driver-plus-channel bench) | 1050.55 mV / 0.8125 UI | 1057.54 mV / 0.9375 UI | 0.67 % | 15.38 % |

Transistors and model, the sign-off run (the lane's model eye: its line "lane: model on the same
bits"; the short bench's eyes: its lines "short: transistors" and "short: model"). The model
(docs/model.md): the channel's impulse response from an AC analysis of the same netlist (checked
against a step transient); the driver's pad waveforms from a block transient at the corner in two
parts (clock buffers, both tx_mux4to1, both tx_predrv and both tx_sst_half into the channel's
ends, on a PRBS pattern; TMAX 5 ps, 0.447 mV from a run at 2.5 ps and 1e-4 at the far end's eye
centres, docs/convergence.md), cut into one-UI segments indexed by the two bits before each edge,
the bit and the mux window that sends it; the far end is their superposition through the channel.
The comparison is on the very bits, codes and preset of the transistor run, with the model's noise
and jitter set to zero, and both eyes are measured by the same code.

### The model over a million bits, and its error-rate estimates

| figure | tt | ss | ff |
|---|---|---|---|
| PRBS31 bits, long channel (preset 11): long_bits | 1000000 | 1000000 | 1000000 |
| errors, long channel: long_errors | 0 | 0 | 0 |
| PRBS31 bits, short channel (preset 5): short_bits | 1000000 | 1000000 | 1000000 |
| errors, short channel: short_errors | 0 | 0 | 0 |
| far-end eye height, short channel, noise and jitter zero (mV): short_eye_height_mv | 1031 | 887.3 | 1084 |
| estimated error rate, long channel (log10, an estimate): long_ber_log10 | -1.37e+04 | -5593 | -8095 |
| estimated error rate, short channel (log10, an estimate): short_ber_log10 | -2.031e+04 | -1.128e+04 | -2.447e+04 |

The model bench of the sign-off run (model). PRBS31 from the all-ones seed, bit by bit, with the
stated noise and jitter, seeded: noise is the driver's own thermal noise at the pads (ngspice
.noise of a half with its 50 ohm load, 10 MHz to 3 GHz: about 0.05 mV rms differential), jitter
1 ps rms on every UI boundary (an assumed clock source). The error rate is an estimate from those
two alone at the best sampling point; it leaves out supply and substrate noise, crosstalk, the
receiver's own noise and any deterministic jitter not in the model, so it is far more optimistic
than a link budget would be. Read it as "the eye is open by many sigma of the stated noise", not
as a rate. The de-emphasis presets were chosen on the model's PRBS31 eyes at ss (`make presets`,
docs/presets.md, which names its own runs).

## Calibration and its drift

### Impedance after calibration on transistors (replica bench)

| corner | pu / pd code | zout_pu_ohm | zout_pd_ohm | ref_shift_mv (at most 1) | mismatch, 10 samples: zout_pu, least to greatest (mean, sigma) | zout_pd (mean, sigma) |
|---|---|---|---|---|---|---|
| tt | 20 / 17 | 50.1098 | 51.0034 | 0.1934 | 50.05 to 50.58 (50.20, 0.20) | 50.23 to 51.09 (50.92, 0.25) |
| ss | 50 / 51 | 50.8688 | 51.2863 | 0.2422 | 50.62 to 51.39 (50.94, 0.25) | 50.98 to 51.52 (51.20, 0.19) |
| ff | 7 / 6 | 49.7672 | 51.1188 | 0.1960 | 49.70 to 49.81 (49.76, 0.04) | 51.03 to 51.19 (51.11, 0.05) |

Transistors (tx_replica a schematic, tx_sst_half extracted), the sign-off run's replica bench:
tx_logic's own search in Icarus (cocotb), each decision answered by a transient of the transistor
tx_replica from the previous decision's operating point; then operating points of one tx_sst_half
at the codes found into 50 ohm to vdd/2: zout_pu = (vdd - v_pad) / i_pad driving high, zout_pd =
v_pad / i_pad driving low. At each corner the bench replays the logic's whole sequence of code
changes and comparator clock edges in one transient of the replica from the en = 0 operating
point, so that what a decision leaves on the replica carries over to the next as on the chip;
every replayed decision must give the answer the logic got, and ref_shift_mv is the largest
change of the comparator's input difference at a clock edge against its operating point with the
same inputs. Mismatch samples draw the comparator's offset and the replica-to-leg mismatch as the
kit scales them (every multi-device FET of tx_replica, and every merged group of the extracted
tx_sst_half, carries mult beside m, so it draws the mismatch of its whole width); nothing trims
the offset; a sample runs the decision-by-decision search and the driver alone, and
says so in its output. The stretch rows zout_pu_5pct and zout_pd_5pct ask every figure within
47.5 to 52.5 ohm (met: 49.703 to 51.522 ohm over the 30 samples). sigma is the samples' standard
deviation (n - 1). The spread is smaller than in the run at 93ad9a0 (sigma 0.20 to 0.62 ohm
there), whose netlists wrote m without mult, so that each merged group and multi-device instance
drew one device's mismatch for all its devices. The impedance is a DC figure: the extraction
adds capacitance only.

The model's calibration (tx_logic on the model, which assumes a comparator offset of +3.36 mV,
twice the 1.68 mV sigma that the kit gives the pair written with mult: pessimistic,
docs/model.md) settles at 20 / 18, 48 / 51 and 7 / 6 at tt / ss / ff (the model bench's codes); the lane, deemph, rl, short and idle benches each run the same
calibration on the model at their corner.

### Drift (model and RTL)

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| after a 5 % supply step, word clocks until restored (at most 2 000): supply_restore_clocks | 498 | 630 | 634 |
| then the largest span of either code (at most 1 step): supply_code_span | 1 | 1 | 1 |
| in and after the 1 ms ramp, longest run out of step (at most 2 000 word clocks): temp_restore_clocks | 26 | 16 | 24 |
| then the largest span of either code (at most 1 step): temp_code_span | 1 | 0 | 0 |

The model bench of the sign-off run (model and RTL): tx_logic on the model at each corner, a 5 %
supply step up and down after calibration, and a 1 ms linear ramp from 0 to 100 C and back
(93 750 word clocks each way), the comparator's noise 0.5 mV rms; the counts are those of the
specification's notes (model/drift.py), the worst of both directions, on the driver's codes; a
step is one six-bit code (half a trim unit). The watchdog checks each side every 512 word clocks
on the replica's own codes, waking the replica WAKE_WAIT = 40 word clocks before each check (the
model's comparator carries the replica's wake-up error, fitted on transistors at ss), with a dead band of one step and a probe rule that confirms a weak
answer (docs/logic.md, "The probe rule"); a watchdog search is bounded to twelve steps either side
of the held code; four failed checks in a row, or a search that does not settle, put back the
codes of the bring-up or of the last check that passed and raise cal_stuck (none of the drift
runs raised it).

## Return loss (transistors), post 0 and the long preset

| corner | codes pu / pd | rl_min_db, post 0 (at least 12) | rl_long_preset_db, long preset, run of equal bits |
|---|---|---|---|
| tt | 20 / 18 | 16.070 dB | 14.399 dB |
| ss | 48 / 51 | 17.020 dB | 15.674 dB |
| ff | 7 / 6 | 14.875 dB | 12.972 dB |

The rl bench (benches/rl/rl.py) of the sign-off run: both tx_sst_half (extracted) at the codes of
tx_logic on the model, the predrivers holding each static state through their real outputs, 200
fF of pad and ESD capacitance at each pad, 50 ohm ports to vdd/2; AC from 10 MHz to 1.5 GHz (150
points); -20 log10 |S11dd| with a 100 ohm differential reference (scikit-rf, txlane/rl.py). The
row holds the post setting at 0; with the long preset the 11 post legs drive against the other 21
only in a bit that repeats the bit before, which the second column measures (no row). The worst
point is the top of the band, where the pads' capacitance dominates (the half's drawn buses
added capacitance at each pad: 179.6 fF of wiring on pad in the sign-off run's extraction against
65.0 fF before them, circuits/tx_sst_half.spice; in the run at 93ad9a0 rl_min_db was 17.571 / 18.742 / 16.164 dB).

## De-emphasis (transistors)

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| deemph_min_db, setting 0 (at most 0.1) | -0.2075 | -0.2832 (at 484a55a) | -0.1713 |
| deemph_max_db, setting 15 (at least 6) | 23.4740 | 23.3933 (at 484a55a) | 23.4523 |
| deemph_step_max_db, 0 to the first setting at or above 6 dB (at most 1.2) | 1.1359 | 1.1369 (at 484a55a) | 1.1284 |

The deemph bench (benches/deemph/deemph.py) of the sign-off run: both tx_predrv and both
tx_sst_half into 100 ohm differential with 200 fF at each pad, at the codes of tx_logic on the
model, settings 0 to 15 in one transient of 256 bits (runs of five identical bits of each
polarity); 20 log10(v_first / v_steady) at the centre of the first and of the fourth bit after
each transition, the mean of both polarities (txlane/deemph.py); each setting's figure is on the
bench's line "deemph: setting k". The nominal de-emphasis of setting k is -20 log10(1 - 2k/32); the
measured levels of settings 1 to 15 run 0.26 to 0.62 dB under it at tt and 0.23 to 0.67 dB at ff
in the sign-off run (the first bit has not fully settled at its centre, and the legs that fight
each other are not linear resistors). TMAX 50 ps with the deck's own reltol 1e-4
(docs/convergence-driver-benches.md). At ss the bench failed before its figures: its check that
every transition's crossing lies within 0.25 UI of one common delay refused the transition at bit
251 (bit 251 lies in setting 15's runs, the largest de-emphasis; not analysed), 0.256 UI from the
common delay of 1.789 UI; the rows deemph_top, deemph_bottom and deemph_step have no ss
figure in this run. The ss column is the deemph bench at ss of the clean-clone run at 484a55a
(the same circuits and codes 48 / 51; read while that run went on), whose spread check times
each edge at its own mid-level instead of its 0 V crossing: at setting 15 the steady level is 1/16
of the first bit's, and the 0 V crossing of a transition moves with the level it starts from (the
same record read again: mid-level spread 0.140 UI, 0 V spread 0.256 UI;
docs/failures/deemph-zero-crossing-spread.md). The levels are sampled as before. The earlier ss figures, on the tri-state select before the half's buses
(`signoff sim signoff/tx.toml deemph --corner ss` at d201b65, select NMOS 1.44 um, tx_sst_half and
tx_predrv extracted; circuits/tx_sst_half.spice): -0.2631, 23.439 and 1.1384 dB.

## Modes: electrical idle, out-of-band bursts, 1.5 Gb/s and polarity

tx_logic's modes (docs/logic.md, "Modes"), as simulated on the RTL by the logic bench:

- Electrical idle: every word constant (all zero; all one with LINK.invert) and 16 of 32 legs on
  the post tap, so each pad sits at the common mode behind its calibrated impedance. From reset,
  through the bring-up, until the host writes LINK.send = 1 and the calibration is done (and again
  whenever send = 0 or enable = 0), the lane sends idle. Leaving idle for data restarts the PRBS
  generators from their seed.
- COMRESET (= COMINIT) and COMWAKE: on a write to OOB while the lane is calibrated and no sequence
  runs, six bursts of 320 UI (four ALIGN primitives, K28.5 D10.2 D10.2 D27.3, at 1.5 Gb/s, every
  bit twice) at post 0, each followed by 960 UI (COMRESET) or 320 UI (COMWAKE) of electrical idle;
  then data (send = 1) or idle. A sequence asked for while data is sent starts with one gap of
  idle. oob_busy is high over the sequence; a request during a sequence is refused.
- 1.5 Gb/s (LINK.gen1): bits 0..15 of each word of the word source, each sent twice, with post
  PRESET_GEN1 = 10 of 32.
- Polarity (LINK.invert): every data, burst and idle bit inverted from a word boundary.
- Power-down: CTRL enable = 0 (en = 0; cal_done falls).

### Electrical idle and COMWAKE bursts on transistors

Not from the sign-off run, whose idle bench was stopped in its latency deck at every corner: the
two tables of this section are the idle bench's of the clean-clone run at 93ad9a0, on the circuits
of that commit (the AOI22 select and the half's met3 buses, tx_predrv at its earlier sizes, the
blocks' clocks from the ckb pins, the replica always on); they were not repeated on the circuits
of 97dd179.

| corner | codes pu / pd | idle_diff_mv (at most 25) | entry_ns (at most 6.67) | cm_step_mv (at most 50) | burst_diff_mv (at least 200) |
|---|---|---|---|---|---|
| tt | 20 / 18 | 4.913 | 0.5852 | 3.681 | 836.61 |
| ss | 48 / 51 | 4.695 | 0.7753 | 10.161 | 785.01 |
| ff | 7 / 6 | 4.857 | 0.4946 | 9.508 | 876.93 |

The idle bench (benches/idle/idle.py, measurement in txlane/idle.py) of the run at 93ad9a0: a
COMWAKE as tx_logic sends it (captured in Icarus), at the pads: the end of its second burst, the
gap after it and the start of its third burst (544 UI), both tx_predrv and both tx_sst_half into
the long channel and the 100 ohm far end, at the codes of tx_logic on the model. Before its record
the bench runs the whole transistor lane for five halves (benches/idle/latency.py) and measures
the latencies that place the post pins against the data: the post override, launched one ld
period after the half it belongs to (IDLE_POST_DELAY_LD = 1, read from rtl/), must reach a post
leg's gate no earlier than the first constant bit reaches a main leg's gate, and the data's bit
must start in the UI that the logic bench counts; the bench fails otherwise. The measured
latencies (the bench's line "idle: latency deck"):

| corner | d to the legs' m input, rising / falling | post launch, rising / falling | post pin to a post leg's gate |
|---|---|---|---|
| tt | 5.5844 / 5.5820 ns | 0.5685 / 0.4828 ns | 0.3086 / 0.2474 ns |
| ss | 5.6368 / 5.6189 ns | 0.7449 / 0.6503 ns | 0.4173 / 0.3355 ns |
| ff | 5.5463 / 5.5577 ns | 0.4682 / 0.3897 ns | 0.2335 / 0.1942 ns |

At the pads: idle_diff_mv is the largest |v(txp) - v(txn)| from 20 UI after the gap begins to
half a UI before the next burst's first bit; entry_ns runs from the nominal end of the burst's last
bit to the last time |v(txp) - v(txn)| exceeds 25 mV; cm_step_mv is the common mode in the gap
against its mean over the burst after it; burst_diff_mv is the smallest |v(txp) - v(txn)| at the
centres of the burst's 1.5 Gb/s bits from the second on. The bursts carry no de-emphasis, so their
bits swing the driver's full level. Not measured on transistors: COMRESET and COMINIT (the same
burst edges, gaps of 960 UI); the far end; mismatch.

### 1.5 Gb/s on the model

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| gen1_long_bits, counted at 1.5 Gb/s (at least 1 000 000) | 1000000 | 1000000 | 1000000 |
| gen1_long_errors (at most 0) | 0 | 0 | 0 |
| gen1_eye_height_mv (at least 60) | 443.4 | 412.3 | 469 |
| gen1_eye_width_ui, in 1.5 Gb/s UI (at least 0.55) | 0.9062 | 0.9062 | 0.8906 |

The model bench of the sign-off run (model): PRBS31 at 1.5 Gb/s, each bit twice through the
3 Gb/s lane's model (model/gen1.py), long channel, PRESET_GEN1 = 10 of 32; errors with the stated
noise and jitter, the eye with both zero, width in 1/64 of a 1.5 Gb/s UI.

## The logic (RTL)

| figure (limit) | value |
|---|---|
| cases (at least 6) | 36 |
| failures (at most 0) | 0 |
| unreachable_flagged (at least 1) | 1 |
| unknown_outputs_after_reset (at most 0) | 0 |
| powerup_states (at least 64) | 64 |
| powerup_wrong (at most 0) | 0 |
| oob_errors (at most 0) | 0 |
| mode_cases (at least 5) | 5 |

The logic bench (benches/logic/logic.py) of the sign-off run: cocotb on Icarus around the model's
nominal replica, and a plain SystemVerilog bench in Icarus from X and in Verilator from 64 seeded
random power-up states (benches/logic/modes.py, runs.py). Every figure but cases counts cases that
passed their checks and is set after them. The cases: power-up calibration, supply steps,
temperature ramps (the specification's and four and eight times faster), references out of range
(flagged), comparators stuck at either level and answering at random after the bring-up (six
seeds: each ends in cal_stuck with the bring-up's codes), PRBS7, PRBS31 and the user word against
txlane/prbs.py, presets, no dithering on a code boundary, the reset case, the power-up states, the
modes, and one case for each repair of the logic (docs/logic.md lists them and how each fails on
the logic before it), and the replica's sleep (replica_sleep, replica_sleep_stuck: rep_en's
wakes before each check, and none after cal_stuck or with CTRL enable 0). fix_illegal_states deposits every unused value of every state register and
counter (enums included) and checks that each returns to its reset state.

Through the kit's stock OpenROAD flow (bench flow, flow/run_flow.sh; sky130hd, slow Liberty
ss_100C_1v60 and fast ff_n40C_1v95, 5 % derate early and late, CORE_MARGIN 4 um), timed on the
routed design with its extracted parasitics, one corner loaded at a time. Not from the sign-off
run, whose flow bench was stopped in detailed routing: the flow bench's run `signoff sim
signoff/tx.toml flow --out build/signoff/flow` at 5e97bb8 (docs/logic.md; rtl/ and flow/ are the
same at 97dd179; 19.5 minutes for the flow):

| figure (limit) | slow | fast |
|---|---|---|
| worst setup slack (at least 0) | 0.0901 ns | 1.817 ns |
| worst hold slack (at least 0) | 0.3187 ns | 0.0647 ns |
| d into tx_mux16to4, setup / hold slack | 1.5824 / 3.2161 ns | 3.0932 / 2.0151 ns |

Route violations 0; periods constrained: ld 5.333 ns (187.5 MHz), the word clock 10.666 ns
(93.75 MHz); derate 5 %; 2,874 cells, 23,535 um2. The slow corner's worst path is the reset's
recovery check from u_clkgen.rs_q[2] into the set input of u_ser2.post[6] on ld's falling edge;
the word clock's worst setup path is u_regs.wdata_s[6] to u_regs.long_q[2] (0.8539 ns).
The crossing of d[15:0] into tx_mux16to4's capture window is timed in the same run (docs/logic.md).
The calibration search's step rule takes its bounds, the code +- 1, the rail tests and the
pull-up's moved test from eight registers loaded one word clock ahead of the decision
(docs/logic.md, "Search"; docs/attempts/flow_setup_slow.md), which took the slow corner's
word-clock path from cal_pd into the replica's codes out of the worst setup slack.

## The drawn blocks (extracted layouts)

docs/plots/layout_tx_sst_half.png and docs/plots/layout_path.png (layout/plot_layout.py, from the
GDS that each block's klayout.db script draws, `make layout`). Each drawn block is signed off alone
(signoff/BLOCK.toml: drc with the kit's KLayout deck and Magic's full rules, lvs, pex, its LEF
abstract, its one row at tt, ss and ff on the extracted layout, and, for tx_clkbuf, tx_mux4to1
and tx_sst_half, a planted layout fault that lvs must catch; tx_predrv's configuration lists no
fault), and every bench of the lane simulates its extraction (capacitance only; parallel
fingers merged into one instance each by layout/merge_parallel.py, with m = mult = the number of
fingers, so that a merged group draws the kit's mismatch for its whole width). tx_predrv's bench
(predrv_load) also puts tx_sst_half's m, p and pad buses back between the legs as their drawn
resistor networks (layout/busres.py, from the drawn geometry and the kit's technology LEF); the
other benches simulate the extraction without resistance. In the sign-off run each
block's configuration ended in SIGNOFF PASS (tx_clkbuf, tx_mux4to1 and tx_sst_half: 7 passed;
tx_predrv: 6 passed, faults not applicable).

| block | size | its row (limit) | tt | ss | ff |
|---|---|---|---|---|---|
| tx_sst_half (x2) | 322.73 x 86.47 um, 27 905 um2 | half_return_loss (at least 12 dB) | 15.8523 | 17.0891 | 14.8463 |
| tx_clkbuf (x4) | 31.72 x 9.65 um, 306.1 um2 | clkbuf_duty (at most 3 ps) | 0.653 | 0.359 | 0.636 |
| tx_mux4to1 (x2) | 23.30 x 15.80 um, 368.0 um2 | mux_window_dcd (at most 10 ps) | 0.444 | 1.928 | 2.068 |
| tx_predrv (x2) | 23.13 x 29.50 um, 682.3 um2 | predrv_edge (at most 80 ps) | 56.611 | 69.035 | 49.186 |

tx_sst_half alone (bench half_rl: the codes nearest 50 ohm from its own 64-code DC sweep, 200 fF of
pad and ESD, a 50 ohm port; pad_cap_ff is Im(Y)/omega at 1.5 GHz driving high without the 200 fF):

| corner | codes pu / pd | zout_pu / zout_pd at those codes | pad capacitance | rl driving high / low |
|---|---|---|---|---|
| tt | 20 / 18 | 50.1098 / 50.2862 ohm | 458.6852 fF | 16.2913 / 15.8523 dB |
| ss | 55 / 57 | 49.9706 / 49.9636 ohm | 361.6223 fF | 17.6510 / 17.0891 dB |
| ff | 7 / 7 | 49.7672 / 49.6967 ohm | 564.2327 fF | 15.0878 / 14.8463 dB |

The pad capacitance is about 115 fF more than in the run at 93ad9a0 (343.6 / 247.6 / 447.8 fF),
the half's drawn buses (179.6 fF of wiring on pad in the sign-off run's extraction, summed over
its capacitors, against 65.0 fF before the buses, circuits/tx_sst_half.spice), and the return loss
1.2 to 1.7 dB less (17.22 / 18.74 / 16.04 dB there).

The other drawn blocks' benches in the sign-off run (extracted): clkbuf_load (tx_clkbuf on the
lane's c0 net from a 50 % source through a kit resistor, both tx_mux4to1 extracted, tx_div4 and
tx_mux16to4 schematic): a->y 240.30 / 307.19 / 193.15 ps rising at tt / ss / ff, 1.657 / 1.538 /
1.842 mW; the clock pairs that tx_div4 and tx_mux16to4 make from ck, both above vdd/2 (overlap) /
both below it (underlap), at most over a period: tx_div4 0 / 2.85, 7.15 / 0, 0 / 6.50 ps; tx_mux16to4's
ckf / ckfb 3.10 / 5.90, 8.70 / 4.20, 1.90 / 4.55 ps, ckr / ckrb 0 / 7.45, 0 / 6.15, 0 / 4.15 ps,
ckl / cklb 0 / 7.60, 7.65 / 0.25, 0 / 6.85 ps at tt / ss / ff. predrv_load (tx_predrv into both
extracted halves with their bus networks, from a copy of the drawn mux stage, six-bit codes 20 /
18, 55 / 57, 7 / 7): the far leg's gate after the near one's by 2.132 / 2.107 / 2.177 ps on
average (2.250 / 2.199 / 2.365 ps at most; near_far_ps); the pads' falls against their rises
(pad_dly_diff_ps) +0.33 / -12.06 / -2.12 ps, their slopes rising / falling 8.681 / 8.557, 4.585 /
6.105, 12.160 / 11.362 mV/ps, and the common mode's 3 GHz line on that driver-only deck 6.620 /
7.870 / 4.338 mV (no row; the lane's cm_tone measured without the channel).

The block's layout (layout/tx_sst_half.py): one leg cell stepped 32 times at a 9.3 um pitch, the
32 res_high_po_1p41 bodies (l = 2.5 um) in one row with a shorted dummy at each end; in each leg the
NMOS trim units, the pad bus over the resistors' pad heads, the data inverter, the post inverter and
the tap select (two tri-state inverters on the data inverter's input g, their enable devices next
to g and their input devices at the rails: the unselected stream moves only the inner nodes of
its own branch, behind an enable device that is off) with the m and p buses between their NMOS
and PMOS, and the PMOS trim units; the trim decode (six gate sets) and en buffer in one row under
the left end. Metals li and met1 to met5. The buses (circuits/tx_sst_half.spice, "Buses"): m and
p each a metal2 track along the legs doubled by a 1.0 um met4 strip, through a via stack in every
leg and at the pins' end; the pad a 2.0 um met3 bus over the pad heads doubled by a 10 um met4
bar, its pin a met5 stripe at the block's middle; vdd and vss met3 buses each doubled by a met4
bar, their pins met5 stripes 3.2 um wide across the block's height at leg boundaries (four each).
layout/busres.py computes each bus's resistance from the drawn geometry (the layout script prints
them): every bus under 0.25 ohm from any leg to its pin (pad worst 0.207 ohm, vss 0.037, the
select's vss strap 0.152, vdd 0.012 ohm), and 3.60 / 18.33 ohm on m and 3.61 / 17.89 ohm on p
from the pin to the near / far leg's gate tap (nominal resistances of the technology LEF).
Current density by the script's rule: at most 1 mA/um on met1 and met2, 2 mA/um on met3 and
met4, 3 mA/um on met5, 0.15 mA a via, via2 or via3 cut and 0.8 mA a via4 cut (a third to a half
of the kit's DC limits at 90 C); worst the pad pin's via4 array, 67 % of the rule. The path's
blocks are described in their cells' headers (circuits/tx_clkbuf.spice, tx_mux4to1.spice,
tx_predrv.spice).

The tap select's edges (bench leg_edges, recorded with no row; `signoff run` leaves it out, so the
sign-off run did not run it): on the extracted layout at the select's NMOS 1.40 um (`signoff sim
signoff/tx_sst_half.toml leg_edges --corner C` at abdc32a, tx_predrv extracted; the header of
circuits/tx_sst_half.spice), the unselected stream moves a main leg's pad edges by +0.92 / +2.09 /
-1.25 ps at tt / ss / ff, where the AOI22 select before it moved them by 38 ps; the pads' falls
come +2.2 / -1.3 / -4.3 ps after their rises, the rises' slope 1.07 / 0.80 / 1.06 of the falls'.

## The low-swing mode's regulator tx_ldo (schematic, alone)

The low-swing mode is not in the lane yet: tx_sst_half on main has no legs on the rail, and the
rows ls_* stand in signoff/pending (docs/failures/ci-time-rail-legs.md gives why, and the rail
legs' figures on the branch ls-legs). tx_ldo is designed and simulated alone: circuits/tx_ldo.spice
(schematic, not drawn), on its block bench benches/blocks/ldo/ldo_bench.py with resistive loads
for the legs (none = legs off, 200 ohm = PRBS, 100 ohm = electrical idle), the runs that the cell's
header lists, on the circuit as it is since 120a4d6. Rail: vreg = (8 + s) / 36 x vdd, nominal
0.40 + 0.05 s V at 1.8 V (s = 0..7, nominal code 3: 0.55 V), so it follows vdd (x 0.95 at ss,
x 1.05 at ff).

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| rail against its nominal scaled by vdd / 1.8 V, codes 0..7, three loads | -0.77 .. +1.05 % | -1.03 .. +1.32 % | -0.76 .. +0.91 % |
| quiescent current (legs off to idle, codes 0..7) | 103 - 125 uA | 85 - 104 uA | 129 - 155 uA |
| supply current with en = 0 | 8.5 nA | 63 nA | 21 nA |
| start-up from en, idle load, to within 2 %, codes 0 / 3 / 7 | 73 / 73 / 98 ns | 119 / 186 / 289 ns | 65 / 62 / 69 ns |
| idle-to-PRBS load step with 0.15 pC pulses at 1.5 GHz, peak-to-peak, codes 0 / 3 / 7 | 10.5 / 12.5 / 15.5 mV | 12.7 / 15.0 / 18.4 mV | 9.5 / 11.3 / 14.0 mV |
| output impedance's peak, code 3, idle load | 5.5 ohm | 6.8 ohm | 4.8 ohm |

Phase margin (the loop broken at the amplifier's input by 1 MH and 1 F in a copy that the bench
writes), codes 0 / 3 / 7 over the three corners: 60.6 to 69.0 degrees with the legs off, 78.2 to
89.8 at the PRBS load, 71.1 to 85.4 at the idle load; gain margin at least 14.3 dB. Decoupling
about 1.0 nF (nfet_01v8_lvt MOS capacitor with MIM above it, about 0.15 mm2 by estimate, not
drawn). Not in its netlist: the pass device's p-well to deep n-well junction (its header says
why). The aims it misses are in docs/attempts/ls_ldo_margins.md.

## Blocks

| cell | devices | the size that limits it |
|---|---|---|
| tx_clkbuf (x4) | 20 MOSFETs (76 drawn fingers); drawn | the y path's transmission gate T (n 1.05 / p 2.1 um), B0 (n 0.84 / p 2 um) and A2's PMOS (22.2 um): the duty error of y on the lane's own clock net from a 50 % source (circuits/tx_clkbuf.spice) |
| tx_div4 | 58 MOSFETs, 6 MIM wire loads | the ld buffer on flop 2's slave node, 1.5 / 3 um: ld's clock-to-out; the clock splitter's transmission gate and p/n ratios (ckt / ckc make their own complement from ck; ckb is a load only): the overlap of the flops' clocks |
| tx_mux16to4 | 494 MOSFETs, 18 MIM wire loads | the clock splitter's pairs (ckf / ckfb, ckr / ckrb, ckl / cklb made from ck; ckb is a load only): their overlap and the first pair's delay, which m1 and m3 pay out of their margin; the retiming flops' slave gate and output inverters: clock-to-out of m and p |
| tx_mux4to1 (x2) | 46 MOSFETs (50 drawn fingers); drawn | the NAND3's clock devices (2.5 / 2 um, the phases' load) against the NAND4 (2.7 / 7.6 um): the windows' duty-cycle distortion |
| tx_predrv (x2) | 18 MOSFETs (94 drawn fingers); drawn | the output inverters i4, i4b (n 22.4 / p 58.8 um) into 32 tap-select inputs (NMOS 1.40 + PMOS 4 um a leg) and the drawn m or p bus with its met4 strip (123.9 / 127.5 fF of wiring in the sign-off run's extraction, 18.3 ohm to the far leg) |
| tx_sst_half (x2) | 896 MOSFETs (3 040 drawn fingers), 32 res_high_po and 2 shorted dummies; drawn | the NMOS trim range: at ss the pull-down reaches 50 ohm near code 57 of 63; the tap select's NMOS (1.40 um, PMOS 4 um): where the pads' rises fall against their falls |
| tx_replica | 514 MOSFET instances (mult beside m on every multi-device one), 20 res_high_po, 38 MIM | the StrongARM input pair, 4 x 4 / 0.5 um per side: the untrimmed offset; the isolation gates and their closing delay after cmp_clk falls |
| tx_clkdummy (x68, in the lane top) | 2 MOSFETs (MOS capacitors) | one tx_mux4to1 NAND3 clock input's gates (5.3 fF): the unit of the dummy loads that give the eight clock nets the same load |
| tx_lane (top) | 8 MIM route loads, 68 tx_clkdummy | each clock net's 200 um route estimated at 40 fF |

## What the sign-off run cost

The sign-off run was stopped (above), so it has no total: `/usr/bin/time -v` printed no wall or
CPU time. It had run 63 minutes of wall time on this 8-core machine when it was stopped: the
four drawn blocks' configurations side by side first (76 to 317 s of checks each, tx_predrv's the
longest), then the lane's spec check, 3 264 s until it ended. Each bench prints its own CPU
seconds, with every process it ran ("BENCH: CPU of the bench and the processes it ran"); in this
run:

| bench | runs | CPU s |
|---|---|---|
| lane | 3 corners (tt failed after its segments) | 10 347 |
| model | 3 corners | 4 789 |
| replica | 3 corners and 30 samples | 3 746 |
| idle | 3 corners, stopped in their latency decks | 1 598 (not a whole run) |
| flow | 1, stopped in detailed routing | 460 (not a whole run) |
| deemph | 3 corners (ss failed its own check) | 1 586 |
| short | tt | 1 337 |
| rl | 3 corners | 811 |
| logic | 1 | 174 |
| the drawn blocks' benches (half_rl, clkbuf_load, mux_windows, predrv_load) | 12 | 1 205 |

The last whole run, the clean-clone run at 93ad9a0, took 5 630 s (93.8 minutes) of wall time and
34 872 s (581 minutes) of CPU, user plus system over every process (`/usr/bin/time -v`). The
specification aims at 30 minutes and at most 180 CPU minutes (so that a 2-core machine ends
within 120 minutes); both are missed, by the lane above all (the README's "The two commands" says
what is left). A lane segment (107.5 UI, 64 compared bits) took 1 547 to 1 605 s of analysis at
ss and ff in this run, beside the rest of the run, and held 548 MB; on one quiet core it is 10.0
CPU s a compared bit (docs/convergence.md).

## Not yet verified

- The low-swing mode (rows ls_*, on the pending list): not in the lane. tx_ldo is simulated alone
  on resistive loads (above); the legs on its rail, tx_logic's low-swing registers and the bench
  ls_driver ran on the branch ls-legs only (docs/failures/ci-time-rail-legs.md). tx_ldo with
  the real legs, a supply ramp, and its p-well junction are not simulated on main.
- In the sign-off run (stopped, above): the lane at tt printed no figure (its check of the
  sleeping replica's supply refused -86 nW; changed after this run, in 63d9194), so the rows at
  tt (prbs_tt, prbs_tt_bits, energy, and the tt values of the eye and the model's agreement) are
  not measured in it (their figures here are from the run at 484a55a, read before that run
  ended: the energy at tt 15.051 pJ/bit, 0.051 over the stretch row's 15); the deemph bench failed its own crossing check at ss (0.256 UI against at most 0.25 at bit 251 on the 0 V crossings; the check now times each edge at its mid-level, and passed at 484a55a); the idle and flow benches were stopped before
  their end (their figures here are from the runs they name); the lane's planted faults were not
  judged.
- cm_tone (at most 5 mV) is on the pending list: 6.623 mV at ss in the sign-off run (3.647 mV at ff,
  met; 3.495 mV at tt in the run at 484a55a): at ss the pads rise at about 0.80 of the slope at
  which they fall while their crossings line up (docs/attempts/cm_tone.md).
- tx_mux16to4's own block bench (benches/blocks/mux16/mux16_bench.py, schematic, not a sign-off
  bench) fails its check that m1, m3, p0 and p2 change within 200 ps of ck: 297.9 ps at ss and
  201.2 ps at tt (ss at 79645eb, tt at ea2975c, circuits/tx_mux16to4.spice; not run at ff with
  the block's own clocking), since their retiming flops
  take their clock from the block's own first clock pair (ckf / ckfb) instead of the pins; the
  slack before the 4:1 windows stays 66.7 ps at ss (its check, at least 50 ps, passes). On the
  pending list (signoff/pending); a single-phase flop for m1 / m3 or faster retiming flops on ckf
  would restore it (docs/failures/clock-complement-from-yb.md).
- Gate-level simulation of tx_logic (the synthesised or routed netlist); the logic bench runs the
  RTL only. The logic bench's ss and ff drift cases are stand-ins on the tt model (ramps four and
  eight times faster, a 10 % supply step); the model bench's drift runs at tt, ss and ff run the
  same RTL on each corner's model.
- COMRESET and COMINIT on transistors: the idle bench sends COMWAKE (the same burst edges, gaps of
  320 UI); the 960 UI gaps were run on the RTL only.
- The post override's residue: it reaches a post leg's gate just after the first constant bit
  reaches a main leg's gate, in the next UI at some corners, against "the same UI" of the
  specification's notes; a post register retimed on the quarter-rate clock is not built.
- The watchdog's probe rule bounds the drift rows' runs in probability, not to zero (docs/logic.md,
  "The probe rule").
- The convergence checks cover one lane segment and one part of the driver transient, at tt only
  (docs/convergence.md); the driver benches' checks leave two figures short of their own criterion
  (idle cm_step_mv, short model_height_error_pct; docs/convergence-driver-benches.md), both far
  inside their rows' limits.
- The routes between the blocks are not drawn (no lane layout): their loads are estimates in the
  lane top; tx_div4, tx_mux16to4, tx_replica and tx_clkdummy are schematics. Wire resistance:
  the extraction is capacitance only; only predrv_load puts resistance back, tx_sst_half's m, p
  and pad buses as their drawn networks (layout/busres.py), while the lane and the other benches
  simulate the buses without it, and tx_sst_half's vdd and vss buses (computed under 0.04 ohm
  from any leg to its pin, the select's vss strap 0.152 ohm) and every other block's wiring are
  not simulated with resistance. Supply noise and the lane's switching currents on the
  comparator; power-up without the divider's .ic state; the sf and fs corners and the driver's
  mismatch on transistors (the model's sf and fs runs are in docs/sweeps.md, with their own runs);
  mismatch between the legs of the drawn driver in the lane transient.
- The replica's energy counts one passing watchdog check at its duty; a failed check (a search
  after drift) and the bring-up are not counted in the energy row.
