# tx_mux4to1 at ss: every window's falling output late (window duty-cycle distortion)

**Seen.** The first run of the row mux_window_dcd (benches/mux_windows, the block alone: phases
from kit clkinv_4 cells, PRBS7 streams, y into one tx_predrv input) on the schematic with the
first cut's sizes and topology (NAND3 NMOS 4.5 um with the opening phase next to n_i, PMOS 4
um; NAND4 NMOS 2 um, PMOS 6 um; the yb copy already replaced by one inverter) gave, against the
limit of 10 ps: -19.5 ps at ss (all four windows -18 to -19.5 ps: the falling crossings late),
-1.6 ps at tt, +4.3 ps at ff (`signoff sim signoff/tx_mux4to1.toml mux_windows --corner C
--schematic` on the bench's first version, whose streams came from kit flops, before 730b5f4;
the same -19.5 ps at ss and +4.3 ps at ff with the streams launched as now, on a scratch copy
of the deck).

**Cause.** Two parts, found by probing the phases and n0, n1 in the same deck:
1. The NAND3. A window closes when its earlier phase c_(i-1) falls; in the first cut that phase
   drove the middle device of the NMOS stack, so when it turned off the top device (the opening
   phase, still high) kept the stack's middle node on n_i, and the single PMOS charged both. At
   ss n_i rose 98 ps after the closing phase's crossing against 55 ps for its fall after the
   opening one. Widening the PMOS did not help: it loads the phases and n_i, and moved the
   figure by +33 ps at ss and +38 ps at ff (4 to 8 um).
2. The phase source. The kit clkinv_4 falls about 7 ps slower than it rises into the mux's
   clock load at ss and about 7 ps faster at ff; the mux times a window's rising bits by a
   rising phase and its falling bits by a falling one, so the figure spreads across the
   corners by about twice that (ss minus ff: -24 ps with the first cut's sizes). Every size
   that moved the figure also moved the spread in the same direction (a size sweep of the
   four widths on the schematic, 8 points, not kept), so no sizing of that topology met the
   row at both ss and ff.

**Fix.** The closing phase moves next to n_i (the opening phase to the middle): when the window
closes the top device turns off and the PMOS charges n_i alone (same sizes, scratch copy:
+6.6 ps at ss, +19.3 ps at ff, spread -13 ps). Then a lighter clock load (NAND3 3 / 2.5 um: 11 um of gate a
phase instead of 17, and 8.7 fF of wire in the drawn block) halves the spread that the source
makes, and the NAND4 (NMOS 2.5 um, PMOS 7.6 um) centres the figure. On the extracted layout
the row is met at all three corners (figures in circuits/tx_mux4to1.spice).
