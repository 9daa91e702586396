# Lane design plan: timing and electrical contracts between blocks

This note fixes how the blocks of the transistor lane meet each other. Each block's own file gives
its topology and sizes; this page gives the contracts that the files rely on.

## Clocking (quarter rate)
- UI = 333.33 ps (3 Gb/s). Four bench phases at 750 MHz (period 1.333 ns = 4 UI), 50 % duty:
  phase k rises at t0 + k UI (c0, c90, c180, c270). Each is fed through a kit standard cell
  (source impedance and real edges) into its own tx_clkbuf; `c0..c270` below mean the clkbuf
  outputs `y`, and `c0b..c270b` the `yb` outputs.
- tx_clkbuf: y follows a with its duty error within 3 ps (row clkbuf_duty), yb its complement;
  the y/yb skew is up to 33 ps at ss (drawn sizes, extracted), which the flops of tx_mux16to4 and
  tx_div4 take on c0/c0b. Every one of the eight clock nets (c0..c270, c0b..c270b) carries the
  same load within 4.6 fF, set in the lane top (circuits/tx_lane.spice): its route, 200 um of
  metal2 estimated at 40 fF of kit MIM, and about 67 fF of pins at tt, real or dummy: the two
  drawn tx_mux4to1 (17.5 fF a phase pin with its track), and the ck/ckb pins of tx_mux16to4 and
  tx_div4 on c0/c0b; the nets that lack some of these carry tx_clkdummy cells (one tx_mux4to1
  NAND3 clock input's gates, 5.3 fF, each) in their place.
- Phase 0's extra load would delay it against the other three phases, and the 4:1 mux times
  each window's rising bits by its opening phase and its falling bits by the phase that closes
  the window before, so that lag becomes duty-cycle distortion of windows 0 and 2 (opposite
  signs): c0 came 12 ps after c90..c270 at ss with the first cut's 33 fF a pin of tx_mux16to4,
  8 ps with its clock input buffer (21 fF a pin), before the other phases got the same load
  (docs/failures/lane-slow-corner-window.md, lane-clock-phase-loads.md).
- Window i of the 4:1 mux is one UI: window 0 = c0 AND c270 ([0, 1 UI) after c0 rises),
  window 1 = c90 AND c0, window 2 = c180 AND c90, window 3 = c270 AND c180. Stream ai drives the
  output in window i. Only the four true phases are needed for this.
- tx_mux16to4 takes ck = c0 (clkbuf 0 y) and ckb = c0b (clkbuf 0 yb); tx_div4 takes the same.

## Word path
- tx_div4 divides ck by four: ld is 187.5 MHz, 50 % duty, changing just after a rising ck edge;
  ldb is its complement. It has no reset; its internal state nets are named in its file so that a
  bench can set its power-up state with .ic.
- tx_mux16to4 loads d0..d15 at the first rising ck edge after ld rises (its own load pulse:
  ld AND NOT ld delayed by one ck cycle); its register bank is clocked two inverters after the
  ck pins, so the load edge comes 1.31 to 1.33 ns after ld rises at tt, 1.30 to 1.31 ns at ss and
  1.32 to 1.33 ns at ff (ld and ckl at vdd/2; capture_bench.py below).
- The logic launches each word on the FALLING edge of ld, half an ld period (2.67 ns) before the
  rising edge whose load takes it, and so does the lane bench (kit flops on ld's falling edge). A
  launch on the rising edge cannot work with real logic: a standard-cell flop on the rising edge
  through a clock tree misses the load, which came about 1.12 ns after ld rose at ss with the
  first cut's clocking, while the kit's slow Liberty gives 0.64 to 0.91 ns of clock-to-q alone and
  0.33 to 0.74 ns for one or two tree levels.
- Capture window of the input registers, relative to the rising ld edge, from
  `python3 benches/blocks/mux16/capture_bench.py CORNER` (schematic; ld and d at vdd/2 at the
  block's pins; each word all ones or all zeros, toggling once at a time swept on a 10 ps grid,
  judged on all 16 registers; setup edge: the latest change still taken as the new word with at
  most 10 % more clock-to-q; hold edge: the earliest change after which the old word is kept;
  rising and falling data apart; the window is the union of the two):

  | corner | load edge | setup edge (rising / falling data) | hold edge (rising / falling data) | setup time | hold time | window |
  | --- | --- | --- | --- | --- | --- | --- |
  | tt | 1.311 to 1.325 ns | 1.117 / 1.171 ns | 1.217 / 1.231 ns | 200 / 145 ps | -100 / -85 ps | 1.117 to 1.231 ns |
  | ss | 1.295 to 1.312 ns | 1.011 / 1.098 ns | 1.161 / 1.178 ns | 295 / 201 ps | -145 / -121 ps | 1.011 to 1.178 ns |
  | ff | 1.318 to 1.331 ns | 1.177 / 1.215 ns | 1.256 / 1.255 ns | 147 / 105 ps | -67 / -65 ps | 1.177 to 1.256 ns |

  (The hold times are negative: the path from the pins through the load gates to the registers
  is slower than the clock's.) A word launched on the falling ld edge before the load must
  therefore arrive within 3.68 ns of that edge at ss (3.78 ns at tt, 3.84 ns at ff; the kit's
  slow figures above sum to at most 1.65 ns), and the next one, launched on the falling edge
  after the load, may arrive at once: the hold edge comes 1.4 to 1.5 ns before that falling edge.
- After the load, the four 750 Mb/s streams carry bit 4k+i on mi in the k-th ck cycle. Stream
  pair (mi, p(i+1)) must hold still while phase ci is high (windows i and i+1), so it may change
  while ci is low: m0 changes just after ckb rises and m2 just after ck rises, the edges at which
  their phases fall (their margin is their clock-to-out: hold), m1 just after ck rises and m3
  just after ckb rises, one UI before their phases rise (their margin is one UI less their
  clock-to-out: setup). The m0/m2 retiming flops run one inverter after the pins, the m1/m3 flops
  on the pins. Then the post streams are plain buffered copies: p0 = m3, p1 = m0, p2 = m1,
  p3 = m2 (the same bits one UI later).
- The smallest margins at ss, m0 hold / m1 setup / m2 hold / m3 setup: 213 / 173 / 194 / 162 ps
  (benches/blocks/datapath, schematic; tx_mux16to4's header gives tt and ff).

## Driver
- tx_mux4to1 (two: main on m0..m3, post on p0..p3) drives one tx_predrv each.
- tx_predrv: y = a, yb = NOT a, edges aligned (skew within 8 ps at tt, ss and ff, extracted),
  each output driving the m or p inputs of the 32 legs of one tx_sst_half and their drawn column
  (20-80 % edge at most 80 ps, row predrv_edge).
- p half: m = main y, p = post yb. n half: m = main yb, p = post y. Setting k of post0..31 puts
  k legs on the post tap: de-emphasis -20 log10(1 - 2k/32) nominal. The legs' transistors make
  the measured figure smaller (legs that drive against the others are more resistive): 5.77 /
  5.86 / 5.70 dB for setting 8 at tt / ss / ff (DC levels into 100 ohm,
  benches/blocks/driver/deemph_dc.py, schematic); tx_sst_half's header gives every setting.
- A leg: a static 2:1 select (post_k) of m or p into a gate node, a data inverter (PMOS and
  NMOS switches) whose sources sit on static trim networks (pull-up: an always-on base PMOS
  plus five binary-weighted PMOS gated by pu0..4; pull-down: the same in NMOS by pd0..4), and a
  res_high_po resistor from the inverter output to the pad. 32 legs in parallel give 50 ohm.
- tx_replica holds copies of the same leg (same devices, same sizes) with the data switch held
  on, into the external precision resistor at rext (pull-up search) and into a pull-down replica
  (pull-down search against the calibrated pull-up).

## Supplies
The lane top has four supply pins, all 1.8 V, and one shared vss: vddc feeds the clocks (the four
tx_clkbuf and tx_div4), vdds the serializer (tx_mux16to4 and the two tx_mux4to1), vddd the driver
(the two tx_predrv and the two tx_sst_half) and vddr the calibration (tx_replica). Each cell keeps
one vdd/vss pair, which the lane top ties to its group's pin, so that a bench can give the energy
of each group (the lane bench prints the energy per bit by supply). Benches feed the kit standard
cells (sources, loads) from a separate supply so that the energy per bit counts the tx_ cells
alone; the block benches give their blocks one supply each in the same way.

## Calibration operating point
The replica balances the pull-up against rext with vdd/2 across the conducting side; the
driver's 50 ohm operating point (a 50 ohm load to vdd/2, as the specification's notes define
zout) puts vdd/4 across it. A DC sweep of one leg over all 32 codes at tt, ss and ff shows the
leg 4.5 to 5.5 % more resistive at vdd/2 than at vdd/4, so rext is 422 ohm (E96, 0.1 %) rather
than 400: 4 x 422 ohm at vdd/2 is about 1600 ohm, 50 ohm for 32 legs, at vdd/4.

## De-emphasis presets
The presets in force are long 11 of 32 and short 5 of 32 (txlane/presets.py; chosen on the model's
PRBS31 eye at ss, docs/presets.md): 10.1 and 3.3 dB nominal; measured 9.80 / 9.91 / 9.71 dB and
3.08 / 3.14 / 3.03 dB at tt / ss / ff (DC levels of both halves into 100 ohm,
benches/blocks/driver/deemph_dc.py, schematic; tx_sst_half's header gives every setting).
The first transistor lanes, and the block benches of benches/blocks/datapath and
benches/blocks/driver/trim_bounce.py recorded in their notes, ran the earlier long preset, 8 of
32 (6.0 dB nominal; measured 5.77 / 5.86 / 5.70 dB), which the first tt lane had reached from 6
of 32 (4.1 dB): a linear fit of that lane's far-end samples against the bits sent (cursor 285
mV; post-cursors 88, 40, 24, 16, 11 mV at 1 to 5 UI) showed a tail that 4.1 dB left large.
Whatever the preset, the first setting at or above 6 dB is 9 and the largest step from setting 0
to 9 is 8 -> 9, 1.13 to 1.15 dB against the specification's 1.2 dB (the same DC deck).
