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
