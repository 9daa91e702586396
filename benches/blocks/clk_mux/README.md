# Block benches: tx_clkbuf and tx_mux4to1

Schematic benches (ngspice, one corner per call, headers from build/hdr/CORNER.spice or
`--header`). Each writes its deck, log and waveform into `--workdir` (default: a new temporary
folder), never into the repository.

- `clkbuf_bench.py CORNER [--cy FF] [--cyb FF]`: one phase through sky130_fd_sc_hd__clkinv_4 into
  tx_clkbuf with MIM loads; prints delay, y/yb skew, duty, edges, clock load at a and power.
- `clk_mux_bench.py CORNER [--bits N]`: four phases through clkinv_4 and four tx_clkbuf clocking
  the tx_mux4to1 under test and a second tx_mux4to1 (clock load), with the lane's other clock
  neighbours: tx_mux16to4 and tx_div4 on c0/c0b, and on every clock net the route capacitor and
  the tx_clkdummy loads of circuits/tx_lane.spice (read from that file, so that each phase is
  loaded as in the lane); a0..a3 from PWL sources through
  sky130_fd_sc_hd__inv_2 carry a PRBS7 pattern (8 lead-in bits, then 254 bits by default), each
  changing in the middle of the window two windows before its own. It prints the 3 Gb/s
  figures at y: bit errors sampled mid-bit, clock-to-out delay for rising and falling data,
  zero-crossing jitter (time-interval error against an ideal UI grid, p-p and rms), duty
  distortion, 20-80 % edges, the dip or bump at hand-overs between equal bits, the y/yb
  skew, the clock duty and c0/c0b skew, the supply energy per bit of the four clkbufs and
  the one mux, and per window its mean time-interval error and its rising-less-falling
  duty-cycle distortion (dcd_window<i>_ps), phase 0's lag against the other phases (c0_lag_ps)
  and each phase's high time.
- `clock_pin_loads.py CORNER [--mux4-y-only]`: the charge per rising edge / vdd of every clock
  pin of the lane (a tx_mux4to1 phase pin, tx_mux16to4 and tx_div4 ck/ckb, one tx_clkdummy) and
  of a tx_mux4to1 data input, each from its own ideal 50 ps source; `--mux4-y-only` adds a trial
  copy of tx_mux4to1 without its yb path (one inverter from y to yb instead), written into the
  work folder, for the loads once that change is made.

Exit status: 0 when the run and the bit check pass, 1 when the simulation fails, 2 on bit errors.
A waveform that is too short or has the wrong number of columns raises an error.
These are design benches: they have no pytest cases and are not part of a signoff
configuration yet.

## Last run

Schematic simulations at tt only (ngspice-45, build/hdr/tt.spice from scripts/dev_headers.sh),
2026-12-18, run from the repository root, one ngspice at a time, each into a run folder RUN
outside the repository. Not run at ss or ff.

`python3 benches/blocks/clk_mux/clkbuf_bench.py tt --workdir RUN`
(exit 0, about 4 s; cy = cyb = 150 fF):

| figure | value |
| --- | --- |
| delay a -> y, rise / fall | 185.585 / 185.930 ps |
| skew yb fall - y rise / yb rise - y fall | -2.389 / -2.198 ps |
| duty y / duty a | 49.765 / 49.739 % |
| y 20-80 % rise / fall | 60.148 / 53.239 ps |
| clock load at a | 22.978 fF |
| supply power | 1.550 mW |

`python3 benches/blocks/clk_mux/clk_mux_bench.py tt --workdir RUN`
(exit 0, about 8 min; default 270 bits):

| figure | value |
| --- | --- |
| bits checked / bit errors / transitions | 252 / 0 / 127 |
| clock-to-out rise / fall (mean) | 130.979 / 131.550 ps |
| clock-to-out min / max | 130.583 / 131.881 ps |
| jitter (TIE) p-p / rms | 5.377 / 2.184 ps |
| duty distortion | 4.318 ps |
| y 20-80 % rise / fall | 73.719 / 44.337 ps |
| dip at 1-1 hand-over / bump at 0-0 hand-over | 2.021 / 0.066 % of vdd |
| y/yb skew min / max | 3.906 / 8.386 ps |
| energy: four clkbufs / mux / total | 2.007 / 0.158 / 2.165 pJ/bit |
| clock duty min / max (four phases) | 49.634 / 49.639 % |
| c0/c0b skew min / max | -0.747 / 1.735 ps |
| mean TIE of windows 0 / 1 / 2 / 3 | 0.639 / 0.147 / -0.515 / -0.135 ps |

## Runs with the lane's clock loads (2026-12-20)

Schematic, ngspice-45, build/hdr headers, the lane top's clock loads of commit b3f28b3 (the cells
of that commit: tx_clkbuf still with its two 30 fF wire MIMs, tx_mux4to1 with its yb copy), run
folders under the worktree's build/runs/.

`python3 benches/blocks/clk_mux/clk_mux_bench.py ss --workdir ...` (270 bits; about 45 minutes
with tx_mux16to4 in the deck, beside other runs; the window and phase figures recomputed from
the same waveform by the bench's analyse() once its phase-lag average wrapped each crossing):

| figure | value |
| --- | --- |
| bits checked / bit errors / transitions | 252 / 0 / 127 |
| clock-to-out rise / fall (mean) | 168.1 / 172.7 ps |
| jitter (TIE) p-p / rms | 16.9 / 7.3 ps |
| duty distortion | -14.6 ps |
| dcd of windows 0 / 1 / 2 / 3 | -14.3 / -14.8 / -14.9 / -14.5 ps |
| mean TIE of windows 0 / 1 / 2 / 3 | -1.5 / -0.7 / 1.2 / 0.6 ps |
| phase 0 against phases 90..270 | 0.05 ps late |
| phases' high time c0 / c90 / c180 / c270 | 676.6 / 676.6 / 676.7 / 676.7 ps |
| c0/c0b skew min / max | -9.4 / -2.5 ps |
| y 20-80 % rise / fall | 92.3 / 68.6 ps |
| energy: four clkbufs / mux | 1.68 / 0.15 pJ/bit |

No ss run of the bench's earlier form (every phase loaded like phase 0 with MIMs) was made, so
there is no ss figure of it to set beside these; the data-path bench's README gives the lane's
before and after at ss. What is left of the windows' distortion is common to all four: the
phases are high 10 ps longer than half a period (676.7 against 666.7 ps).
