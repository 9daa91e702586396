# Block benches: tx_div4 and tx_mux16to4

Schematic benches (ngspice, one corner per call, header build/hdr/CORNER.spice from `make
headers`). Each writes its decks, logs and waveforms into the run folder given by `--run`
(default: a new temporary folder, from $TMPDIR), never into the repository; `--circuits DIR` takes the cell files from
another folder (trials of a change).

- `mux16_bench.py CORNER [--words N] [--state Q1Q2] [--run DIR] [--short] [--logic-delay-ns NS]
  [--circuits DIR]`: a 750 MHz clock through sky130_fd_sc_hd__clkinv_4 and a kit-device ck/ckb
  generator clocks tx_div4 and tx_mux16to4; d0..d15 carry PRBS7 words (10 by default) through
  sky130_fd_sc_hd__inv_2, each word launched as the logic launches it, on the falling ld edge
  before its load, `--logic-delay-ns` (1.0 by default, a nominal flop and clock tree) after that
  edge. Loads (since 2026-12-20): each m/p output into tx_clkdummy gates standing for the tx_mux4to1
  data input (one of the dummy's first size, 9.9 fF at ss, in the runs below; two of its drawn
  size, 10.6 fF, in the bench now, against the drawn mux's 6.8 to 8.4 fF extracted), ld into one kit inv_2 (the logic's clock buffer, as the lane
  bench); before, a kit nand3_2 input on each m/p and five kit dfxtp_1 clock pins on ld. It prints the ld phase, period, duty and clock-to-out, the ck/ckb skew and edges, the m/p
  clock-to-out, every m_i and p_i sampled in the middle of its two windows against the PRBS7 bits,
  the stability slack around those windows, the energy per bit of each block and the clock load
  in fF, then PASS or FAIL with the failed checks (a sample error, a stream changing inside its
  windows or less than 50 ps from them, m1/m3/p0/p2 clock-to-out above 200 ps, the ld phase or
  period). `--state` sets the tx_div4 power-up state (10, 00, 01, 11); `--short` runs only the ld
  phase check.
- `run_all.sh [RUN]`: the full bench at tt, ss and ff, then the ld phase check for the other three
  power-up states at each corner, one ngspice at a time.
- `capture_bench.py CORNER [--run DIR] [--step PS] [--circuits DIR] [--reuse-coarse]`: the capture
  window of tx_mux16to4's 16 input registers relative to the rising ld edge. Clock as in the lane
  (kit clkinv_4 into tx_clkbuf, whose y/yb clock tx_div4 and tx_mux16to4, 60 fF of MIM on c0 for
  the two tx_mux4to1), ld loaded with five kit flops, the m/p outputs with kit NAND3 inputs. Each
  word is all ones or all zeros and toggles once at a time x after the rising ld edge, one x per
  load cycle; a coarse run (50 ps grid) finds the setup and hold edges of rising and falling data,
  a fine run (10 ps by default) places them; each register is judged new (with at most 10 % more
  clock-to-q than its nominal), old or unclean (its docstring gives the criteria). Prints the load
  edge, the setup and hold edges and times for rising and falling data, the window and the latest
  arrival after a falling-edge launch.

Exit status of mux16_bench.py: 0 when every check passes, 1 on a failed check, 2 when the
simulation fails. capture_bench.py: 0 when both edges were found on the fine grid, 1 when they
were not, 2 when a simulation failed or a register never took a word.

## Last runs

Schematic simulations, ngspice-45, build/hdr headers, 2026-12-19, with tx_mux16to4's clock input
buffer (commit 566b2bb), run folders outside the repository, at most two ngspice at a time.

`bash benches/blocks/mux16/run_all.sh RUN` (RUN a run folder outside the repository) ran the three full benches and
the nine ld phase checks; every ld phase check passed (ld first rose on ck edge 1, 2 and 3 for
states 00, 01 and 11 at tt, ss and ff). Its ss full run failed the check of that day's bench,
which held every m/p clock-to-out under 200 ps (m0 and m2 now come later by design); with the
check as it is now, the full benches were rerun (`python3 benches/blocks/mux16/mux16_bench.py
CORNER --run ...`, 10 words, state 10, `--logic-delay-ns 1.0`) and passed at all three corners:

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| ck/ckb skew (max abs) | 2.11 ps | 2.08 ps | 8.27 ps |
| ld period / duty | 5.33 ns / 50.85 % | 5.33 ns / 51.14 % | 5.33 ns / 50.57 % |
| ld clock-to-out min / max | 150.7 / 196.7 ps | 206.9 / 268.7 ps | 112.4 / 143.2 ps |
| d change after the falling ld edge | 963.9 ps | 946.3 ps | 970.4 ps |
| window samples checked / errors | 638 / 0 | 638 / 0 | 638 / 0 |
| clock-to-out m0 / m1 / m2 / m3 (max) | 162.1 / 115.9 / 162.2 / 115.6 ps | 229.6 / 155.2 / 217.0 / 158.0 ps | 121.6 / 84.0 / 119.4 / 86.0 ps |
| slack m0 after / m1 before / m2 after / m3 before | 130.5 / 217.4 / 148.5 / 236.6 ps | 194.2 / 178.2 / 200.4 / 205.9 ps | 99.3 / 249.3 / 107.3 / 257.9 ps |
| energy tx_mux16to4 / tx_div4 | 0.29 / 0.02 pJ/bit | 0.29 / 0.02 pJ/bit | 0.31 / 0.02 pJ/bit |
| clock load ck / ckb, tx_mux16to4 | 20.74 / 20.65 fF | 21.34 / 21.28 fF | 20.64 / 20.49 fF |
| clock load ck / ckb, tx_div4 | 8.89 / 8.76 fF | 10.06 / 9.94 fF | 7.94 / 7.81 fF |
| latency, load edge to d0 window | 1333.3 ps | 1333.3 ps | 1333.5 ps |

(p_i matches the m stream it copies to within 1 ps in every figure.) Before the clock input
buffer, on 2026-12-18 at tt only, the bench (then launching d 300 ps after the rising ld edge)
gave a clock load of 31.97 / 32.33 fF and m/p clock-to-out of 103.3 to 118.1 ps.

`python3 benches/blocks/mux16/capture_bench.py CORNER --run ...` (10 ps fine grid; times after the
rising ld edge at the block's pins):

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| load edge (ckl rising) | 1311 to 1325 ps | 1295 to 1312 ps | 1318 to 1331 ps |
| setup edge, rising / falling data | 1117 / 1171 ps | 1011 / 1098 ps | 1177 / 1215 ps |
| hold edge, rising / falling data | 1217 / 1231 ps | 1161 / 1178 ps | 1256 / 1255 ps |
| setup time, rising / falling | 200 / 145 ps | 295 / 201 ps | 147 / 105 ps |
| hold time, rising / falling | -100 / -85 ps | -145 / -121 ps | -67 / -65 ps |
| window (d stable from / to) | 1117 to 1231 ps | 1011 to 1178 ps | 1177 to 1256 ps |
| latest arrival after a falling-edge launch | 3783 ps | 3677 ps | 3843 ps |
| register clock-to-q, rising / falling (nominal, min to max over the 16) | 93 to 139 / 125 to 150 ps | 137 to 192 / 182 to 218 ps | 64 to 106 / 84 to 104 ps |

A word that the logic launches on the falling ld edge has 3.68 ns at ss to arrive; the next one
cannot arrive too early (the hold edge comes 1.4 to 1.5 ns before the falling edge that launches
it). In these runs r0_1 (the register feeding the m1 retiming flop) dipped to 67 % of vdd at tt
(74 % at ss) each time ck fell, when that flop's master (3/6 um) opens onto it and shares charge;
it recovered within the half period and no bench saw an error, but it is the block's least noise
margin (tx_mux16to4's header).

## Run with the next stages as they now are (2026-12-20)

`python3 benches/blocks/mux16/mux16_bench.py ss --run ...` (schematic, 10 words, state 10,
`--logic-delay-ns 1.0`, the cells of commit b3f28b3; PASS), beside the ss column above:

| figure | kit NAND3 / five flops (above) | tx_clkdummy / one inv_2 |
| --- | --- | --- |
| ld clock-to-out min / max | 206.9 / 268.7 ps | 201.7 / 263.4 ps |
| ldb clock-to-out min / max | - | 239.2 / 304.1 ps |
| ld period / duty | 5.33 ns / 51.14 % | 5.33 ns / 51.14 % |
| window samples checked / errors | 638 / 0 | 638 / 0 |
| clock-to-out m0 / m1 / m2 / m3 (max) | 229.6 / 155.2 / 217.0 / 158.0 ps | 237.9 / 163.3 / 225.1 / 166.2 ps |
| slack m0 after / m1 before / m2 after / m3 before | 194.2 / 178.2 / 200.4 / 205.9 ps | 202.6 / 170.0 / 208.1 / 197.6 ps |
| clock load ck / ckb, tx_mux16to4 | 21.34 / 21.28 fF | 21.34 / 21.28 fF |
| clock load ck / ckb, tx_div4 | 10.06 / 9.94 fF | 10.06 / 9.94 fF |

capture_bench.py keeps its kit NAND3 and five-flop loads and its 60 fF on c0 (not rerun).
