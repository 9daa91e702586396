# Lane design plan: timing and electrical contracts between blocks

This note fixes how the blocks of the transistor lane meet each other. Each block's own file gives
its topology and sizes; this page gives the contracts that the files rely on.

## Clocking (quarter rate)
- UI = 333.33 ps (3 Gb/s). Four bench phases at 750 MHz (period 1.333 ns = 4 UI), 50 % duty:
  phase k rises at t0 + k UI (c0, c90, c180, c270). Each is fed through a kit standard cell
  (source impedance and real edges) into its own tx_clkbuf; `c0..c270` below mean the clkbuf
  outputs `y`, and `c0b..c270b` the `yb` outputs.
- tx_clkbuf: y follows a, yb its complement, y/yb skew under 10 ps; load per output about
  100 fF of gates plus wire (two tx_mux4to1, and on phase 0 also tx_mux16to4 and tx_div4).
- Window i of the 4:1 mux is one UI: window 0 = c0 AND c270 ([0, 1 UI) after c0 rises),
  window 1 = c90 AND c0, window 2 = c180 AND c90, window 3 = c270 AND c180. Stream ai drives the
  output in window i. Only the four true phases are needed for this.
- tx_mux16to4 takes ck = c0 (clkbuf 0 y) and ckb = c0b (clkbuf 0 yb); tx_div4 takes the same.

## Word path
- tx_div4 divides ck by four: ld is 187.5 MHz, 50 % duty, changing just after a rising ck edge;
  ldb is its complement. It has no reset; its internal state nets are named in its file so that a
  bench can set its power-up state with .ic.
- tx_mux16to4 loads d0..d15 at the first rising ck edge after ld rises (its own load pulse:
  ld AND NOT ld delayed by one ck cycle). The logic (and the lane bench, in its place) launches a
  new word on each rising ld edge, so d is stable for about one ck period before the load edge.
- After the load, the four 750 Mb/s streams carry bit 4k+i on mi in the k-th ck cycle. Each mi is
  retimed so that it is stable through window i and window i+1 (for the post stream):
  m1, m2 change just after ck rises, m0 and m3 just after ckb rises. Then the post streams are
  plain buffered copies: p0 = m3, p1 = m0, p2 = m1, p3 = m2 (the same bits one UI later).
- Clock-to-output of every retiming flop is well under one UI (target < 200 ps at ss).

## Driver
- tx_mux4to1 (two: main on m0..m3, post on p0..p3) drives one tx_predrv each.
- tx_predrv: y = a, yb = NOT a, edges aligned (skew < 10 ps), each output driving the m or p
  inputs of the 32 legs of one tx_sst_half plus the wire along them.
- p half: m = main y, p = post yb. n half: m = main yb, p = post y. Setting k of post0..31 puts
  k legs on the post tap: de-emphasis -20 log10(1 - 2k/32).
- A leg: a static 2:1 select (post_k) of m or p into a gate node, a data inverter (PMOS and
  NMOS switches) whose sources sit on static trim networks (pull-up: an always-on base PMOS
  plus five binary-weighted PMOS gated by pu0..4; pull-down: the same in NMOS by pd0..4), and a
  res_high_po resistor from the inverter output to the pad. 32 legs in parallel give 50 ohm.
- tx_replica holds copies of the same leg (same devices, same sizes) with the data switch held
  on, into the external precision resistor at rext (pull-up search) and into a pull-down replica
  (pull-down search against the calibrated pull-up).

## Supplies
All tx_ cells run from one vdd/vss pair; benches feed kit standard cells (sources) from a
separate supply so that the energy per bit counts the tx_ cells alone.

## Calibration operating point
The replica balances the pull-up against rext with vdd/2 across the conducting side; the
driver's 50 ohm operating point (a 50 ohm load to vdd/2, as the specification's notes define
zout) puts vdd/4 across it. A DC sweep of one leg over all 32 codes at tt, ss and ff shows the
leg 4.5 to 5.5 % more resistive at vdd/2 than at vdd/4, so rext is 422 ohm (E96, 0.1 %) rather
than 400: 4 x 422 ohm at vdd/2 is about 1600 ohm, 50 ohm for 32 legs, at vdd/4.

## De-emphasis presets
Long channel: 8 of 32 legs on the post tap (6.0 dB). The first tt lane at 6 of 32 (4.1 dB)
closed only after the predriver's duty-cycle distortion was removed, and a linear fit of its
far-end samples against the bits sent (cursor 285 mV; post-cursors 88, 40, 24, 16, 11 mV at
1 to 5 UI) showed a tail that one tap of 4.1 dB left large; the same linear model, taken to
other settings, predicted a larger eye for 7 to 10 legs than for 6 (a linear estimate only). With the first-cut drivers, the tt lane at 8 of 32 (`signoff sim signoff/tx.toml lane --corner tt`,
schematic, 288 bits) had no error, 257 mV of eye height and 0.64 UI of eye width; the README
gives the figures of the present cells at each corner.
Short channel: 2 of 32 (1.2 dB), not yet simulated (no short-channel bench yet).
