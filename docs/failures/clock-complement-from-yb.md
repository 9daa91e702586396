# Clock complements from the buffer's yb, and the clock buffer judged on a lighter load

Seen (main at e130a86, scratch decks, not kept): phase 0's yb (c0b) clocked tx_div4's flops and
tx_mux16to4's m1 / m3 retiming flops as their complement, and, through one inverter each, the
rest of tx_mux16to4. At ss c0b's duty error was +55 ps, so ck and ckb were both high for about
55 ps a period at tx_div4 and at the m1 / m3 flops (37 ps at the register bank): the transmission
gates of master and slave were open together for that long. The streams still had 147 ps of
slack and no row measured it. In the same runs the clkbuf_load bench judged y at about 65 fF
(two tx_mux4to1 pins and a 30 fF route estimate) where the lane's c0 carries about 105 fF (the
40 fF route of the lane top, both muxes, tx_mux16to4's and tx_div4's clock pins), from a kit
clkinv_4 whose own duty error cancelled the buffer's: on the 105 fF net with a 50 % source the
buffer gave 1.1 ps at ss and 13.9 ps at ff (against at most 3).
Cause: yb has one inversion more than y, and nothing sized it to be y's complement within a
few ps: it was sized for load balance only. The bench's source and load were chosen before the
lane top's route and block loads were settled, and the buffer was tuned on them.
Fix:
- tx_div4 and tx_mux16to4 make their complement clocks from their own ck pin: a splitter of two
  inverters (true) against a transmission gate and an inverter (complement), pulled together by
  a cross-coupled pair. One for tx_div4's two flops; in tx_mux16to4 a light one (ckf / ckfb) for
  the m1 / m3 retiming flops, which must change within one UI of ck's rising edge, then ckr /
  ckrb for the other retiming flops and the register bank's inverter pair, each with its own
  cross-coupled pair. The ckb pins only carry a load (MOS capacitors) for the lane's balance.
  The overlap of each pair is printed by the clkbuf_load bench (overlap_GROUP_ps,
  underlap_GROUP_ps), which puts both blocks on the lane's c0 from the lane's clock buffer;
  figures in the cells' headers, all at most 10 ps at tt, ss and ff. The price: the splitters'
  delay (ckf 114 ps after c0 at ss) comes off m1's and m3's margin before their windows, where
  the pins had clocked them directly; a first splitter that clocked m1 / m3 with everything
  else (ckr, 184 ps after c0 at ss) would have left them almost none. With the light pair,
  `python3 benches/blocks/mux16/mux16_bench.py ss` (schematic, 79645eb) finds no window sample
  error and 66.7 ps of least slack (170.0 ps with the pins), but its own check that m1, m3, p0
  and p2 change within 200 ps of ck fails (297.9 ps): still open. What would close it: a
  single-phase flop (no complement at all) for m1 / m3, or faster retiming flops on that pair.
- benches/clkbuf_load now drives the buffer from a 50 % PULSE through a kit resistor, its
  width calibrated at each corner so that a itself is at 50 % within 0.5 ps (the bench refuses a
  run where it is not), and loads every clock net with what circuits/tx_lane.spice puts on it,
  read from that file. On that load the old sizes gave 3.0 / 4.7 ps at tt / ss (`signoff sim
  signoff/tx_clkbuf.toml clkbuf_load --corner C`, extracted, this branch before the resize).
- tx_clkbuf resized: T (the y path's always-on transmission gate) 1.05 / 2.1 um and B0 0.84 /
  2.0 um, so that ta and tb are sharp edges and A1's and B1's thresholds no longer move the
  delay with the corner; A2's PMOS 22.2 um for the offset (figures in circuits/tx_clkbuf.spice).
- Power, `python3 benches/blocks/mux16/mux16_bench.py tt` (schematic, ea2975c, against the same
  bench on a copy of the first cut's files): tx_mux16to4 1363.7 uW (917.6 before), tx_div4
  156.7 uW (64.3 before), about 222 fF more switched at 750 MHz inside the two blocks (the
  splitters' nodes and the cross-coupled pairs' fights; cross-coupled pairs as strong as their
  drivers drew 107 uW more again, so they were weakened and the drivers' PMOS re-centred); and
  about 29 fF more on the clock nets (tx_mux16to4's ck pin, 20.7 to 28.1 fF at tt, and four more
  tx_clkdummy in the lane top to keep the eight nets balanced): together about 0.20 pJ/bit at
  3 Gb/s.
