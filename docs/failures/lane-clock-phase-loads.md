# Clock phases loaded unequally: phase 0 late, the yb outputs of three buffers open

**Seen.** With tx_mux16to4's clock input buffer (docs/failures/lane-slow-corner-window.md) phase
0 still crossed vdd/2 8 ps after phases 90, 180 and 270 at ss (benches/blocks/datapath,
schematic), and the 4:1 mux's window duty-cycle distortion stayed -3.1 / -15.0 / -26.8 / -15.1 ps
in windows 0..3 (`python3 benches/blocks/datapath/datapath_bench.py ss --words 20 --post 8`):
window 2, whose falling bits phase 0 times, was the worst.

**Cause.** The lane loaded its four clock buffers unequally. Every phase's y drove the two
tx_mux4to1 (about 25 fF a mux a phase), but only phase 0's y and yb also drove tx_mux16to4 (21 fF
a pin at ss) and tx_div4 (10 fF a pin), and the yb outputs of phases 90, 180 and 270 drove
nothing: about 84 fF on those y against the 30 fF of wire on their yb. Phase 0 carried about 31 fF
more than the others on y and on yb, hence its lag; on the other three, y against an unloaded yb
pulled their edges apart through tx_clkbuf's output cross-couple (its header: 0.2 ps per fF of
y/yb difference). The block benches hid it: benches/blocks/clk_mux loaded every phase like phase
0 (90 fF of MIM on each y, 150 fF on each yb), and the data-path bench had no lane-level loads at
all (the 30 fF of each clock route sat inside tx_clkbuf, the same on every output).

**Fix.** The lane top carries the clock routes and dummy loads (circuits/tx_lane.spice): every one
of the eight clock nets gets the same 200 um route (40 fF of kit MIM) and the same gate load,
real or dummy, made of the same kind of gates (tx_clkdummy, one NAND3 clock input of the drawn
tx_mux4to1, n 2.5 / p 2 um, 5.3 fF; a mux phase pin with its drawn track is 17.5 fF, 3.5 units):
c0b gets 7 dummies for the two muxes, c90..c270 6 each for tx_mux16to4 and tx_div4, c90b..c270b
13 each, the eight nets within 4.6 fF at tt (the first cut, on the schematic mux with its yb copy,
used 4 / 3 / 7 dummies of the NAND3's first sizes, n 4.5 / p 4 um). tests/test_circuits.py checks
that the eight nets stay within 5 fF. The
data-path bench now instantiates the lane top itself, and the clock-mux bench reads the lane's
clock loads from it, so that neither bench can load the phases otherwise than the lane.

**Result** (`python3 benches/blocks/datapath/datapath_bench.py ss --words 20 --post 8`, schematic
cells, tx_sst_half extracted, commit b3f28b3, against the same run with the lane top of 541f3ac):
phase 0 0.02 ps early instead of 8.1 ps late; the 4:1 mux's window dcd -16.4 / -17.4 / -17.4 /
-17.0 ps instead of -3.1 / -15.0 / -26.8 / -15.1 ps; far-end eye 257.7 mV / 0.641 UI instead of
223.4 mV / 0.578 UI; clock energy 1.71 pJ/bit instead of 1.16 (1.46 with tx_clkbuf's wire MIMs
and tx_mux4to1's yb copy taken out in trial copies). The common -16 ps that is left comes from
the phases' high time (677 against 666.7 ps) and the mux's NMOS stack.
