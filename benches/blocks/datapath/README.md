# Block bench: the lane's data path, edge by edge

`datapath_bench.py CORNER [--words N] [--pu CODE] [--pd CODE] [--post K] [--workdir DIR]
[--netlist FILE ...] [--analyse]` (schematic, ngspice, one corner per call, header
build/hdr/CORNER.spice from `make headers`; deck, log, waveform and a JSON of the figures go into
`--workdir`, a new temporary folder by default, never into the repository).

It instantiates the lane top itself (circuits/tx_lane.spice), so that every block sees the lane's
neighbours: four 750 MHz phases through sky130_fd_sc_hd__clkinv_4 into the four tx_clkbuf,
tx_div4, tx_mux16to4, both tx_mux4to1, both tx_predrv and both tx_sst_half extracted from their
layout (build/layout/tx_sst_half.extracted.spice, `make extract`: the drawn m/p columns load the
predrivers), the lane's clock routes and dummy loads, tx_replica holding static codes (its
comparator clock held low, the 422 ohm external resistor at rext), ld into one kit inv_2 (the
logic's clock buffer, as the lane bench), into the long channel (benches/channels/long.spice,
with its pads) and the 100 ohm termination. Data as the
lane bench's first version sent it: PRBS7 words from PWL sources through sky130_fd_sc_hd__inv_2,
changing half-way between the mux's load edges (the divider's power-up state set by .ic).
Codes are six bits, 0..63 (bit 0 the trim's half unit; a code outside 0..63 is refused with an
error); they default to the five-bit codes the sign-off run's lane found (tt 10/8, ss 25/25, ff
3/2) doubled, as old code k is about new code 2k (tt 20/16, ss 50/50, ff 6/4). Every run below was
taken at five-bit codes, before the half unit (at the five-bit codes above unless it says). The post
setting to the long preset of txlane/presets.py (11 of 32 now); every run below used post 8, the
long preset of the sign-off run that it was compared with.
`--netlist` takes the cell files of a trial instead of circuits/ and the extracted tx_sst_half
(they are included in the order given, before circuits/tx_lane.spice); `--analyse` re-reads the
waveform of an earlier run in the same folder. `lane_windows.py RUN_FOLDER` gives the same
near-end figures for a finished lane bench run (its segments' decks and records).

For each probed net (4:1 mux outputs, predriver outputs, the gate of a main and a post leg, txp,
txn, the near-end and far-end differential signals) every crossing of its middle level is tied to
the bit boundary it carries; the bench prints the mean delay of rising and falling bits, their
difference (duty-cycle distortion, `dcd`, negative when the falling bits are late), and per
quarter-rate window i the mean, the rms spread, the rms spread with the window's rising and
falling means taken out (`rms_rf`) and the window's own `dcd`. It also prints the smallest setup
and hold margins of each stream pair (m_i and p_(i+1) must hold still while phase c_i is high),
the far-end eye of the compared bits (txlane.measure.compare_bits, as the lane bench) and the
energy per bit of the clock, serializer and driver supplies, and where each clock phase crosses
vdd/2 against its ideal time (c<k>_rise_ps, c<k>_fall_ps, c<k>_high_ps, and c0_lag_ps: phase 0
against the mean of the other three, positive when late).

Exit status: 0 when the run finishes and the far end carries every compared bit, 1 when the
simulation fails or a waveform is short or garbled, 2 on bit errors or a net that cannot be tied
to the bits. Cost: about 13 CPU minutes for 12 words at ss, 22 for 20 words (one thread), with
the schematic tx_sst_half and no lane-level loads; 39 minutes wall for 20 words at ss with the
lane top and the extracted tx_sst_half (one thread, beside other runs).
This is a design bench: no pytest cases, not part of a sign-off configuration.

## Runs

Schematic, ngspice-45, build/hdr headers, 2026-12-19, run folders outside the repository, at
most two at a time. "First cut" is the cells at commit 297de06; "now" the cells with
tx_mux16to4's clock input buffer and tx_predrv's yb path resized
(docs/failures/lane-slow-corner-window.md).

`python3 benches/blocks/datapath/datapath_bench.py ss --words 20 --post 8 --netlist ...` (288 bits):

| figure | first cut | now |
| --- | --- | --- |
| bit errors | 0 | 0 |
| far-end eye height / width | 248.3 mV / 0.578 UI | 267.7 mV / 0.656 UI |
| near-end duty-cycle distortion | -24.6 ps | -13.9 ps |
| near-end rms spread, windows 0 / 1 / 2 / 3 | 6.0 / 11.8 / 18.9 / 13.0 ps | 2.9 / 6.9 / 11.7 / 7.2 ps |
| near-end window dcd, windows 0 / 1 / 2 / 3 | -11.1 / -23.1 / -36.6 / -25.9 ps | -4.3 / -13.3 / -22.5 / -14.3 ps |
| 4:1 mux output dcd, windows 0 / 1 / 2 / 3 | +0.9 / -14.9 / -32.0 / -15.1 ps | -3.1 / -15.0 / -26.8 / -15.1 ps |
| main predriver dcd y / yb (mux output: -15.8 / -15.3) | -19.6 / -33.0 ps | -17.7 / -13.2 ps |
| smallest margin m0 hold / m1 setup / m2 hold / m3 setup | 150 / 168 / 144 / 153 ps | 213 / 173 / 194 / 162 ps |
| energy clocks / serializer / driver | 1.18 / 0.53 / 9.67 pJ/bit | 1.16 / 0.58 / 9.66 pJ/bit |

The first-cut figures at ss agree with the sign-off run's lane at ss (248.08 mV, 0.5781 UI).
Phase 0 (c0) crossed vdd/2 12 ps after the other three phases with the first cut, 8 ps now
(both edges; the phases' high time is 675 to 677 ps at ss, 662 to 663 ps at tt).

`python3 benches/blocks/datapath/datapath_bench.py tt|ff --post 8 --netlist ...` (12 words, 160 bits):

| figure | tt first cut | tt now | ff first cut | ff now |
| --- | --- | --- | --- | --- |
| bit errors | 0 | 0 | 0 | 0 |
| far-end eye height / width | 349.5 mV / 0.828 UI | 354.3 mV / 0.812 UI | 367.3 mV / 0.812 UI | 365.9 mV / 0.797 UI |
| near-end duty-cycle distortion | -8.6 ps | -2.2 ps | -2.7 ps | +1.9 ps |
| near-end rms spread, windows 0..3 | 5.1 / 7.0 / 10.5 / 6.2 ps | 5.6 / 5.0 / 6.8 / 4.5 ps | 4.9 / 5.1 / 6.3 / 5.0 ps | 5.7 / 4.4 / 4.5 / 5.0 ps |
| smallest margin m0 hold / m1 setup / m2 hold / m3 setup | 102 / 209 / 118 / 212 ps | 153 / 212 / 154 / 216 ps | 77 / 237 / 96 / 246 ps | 116 / 240 / 125 / 248 ps |
| energy clocks / serializer / driver | 1.25 / 0.56 / 10.68 pJ/bit | 1.23 / 0.61 / 10.67 pJ/bit | 1.36 / 0.61 / 11.62 pJ/bit | 1.34 / 0.66 / 11.61 pJ/bit |

The ss run at 12 words (160 bits) gave 282.1 mV / 0.703 UI with the first cut and 298.5 mV /
0.750 UI now: fewer bits see fewer of PRBS7's patterns in each window, so compare widths at the
same word count only.

With the long preset now in force, 11 of 32
(`python3 benches/blocks/datapath/datapath_bench.py ss --words 20 --post 11 --netlist ...`, 288
bits): first cut 334.7 mV / 0.797 UI, no error, near-end duty-cycle distortion -21.0 ps and rms
spread 7.9 / 12.8 / 18.6 / 11.4 ps in windows 0..3; now 352.9 mV / 0.828 UI, no error, -11.7 ps
and 6.2 / 8.3 / 12.4 / 7.4 ps.

## Runs with the lane's clock loads (2026-12-20)

Schematic cells with tx_sst_half extracted from its layout, ngspice-45, build/hdr headers, the
lane top with its clock routes and dummy loads (commit b3f28b3), run folder under the worktree's
build/runs/. The cells are those of that commit: tx_clkbuf still has its two 30 fF wire MIMs (so
each clock net carries 70 fF of wire in this run, not the lane's 40 fF alone) and tx_mux4to1 its
yb copy (each y 13 fF more than its yb), both changes still to come from those blocks.

`python3 benches/blocks/datapath/datapath_bench.py ss --words 20 --post 8 --workdir ...`
(288 bits), beside the "now" column above (schematic tx_sst_half, no lane-level loads, phase 0
loaded alone):

| figure | before (above) | with the lane's clock loads |
| --- | --- | --- |
| bit errors | 0 | 0 |
| far-end eye height / width | 267.7 mV / 0.656 UI | 257.7 mV / 0.641 UI |
| phase 0 against phases 90..270 (rising crossing) | 8 ps late | 0.02 ps early |
| phases' high time at the buffers' outputs | 675 to 677 ps | 677.2 to 677.8 ps |
| 4:1 mux output dcd, windows 0 / 1 / 2 / 3 | -3.1 / -15.0 / -26.8 / -15.1 ps | -16.4 / -17.4 / -17.4 / -17.0 ps |
| 4:1 mux output rms spread, windows 0..3 (rms_rf) | - | 8.0 / 8.7 / 8.7 / 8.5 ps (0.7 / 0.8 / 0.8 / 0.7) |
| near-end duty-cycle distortion | -13.9 ps | -17.1 ps |
| near-end window dcd, windows 0 / 1 / 2 / 3 | -4.3 / -13.3 / -22.5 / -14.3 ps | -17.1 / -16.3 / -17.1 / -17.7 ps |
| near-end rms spread, windows 0..3 | 2.9 / 6.9 / 11.7 / 7.2 ps | 9.1 / 9.0 / 9.4 / 9.7 ps |
| main predriver dcd y / yb | -17.7 / -13.2 ps | -18.8 / -14.1 ps |
| smallest margin m0 hold / m1 setup / m2 hold / m3 setup | 213 / 173 / 194 / 162 ps | 225 / 166 / 200 / 155 ps |
| energy clocks / serializer / driver | 1.16 / 0.58 / 9.66 pJ/bit | 1.71 / 0.58 / 9.98 pJ/bit |

With every phase loaded alike the windows differ by 1.4 ps at the mux output (23.7 ps before):
what is left is the common part, the phases' high time 10.5 to 11.1 ps above half a period
(tx_clkbuf and its kit-inverter source) and the mux's four-high NMOS stack. The eye moves for
other reasons too (the extracted tx_sst_half's drawn m/p columns on the predrivers, the clock
nets' heavier wire), so the two columns differ in more than the clock loads.

The same bench with the two changes still to come from the blocks' own files made in trial copies
(not the blocks; built under build/trial/ for the run: tx_clkbuf without its two wire MIMs, and
tx_mux4to1 with its yb path replaced by one inverter from y, as
benches/blocks/clk_mux/clock_pin_loads.py --mux4-y-only writes it), so that each clock net
carries the lane's 40 fF of route and 67 to 71 fF of gates
(`datapath_bench.py ss --words 20 --post 8 --netlist build/trial/tx_clkbuf.spice
circuits/tx_div4.spice circuits/tx_mux16to4.spice build/trial/tx_mux4to1.spice
circuits/tx_predrv.spice circuits/tx_replica.spice circuits/tx_clkdummy.spice
build/layout/tx_sst_half.extracted.spice`, commit b3f28b3): no bit error, far-end eye 257.5 mV /
0.656 UI; phase 0 0.12 ps late; phases high 676.8 to 677.3 ps; 4:1 mux output dcd -15.2 / -16.1 /
-16.2 / -15.9 ps in windows 0..3 (rms_rf 0.8 to 0.9 ps); near-end dcd -15.6 ps, windows -15.7 /
-14.7 / -15.7 / -16.3 ps; main predriver dcd y / yb -17.3 / -12.7 ps; smallest margins 219 / 172 /
196 / 161 ps; energy clocks / serializer / driver 1.46 / 0.51 / 9.98 pJ/bit.

The lane top as it was before its clock loads (`datapath_bench.py ss --words 20 --post 8 --lane
build/trial/tx_lane_before.spice`, that file being `git show 541f3ac:circuits/tx_lane.spice`; the
cells and the extracted tx_sst_half as in the first run above) isolates the clock loads: no bit
error, far-end eye 223.4 mV / 0.578 UI (257.7 mV / 0.641 UI with the loads); phase 0 8.1 ps late;
4:1 mux output dcd -3.1 / -15.0 / -26.8 / -15.1 ps; near-end windows -5.8 / -12.4 / -23.8 /
-17.6 ps; margins 213 / 173 / 194 / 162 ps; clock energy 1.16 pJ/bit. With the extracted
tx_sst_half the unequal phases cost 34 mV and 0.06 UI of far-end eye at ss.
