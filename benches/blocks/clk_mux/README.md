# Block benches: tx_clkbuf and tx_mux4to1

Schematic benches (ngspice, one corner per call, headers from build/hdr/CORNER.spice or
`--header`). Each writes its deck, log and waveform into `--workdir` (default: a new temporary
folder), never into the repository.

- `clkbuf_bench.py CORNER [--cy FF] [--cyb FF]`: one phase through sky130_fd_sc_hd__clkinv_4 into
  tx_clkbuf with MIM loads; prints delay, y/yb skew, duty, edges, clock load at a and power.
- `clk_mux_bench.py CORNER [--bits N]`: four phases through clkinv_4 and four tx_clkbuf clocking
  the tx_mux4to1 under test and a second tx_mux4to1 (clock load); a0..a3 from PWL sources through
  sky130_fd_sc_hd__inv_2 carry a PRBS7 pattern (8 lead-in bits, then 254 bits by default), each
  changing in the middle of the window two windows before its own. It prints the 3 Gb/s
  figures at y: bit errors sampled mid-bit, clock-to-out delay for rising and falling data,
  zero-crossing jitter (time-interval error against an ideal UI grid, p-p and rms), duty
  distortion, 20-80 % edges, the dip or bump at hand-overs between equal bits, the y/yb
  skew, the clock duty and c0/c0b skew, and the supply energy per bit of the four clkbufs and
  the one mux.

Exit status: 0 when the run and the bit check pass, 1 when the simulation fails, 2 on bit errors.
A waveform that is too short or has the wrong number of columns raises an error.
These are design benches: they have no pytest cases and are not part of a signoff
configuration yet.

## Last run

Schematic simulations at tt only (ngspice-45, build/hdr/tt.spice from scripts/dev_headers.sh),
2026-12-18, run from the repository root, one ngspice at a time. Not run at ss or ff.

`python3 benches/blocks/clk_mux/clkbuf_bench.py tt --workdir /work/runs/blocks/clkbuf_tt`
(exit 0, about 4 s; cy = cyb = 150 fF):

| figure | value |
| --- | --- |
| delay a -> y, rise / fall | 185.585 / 185.930 ps |
| skew yb fall - y rise / yb rise - y fall | -2.389 / -2.198 ps |
| duty y / duty a | 49.765 / 49.739 % |
| y 20-80 % rise / fall | 60.148 / 53.239 ps |
| clock load at a | 22.978 fF |
| supply power | 1.550 mW |

`python3 benches/blocks/clk_mux/clk_mux_bench.py tt --workdir /work/runs/blocks/clkmux_tt`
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
