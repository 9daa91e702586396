# Lane at ss: falling edges late, and one quarter-rate window with twice the spread

**Seen.** The sign-off run's lane at ss (`signoff run signoff/tx.toml`, schematic, long channel,
post 8 of 32, codes 25 / 25) met the eye width with the least margin of the lane: 0.578 UI
against 0.55. Its near-end crossings had the differential falling edges about 24 ps after the
rising ones, and one of the four quarter-rate windows about 19 ps rms of spread against 6 to 13
ps in the others (tt: 8 ps rms in all).

**Bench.** `benches/blocks/datapath/datapath_bench.py` (schematic, ngspice, build/hdr headers):
the four clock buffers, tx_div4, tx_mux16to4, both tx_mux4to1, both tx_predrv and both
tx_sst_half, wired as in the lane top, into the long channel and its termination, with the lane
bench's sources, codes 25 / 25 and post 8 (no tx_replica: it only holds static codes). It ties
each crossing of each net along the path to the bit boundary that it carries and gives, per net
and per window, the delay of rising and falling bits and their spread; and the retiming margins
of the four streams. With the first-cut cells and 20 words
(`python3 benches/blocks/datapath/datapath_bench.py ss --words 20 --post 8`) it gave the sign-off run's
figures: 288 bits, no error, eye height 248.3 mV and eye width 0.578 UI (sign-off: 248.08 mV,
0.5781 UI); near-end duty-cycle distortion -24.6 ps (falling bits late) and per-window rms spread
6.0 / 11.8 / 18.9 / 13.0 ps in windows 0 / 1 / 2 / 3.

**Cause.** Almost all of the spread is duty-cycle distortion that differs from window to window
(with each window's rising and falling means taken out, 1.3 to 5.1 ps rms remain). Two parts:

1. Phase 0 came late. In the lane, tx_clkbuf 0 drives tx_mux16to4 (33 fF a pin, mostly the
   retiming flops' slave gates) and tx_div4 (10 fF a pin) on both y and yb besides the two
   tx_mux4to1 that every phase drives; at ss c0 crossed 12 ps after c90, c180 and c270. The 4:1
   mux times a window's rising bits by the opening phase c_i and its falling bits by c_(i+2)
   falling, so a late c0 delays the rising bits of window 0 and the falling bits of window 2:
   the mux output's duty-cycle distortion was +0.9 / -14.9 / -32.0 / -15.1 ps in windows 0..3.
2. A common part of about -15 ps at the mux output: the clock phases are high 9.5 ps longer than
   half a period at ss (the bench's kit-inverter source and tx_clkbuf; at tt 4 ps shorter), and
   the mux's own falling edge through its four-high NMOS stack is about 6 ps slower than its
   rising one (3 ps at tt). Then tx_predrv's yb path added -17 ps (its transmission gate passed
   the falling n1 faster than the y path's inverter made its rising n2, so yb fell early on
   rising bits), y's path -4 ps; the n half carries yb, so half of that reached the differential
   output. The legs add about +14 ps on the p half and -14 ps on the n half (their PMOS edge is
   the slower), which cancels in the difference.

The streams that change on ckb (m0, m3) were not the cause: the smallest retiming margins at ss
were 150 ps (m0 hold) and 153 ps (m3 setup), and no window showed data-dependent spread beyond
what its rising/falling split explains.

**Fix.**
- tx_mux16to4: a clock input inverter per pin; the m0 and m2 retiming flops, the ld-delay flop,
  the r3d flop and the register bank run on the buffered clocks, the m1 and m3 retiming flops on
  the pins (m0 and m2 are limited by hold, so a later clock helps them; m1 and m3 by setup). The
  pins carry 21 fF instead of 33 fF (mux16_bench.py at ss), and c0 comes 8 ps after the other
  phases instead of 12 ps. Smallest retiming margins at ss: m0 hold 213, m1 setup 173, m2 hold
  194, m3 setup 162 ps.
- tx_predrv: transmission gate NMOS 2 -> 1.5 um, i3b PMOS 15 -> 13 um: the y - yb skew of rising
  and falling bits falls from 12.6 / -1.0 ps to -3.0 / +1.2 ps at ss (scratch deck, within 4 ps
  at tt and ff too), and the yb path adds +2 ps instead of -17 ps at ss.

**After** (same bench, 20 words at ss): 288 bits, no error, eye height 267.7 mV, eye width
0.656 UI (from 248.3 mV, 0.578 UI); near-end duty-cycle distortion -13.9 ps (from -24.6 ps);
per-window rms spread 2.9 / 6.9 / 11.7 / 7.2 ps (from 6.0 / 11.8 / 18.9 / 13.0 ps). Energy per bit
of the serializer supply 0.58 pJ (from 0.53), clocks 1.16 pJ (from 1.18), driver unchanged.
At tt and ff (12 words, the same bench): eye height 354.3 and 365.9 mV, eye width 0.812 and 0.797
UI (first cut 349.5 and 367.3 mV, 0.828 and 0.812 UI: one of the bench's 64 phase steps wider);
near-end duty-cycle distortion -2.2 and +1.9 ps (first cut -8.6 and -2.7 ps); the smallest
retiming margin 153 ps at tt and 116 ps at ff (first cut 102 and 77 ps). At tt and ff the far end
adds duty-cycle distortion of its own (about +10 to +13 ps over the near end's; about 0 at ss),
which the first cut's negative near-end figure had partly offset: the far end's is +9.1 and
+14.6 ps now (first cut +0.9 and +8.1 ps). Energy per bit at tt: serializer 0.61 pJ (0.56),
clocks 1.23 pJ (1.25).
What is left at ss is the common part: the clocks' duty at ss and the 4:1 mux's stack (about
-15 ps together) and the remaining 8 ps of phase-0 lag (tx_div4's 10 fF and the input
inverters); window 2 stays the widest (11.7 ps rms).
With the long preset now in force (11 of 32, same bench, 20 words at ss): 352.9 mV and 0.828 UI
against 334.7 mV and 0.797 UI with the first cut.
Not run: the lane bench and the sign-off run with these cells.
