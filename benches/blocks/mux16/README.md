# Block bench: tx_div4 and tx_mux16to4

Schematic bench (ngspice, one corner per call, header build/hdr/CORNER.spice). `mux16_bench.py`
writes its deck (bench.sp), log (ngspice.log) and waveform (wave.dat) into the run folder given by
`--run` (default /tmp/gosteady-mux16/CORNER...), never into the repository.

- `mux16_bench.py CORNER [--words N] [--state Q1Q2] [--run DIR] [--short]`: a 750 MHz clock through
  sky130_fd_sc_hd__clkinv_4 and a kit-device ck/ckb generator clocks tx_div4 and tx_mux16to4;
  d0..d15 carry PRBS7 words (10 by default) through sky130_fd_sc_hd__inv_2. It prints the ld
  phase, period, duty and clock-to-out, the ck/ckb skew and edges, the m/p clock-to-out, every
  m_i and p_i sampled in the middle of its two windows against the PRBS7 bits, the stability
  slack around those windows, the energy per bit of each block and the clock load in fF, then
  PASS or FAIL with the failed checks. `--state` sets the tx_div4 power-up state (10, 00, 01,
  11); `--short` runs only the ld phase check.
- `run_all.sh [RUN]`: the full bench at tt, ss and ff, then the ld phase check for the other three
  power-up states at each corner, one ngspice at a time.

Exit status of mux16_bench.py: 0 when every check passes, 1 on a failed check, 2 when the
simulation fails.

## Last run

Schematic simulation at tt only (ngspice-45, build/hdr/tt.spice from scripts/dev_headers.sh),
2026-12-18, run from the repository root. Not run at ss or ff, not run with --short or other
power-up states, run_all.sh not run.

`python3 benches/blocks/mux16/mux16_bench.py tt --run /work/runs/blocks/mux16_tt`
(exit 0, PASS, about 3.5 min; 10 words, state 10):

| figure | value |
| --- | --- |
| ck/ckb skew (max abs) | 2.24 ps |
| ck 20-80 % rise / fall | 48.46 / 37.96 ps |
| ld first rise on ck edge (expected 0) | 0 |
| ld period / duty | 5.33 ns / 50.86 % |
| ld clock-to-out min / max | 151.91 / 198.57 ps |
| ldb clock-to-out min / max | 173.59 / 230.19 ps |
| d change after ld rise | 303.29 ps |
| window samples checked / errors | 638 / 0 |
| m/p clock-to-out, all outputs, min / max | 103.31 / 118.05 ps |
| smallest slack before / after the windows | 215.3 ps (m1, p2) / 86.6 ps (m0, p1) |
| energy tx_mux16to4 / tx_div4 | 0.24 / 0.02 pJ/bit (128 bits counted) |
| power tx_mux16to4 / tx_div4 | 716.53 / 65.79 uW |
| clock load ck / ckb of tx_mux16to4 | 31.97 / 32.33 fF |
| clock load ck / ckb of tx_div4 | 8.89 / 8.76 fF |
| latency, load edge to d0 window | 1333.88 ps |

Per output (clock-to-out min / max, slack before / after, ps): m0 105.9 / 117.2, 569.0 / 86.6;
m1 103.3 / 118.1, 215.3 / 436.2; m2 103.3 / 117.8, 548.9 / 103.6; m3 104.5 / 117.2, 234.6 / 419.9;
p0 104.5 / 117.2, 235.5 / 419.9; p1 105.9 / 117.2, 569.0 / 86.6; p2 103.3 / 118.1, 215.3 / 436.2;
p3 103.3 / 117.8, 548.9 / 103.6.
