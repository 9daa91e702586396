* tx_sst_half: one output of the SST driver (SKY130, 1.8 V): 32 identical res_high_po legs in
* parallel on pad, each taking the main or the post drive by its own post bit, each with its own
* pull-up and pull-down trim of six bits (a half-weight unit and binary units). Two in the lane
* (txp, txn). Ports: m p pu0..pu5 pd0..pd5 post0..post31 en pad vdd vss.
*
* Leg tx_sst_half_leg (private subcircuit; tx_replica copies it device for device)
*   ports  m p post ptb pt0..pt5 ntb nt0..nt5 pad vdd vss
*   m, p   main and post drive (from the predrivers, shared by the 32 legs)
*   post   this leg's tap select: 0 = follow m, 1 = follow p (static)
*   ptb    PMOS base trim gate, active low (NOT en, made once per half)
*   pt0    PMOS half-weight trim gate (code bit 0), active low (NAND(pu0, en))
*   pt1..5 PMOS binary trim gates (code bits 1..5), active low, weights 1,2,4,8,16 (NAND(pu_k, en))
*   ntb    NMOS base trim gate, active high (en)
*   nt0    NMOS half-weight trim gate (code bit 0), active high (AND(pd0, en))
*   nt1..5 NMOS binary trim gates (code bits 1..5), active high, weights 1,2,4,8,16 (AND(pd_k, en))
* A code c (0..63, txlane/codes.py) puts about c / 2 units beside the base on its side.
* Leg topology: postb = NOT post (static inverter); the tap select, g = NOT(selected), is two
*   tri-state inverters on one node g: NOT m enabled by postb (NMOS xsmn on m at vss, xsme on
*   postb at g; PMOS xsmp on m at vdd, xsmf on post at g) and NOT p enabled by post (xspn / xspe,
*   xspp / xspf). The enable devices sit next to g and the input devices at the rails, so the
*   unselected inverter's input moves only its own inner nodes (xp, yp), behind an enable
*   device that is off: g's edge does not depend on the unselected stream. (The AOI22 this
*   replaces put the p branch's PMOS in parallel with the post PMOS whenever p was 0, so a main
*   leg's edge moved with the post stream.)
*   data inverter o = NOT g, its PMOS source on node sp, its NMOS source on node sn;
*   sp-vdd: base PMOS (on while en) + the half unit + binary PMOS units 1,2,4,8,16 (m = weight);
*   sn-vss: the same in NMOS; res_high_po_1p41 from o to pad.
*   The trim gates are static, so the trim networks are plain resistors in the data path: a
*   larger code is more conducting units, a lower impedance. en = 0 turns off the bases and all
*   units, so both sides of every leg are off and pad is high-impedance.
* Per half: the en buffer (ptb = NOT en, ntb = en) and the trim decode (NAND2 for each pu bit,
*   AND2 for each pd bit, six of each), shared by the 32 legs.
*
* Sizes and why (single-finger junctions ad = as = 0.29 W, pd = ps = 2 (W + 0.29); nf = 2 devices
* share their drain)
*  - leg resistor res_high_po_1p41, l = 2.5 um: about 800 ohm with its two heads, half of the
*    1600 ohm leg at tt, so that the trims can take up the resistor's +-14 % over corners as well
*    as the transistors' spread. 1.41 um wide for its mismatch (2.06 %/sqrt(w l) per body).
*  - data inverter PMOS 16 um (nf = 2, L = 0.15), NMOS lvt 6 um (nf = 2): their on-resistance is
*    a small part of the leg, so the leg's impedance changes little across the output swing.
*  - trim units PMOS lvt 0.71 / 0.5 um, base 8 x 0.65 / 0.5 um; NMOS lvt 0.53 / 1.2 um, base
*    7 x 0.46 / 1.2 um: long channels make each unit a few kohm, and the base alone (code 0)
*    leaves the leg weak enough for the fast corner. THE LIMITING SIZE: the NMOS trim range. At
*    ss (1.71 V, 100 C, high resistors) the pull-down reaches 48.84 ohm only at code 63 (50 ohm
*    at code 57): six codes, three whole units, of margin for mismatch and comparator offset.
*  - half units (code bit 0): PMOS lvt 0.71 / 1.05 um, NMOS lvt 0.53 / 2.5 um, one device each:
*    a unit's width and about twice its length, so half its current. Measured (a scratch
*    operating-point deck, one device of each size, gate full on, 0.1 V across, the sign-off
*    headers of tt, ss and ff): the PMOS half unit carries 0.521 / 0.504 / 0.532 of a PMOS unit's
*    current at tt / ss / ff, the NMOS one 0.502 / 0.491 / 0.507 of an NMOS unit's. Why a half
*    bit: with Z = Rf + A / (b + k) for k units beside a base b (Rf the part of the leg that the
*    trim does not change), one unit's step near 50 ohm is dZ/dk = (50 - Rf)^2 / A, largest
*    where the units are strongest. At ff a whole unit steps 2.09 ohm (pull-up) and 2.65 ohm
*    (pull-down) across 50 ohm (even codes 6 -> 8 of the sweep below), 4.2 to 5.3 % of 50 ohm:
*    the nearest code alone could then be 2.1 to 2.7 % off, half of the +-5 % that the
*    calibration must hold with mismatch and the comparator's offset on top. The half unit
*    splits the step into 1.16 / 1.42 ohm (codes 6 -> 7). At tt the step across 50 ohm is 0.52 /
*    0.68 ohm (whole units 0.97 / 1.30), at ss 0.17 / 0.20 ohm (0.33 / 0.40).
*  - tap select NMOS 1.40 um (input and enable devices alike), PMOS 4 um (two in series in
*    each branch): it drives the data inverter's 22 um of gate (about 35 fF). The pad's rise
*    passes through the select's NMOS (g falls) and the data PMOS, its fall through the select's
*    PMOS (g rises) and the data NMOS: one NMOS-limited and one PMOS-limited stage each. The
*    PMOS keeps the AOI22's 4 um and the NMOS is below its 1.68 um (each of m and p drives one
*    NMOS 1.40 um and one PMOS 4 um of gate per leg; the predrivers drive 32 legs); the NMOS
*    width is the knob that sets where the pads' rise falls against their fall.
*    Scratch proxy (benches/leg_edges, `signoff sim CONFIG leg_edges --corner C --schematic` on a
*    scratch configuration naming a scratch copy of this file, the bench at 819cf4d with `--bits
*    40 --select-bits 32`, both halves schematic, codes 20/18, 55/57, 7/7): pad_dly_diff_ps
*    (falls minus rises) at tt / ss / ff, slope ratio rise / fall:
*      NMOS 1.68 um   +26.0 / +37.8 / +15.7 ps   1.36 / 1.25 / 1.40
*      NMOS 1.5 um    +11.2 / +14.5 /  +3.1 ps   1.17 / 0.94 / 1.17
*      NMOS 1.44 um    +3.9 /  +1.8 /  -1.7 ps   1.07 / 0.81 / 1.06
*      NMOS 1.2 um    -35.3 / -55.0 / -27.2 ps   0.68 / 0.54 / 0.72
*    and the AOI22 leg (NMOS 1.68, PMOS 4) at ss: -7.45 ps, 0.55 (the select deck of that run
*    was the first one, docs/failures/leg-edges-select-deck-isi.md).
*    Edge alignment, extracted (this layout at each width, `make extract`, then `signoff sim
*    signoff/tx_sst_half.toml leg_edges --corner C`, the bench's defaults: 127 bits in the lane
*    deck, 48 in the select deck; tx_predrv extracted; at d201b65 for 1.44 um, e30f109 for 1.37
*    um, abdc32a for 1.40 um): pad_dly_diff_ps, slope ratio, the proxy's cm_tone_mv, tt / ss / ff:
*      NMOS 1.44 um   +8.4 / +10.6 / -0.2 ps   1.14 / 0.89 / 1.13   17.9 / 15.0 / 7.9 mV
*      NMOS 1.37 um   -2.8 / -11.4 / -7.5 ps   1.00 / 0.73 / 1.00    4.6 / 13.6 / 2.8 mV
*      NMOS 1.40 um   +2.2 /  -1.3 / -4.3 ps   1.07 / 0.80 / 1.06   10.0 / 10.6 / 2.3 mV (drawn)
*    The AOI22 leg's proxy, extracted (benches/predrv_load at 213125a, whole period): 7.28 /
*    13.60 / 3.66 mV, its pads' falls 5.4 / 7.4 / 9.9 ps before their rises, slope ratio 0.74 /
*    0.58 / 0.75. The unselected stream's pull on the main legs' pad edges (sel_dep_ps,
*    extracted, 1.40 um): +0.92 / +2.09 / -1.25 ps, where the AOI22 moved them by 38 ps.
*    Why 1.40 um: the width that lines the ss edges up (-1.3 ps), ss having the largest tone,
*    with tt and ff within 4.3 ps. Against the aims: crossings within 3 ps met at tt and ss,
*    missed at ff (-4.3 ps); slopes within 15 % met at tt and ff, missed at ss (0.80).
*    What is left: at ss the select's NMOS slows against its PMOS more than at tt and ff, so one
*    width cannot both time the ss edges and match their slopes (at 1.37 um tt and ff have slope
*    ratio 1.00 and the least tone, ss 0.73). The extracted runs read +4.5 / +8.8 / +1.5 ps
*    against the schematic proxy at 1.44 um (the extraction's wiring and the whole period
*    against 40 bits, not separated).
*    Tried and not kept: the data NMOS a regular-threshold 7.5 um (so that both paths pass through
*    devices of one flavour): +34.6 / +44.4 / +27.3 ps at the AOI22's sizes, and a regular NMOS
*    as strong as the lvt 6 um would shift the pull-down's trim range at ss, which reaches 50 ohm
*    at code 57 of 63 (docs/failures/leg-select-tristate-first-sizes.md).
*    History: the AOI22 at half the first sizes took 172 to 186 ps (20-80 %) at tt and at ss did
*    not finish within a UI, which gave the ss lane 33 ps rms of data-dependent jitter at the
*    pads (docs/failures/lane-slow-corner-jitter.md).
*  - post inverter and trim decode: minimum-size static CMOS (they never switch in data).
* Impedance per half, 50 ohm to vdd/2 (benches/half_rl DC sweep of the 64 codes, both sides at
* the same code, the whole block through kit inverters on its inputs; `signoff sim
* signoff/tx_sst_half.toml half_rl --corner C --schematic` at 7f623c3, schematic, on the AOI22
* leg; the extracted layout, capacitance only, gives the same to 0.01 ohm. The tri-state select
* is not in the DC path and the data inverter and trim units are unchanged: the extracted layout
* of the tri-state leg (`signoff run signoff/tx_sst_half.toml -j 2` at d201b65, select NMOS
* 1.44 um, and again at b8ee55d with 1.40 um) gives every entry below to 0.03 ohm and the same
* nearest codes; pull-up / pull-down in ohm):
*        code 0           code 32         code 63
*   tt   75.69 / 83.59    45.60 / 43.76   40.55 / 38.17
*   ss   97.99 / 124.86   55.76 / 57.97   48.78 / 48.84
*   ff   60.86 / 64.73    38.07 / 35.87   34.16 / 31.72
* 50 ohm is inside the range at every corner. The codes nearest it (pull-up / pull-down): 20 / 18
* at tt (50.11 / 50.29 ohm), 55 / 57 at ss (49.97 / 49.96 ohm), 7 / 7 at ff (49.77 / 49.70 ohm);
* at ss pull-down 63 gives 48.86 ohm: six codes (three whole units) of margin, as before.
* De-emphasis, as measured (not the nominal -20 log10(1 - 2k/32)): DC levels of both halves into
* 100 ohm, wired as in the lane (benches/blocks/driver/deemph_dc.py CORNER, schematic). These
* figures were taken on the five-bit trim, before its half-weight bit, at the five-bit codes of
* that sign-off run, tt 10/8, ss 25/25, ff 3/2 (about codes 20/16, 50/50, 6/4 now), and were not
* rerun: the post taps are not changed by the trim bit. v_first: the bit after a change, every leg driving the
* same way (891.6 / 845.0 / 920.1 mV differential at tt / ss / ff); v_steady: a run of equal bits,
* 32 - k main legs against k post legs. 20 log10(v_first / v_steady) in dB:
*   setting k     1      2      3      4      5      6      7      8      9      10     11
*   nominal     0.561  1.160  1.804  2.499  3.255  4.082  4.998  6.021  7.180  8.519 10.103
*   tt          0.520  1.082  1.691  2.353  3.079  3.880  4.770  5.771  6.911  8.233  9.803
*   ss          0.535  1.110  1.732  2.406  3.143  3.954  4.853  5.862  7.010  8.338  9.912
*   ff          0.509  1.059  1.657  2.310  3.027  3.819  4.702  5.696  6.830  8.147  9.712
* (The presets now in force are 11 and 5 of 32; the first lanes ran 8 of 32 on the long channel.)
* Setting 8 gives 5.70 to 5.86 dB, not its nominal 6.0; the first setting at or above 6 dB
* is 9 at every corner, and the largest step from setting 0 to 9 is the last, 8 -> 9: 1.140 /
* 1.147 / 1.134 dB at tt / ss / ff (nominal 1.159 dB). Every setting falls 0.03 to 0.33 dB short.
* Why: in a run of equal bits the post legs drive against the main legs. A post leg then has
* about 2.5 times the drop it has without the fight (1.07 to 1.21 V instead of 0.43 to 0.50 V)
* and a main leg about 1.5 times, and the transistors' share of the leg is more resistive at the
* larger drop (mostly the long-channel trim units of the conducting side: at tt the pull-down
* trim network carries 40 % of a leg's drop without the fight and 42 % in it). At setting 8 the
* post legs' conducting side (pull-down in the p half) is +9.5 % / +6.1 % / +13.6 % more
* resistive than without the fight at tt / ss / ff, the main legs' +2.4 / +1.7 / +2.9 %, so the
* post tap takes less than its share of the level: v_steady is 458.8 mV at tt against the
* nominal 445.8 mV. (ss is the most linear corner: its high-resistance res_high_po carries 61 %
* of a leg's drop, against 53 % at tt and 45 % at ff.)
* Weighed and not changed: a trial leg with more of its resistance in the res_high_po (l = 3.5 um
* instead of 2.5, every trim unit and the data inverter 1.83 times as wide, so that the
* transistors' share falls by about as much as the resistor's grows; 50 ohm near code 5 at tt,
* 25 at ss; a scratch copy through deemph_dc.py and zout_code.sp) gave 5.93 / 5.99 /
* 5.86 dB at setting 8 (still below 6 dB, so the step row still ends at 9) and a larger 8 -> 9
* step (1.152 / 1.157 / 1.148 dB), while at ff its pull-up was 48.9 ohm already at code 0 (no code
* reaches 50 ohm: the calibration range breaks) and the data inverter's gate, which the AOI22 and
* the predrivers drive, nearly doubled. Reaching 6 dB at setting 8 by linearity alone would need
* the fight's error cut about tenfold; the trim range (at ss 50 ohm needs code about 27 of 31 of
* the five-bit trim, 57 of 63 now) leaves no room for that. (That trial was made on the five-bit
* trim; its codes are five-bit codes.)
* Trim and base gate nets (ptb, pt0..5, ntb, nt0..5): each is shared by the 32 legs and driven by
* a minimum NAND2 / AND2 or the en buffer, with no decoupling, so the data moves them through the
* trim units' gate capacitance. The figures of this paragraph were taken on the five-bit trim,
* before its half-weight bit (not rerun). In a transient at ss (benches/blocks/driver/
* trim_bounce.py ss, five-bit codes 25/25, post 8, PRBS7, 160 bits, predrivers and both halves into the long channel) the nets
* of conducting units move by 41 to 55 mV from their level, those of units that are off by 2 to
* 14 mV (the sp / sn trim nodes of a leg by 130 to 140 mV). With 1 nF on each of those nets (the
* same bench with --stiff, a diagnostic that holds them) the far-end eye is 309.8 mV and 0.781 UI
* against 312.5 mV and 0.797 UI as drawn, and the far-end samples differ by at most 2.4 mV
* (1.2 mV rms): the movement costs no eye. It is what makes the pad's small-signal capacitance
* larger below about 0.2 GHz (at ss 273 fF at 0.1 GHz against 187 fF at 0.73 GHz driving high,
* the driver alone; 235 and 227 fF with the nets held), but there it is too small to matter, and
* above it the moving nets take part of the trim units' capacitance off the pad: one half's
* single-ended return loss with 200 fF of pad, worst from 10 MHz to 1.5 GHz, is 21.1 / 20.0 dB
* (driving high / low) as drawn and 20.3 / 18.6 dB with the nets held (benches/blocks/driver/
* pad_rl.sp at ss; at tt 19.7 / 18.6 against 18.9 / 17.2 dB, at ff 18.0 / 16.8 against 17.2 /
* 15.5 dB). Decoupling (kit MIM or MOS capacitors) or larger decode gates would hold the nets
* and cost 0.8 to 1.4 dB of return loss for no eye, so the nets are left as drawn.
* Wire loads: none in this file. This block's wire loads now come from its extracted layout
*   (capacitance only); the other cells keep their estimated wire loads. pad carries the 200 fF
*   of pad and ESD in the channel model, not here.
* Devices: 896 MOSFETs (26 per leg, 64 shared: the en buffer's 4 and 10 for each of the six code
*   bits), 32 res_high_po.
* Layout: layout/tx_sst_half.py (klayout.db, `make layout`; build/layout/tx_sst_half.gds).
*   One leg cell stepped 32 times side by side at a 9.3 um pitch (297.6 um), the res_high_po
*   bodies in one row, same orientation, with a dummy res_high_po at each end (both heads and
*   body on vss: a shorted dummy, which lvs drops); per leg from bottom to top the NMOS trim
*   units, the pad bus over the res_high_po pad heads, the data NMOS/PMOS (the PMOS in its own
*   n-well island on sp) beside the res_high_po, the post inverter and the tap select with the m and
*   p buses between their NMOS and PMOS, the PMOS trim units in the vdd n-well (each half unit
*   one finger in the column of its side's base strip); the trim decode and en buffer (six gate
*   sets) in one row under the array's left end. 322.73 x 86.47 um (27 905 um2); metals
*   li and met1 to met5; the buses: the paragraph Buses below.
* Buses (main() of layout/tx_sst_half.py; their numbers in layout/busres.py, which computes
*   their resistances from them and from the kit's nominal technology LEF of sky130_fd_sc_hd,
*   RESISTANCE RPERSQ of each metal and RESISTANCE of each via, and which the layout script
*   prints). m and p: one metal2 track each along the legs, 1.1 um apart, each doubled by a 1.0 um
*   met4 strip (m's under the tracks, p's above, 3.7 um apart) through a via stack in every leg
*   and at the pins' end (the left). Pin to the near / far leg's gate tap: 3.60 / 18.33 ohm on m,
*   3.61 / 17.89 ohm on p (the metal2 track alone, 0.32 um by about 300 um, is about 117 ohm).
*   pad: a 2.0 um met3 bus over the pad heads (each head on it through 12 via and 9 via2 cuts),
*   doubled by a 10 um met4 bar (32 via3 cuts a leg); its pin a met5 stripe at the block's middle
*   from the bar down to the block's bottom edge. vdd and vss: the met3 buses (6.0, 5.6 um and the
*   0.8 um vss strap under the select's NMOS), each doubled by a met4 bar (12.0, 21.5 and 3.5 um; via3
*   arrays in every leg); their pins met5 stripes 3.2 um wide across the block's whole height at
*   leg boundaries (vss at legs 0, 8, 24, 32, vdd at 4, 12, 20, 28), where the chip's grid meets
*   them, on the bars through via4 arrays. Resistance from each leg to its pin, nodal (every leg
*   drawing 1/32 of the current, the pin shapes at 0 V; what a bus adds to the half's impedance is
*   the legs' mean): pad worst 0.207 ohm (leg 0), mean 0.150; vss worst 0.037, mean 0.023; the
*   select's vss strap worst 0.152, mean 0.091; vdd worst 0.012, mean 0.010 ohm (before, the met3
*   buses alone, fed from the left straps only; layout/busres.py was not run on that geometry).
*   Current density (1 mA/um on met1 and met2, 2 mA/um on met3 and met4, 3 mA/um on met5, 0.15 mA
*   a via, via2 or via3 cut, 0.8 mA a via4 cut: a third to a half of the kit's DC limits at Tj =
*   90 C in its technology LEF), every piece of the pad and supply buses checked at 0.3 mA a leg
*   (0.15 mA on the select's strap): worst the pad pin's via4 array, 67 % of the rule. Extracted
*   wiring (`make extract`: `signoff extract layout/extract/tx_sst_half.toml tx_sst_half`, Magic,
*   capacitance only, summed over the capacitors on each net; at 1b2c46b): 129.4 fF on m, 139.8 fF
*   on p (29.6 fF of it between them, 24.0 fF between p and the pt1 bus), 179.6 fF on pad (114.8
*   fF of it to vss); before the buses (7f623c3) 75.1, 78.8 (20.0 between them) and 65.0 fF. The
*   extraction has no resistance: benches/predrv_load puts the m, p and pad networks back between
*   the legs (its header), and there the far leg's (leg 31's) gate follows the near one's by 2.16
*   to 2.20 ps on average and 2.35 ps at most, on m and p, at tt, ss and ff (`signoff run
*   signoff/tx_predrv.toml -j 2` at 4d6162b; on the metal2 tracks alone the far legs switched
*   about 14 ps late, a scratch deck at e130a86, not kept). drc, lvs, pex and lef pass and half_rl
*   meets its row (`signoff run signoff/tx_sst_half.toml -j 2` at 1eea9d9, the geometry of
*   1b2c46b with the AOI22 leg, SIGNOFF PASS; the extracted return loss with these buses, worst 14.83 dB at ff
*   driving low, 15.84 dB at tt, 17.08 dB at ss; the block alone 589.3 fF at its pad at ff; the
*   extracted figures in Simulated below are from the layout before these buses).
* Simulated, six-bit trim (at 7f623c3): benches/half_rl (the DC sweep above and the return
* Leg layout (the tap select, leg_cell() in layout/tx_sst_half.py; drawn in the same
*   cell outline as the AOI22 leg before it): the select is
*   one NMOS and one PMOS strip with the gates m, enable, enable, p and g at the middle S/D; m
*   and p one poly each from strip to strip, contacted under their met2 bus; the enable gates
*   split, postb in poly from the NMOS's first enable gate to the PMOS's second, post in li from
*   the post inverter's gate to the PMOS's first. Leg pitch, the buses' positions (VSS_BUS,
*   VDD_BUS, Y_VSS2, BUS_Y, the pad-head box) and the block's outline unchanged. Extracted
*   wiring of the tri-state leg before the buses of the paragraph above (`make extract` at abdc32a,
*   summed over the capacitors on each net): 69.8 fF on
*   m, 66.5 fF on p (14.9 fF of it between them, 17.7 fF between p and the pt1 bus), 65.0 fF on
*   pad (44.8 fF of it to vss), against 75.1 / 78.8 / 65.0 fF with the AOI22.
*   Input capacitance per half, extracted layout at tt (a scratch AC deck at 1 GHz, all legs on
*   the main tap, codes 20 / 18, the pad 50 ohm to vdd/2 and 200 fF, `ngspice -b` with the
*   sign-off header and .spiceinit): m 280.1 / 222.8 fF at 0 V / vdd, p (unselected) 275.5 /
*   217.1 fF. The same deck on the schematics (no wiring): m 210.6 / 153.2 fF, against 220.3 /
*   167.1 fF for the AOI22 leg.
* Simulated on the tri-state leg, on the met3 buses before those of the paragraph Buses (the block as
*   drawn now, tri-state leg and buses together, is in the paragraph Drawn below): benches/leg_edges (above) on the schematic proxy and the
*   extracted layout at tt, ss and ff; benches/half_rl extracted at tt, ss and ff (`signoff run
*   signoff/tx_sst_half.toml -j 2` at b8ee55d, SIGNOFF PASS: worst 17.24 / 18.76 / 16.06 dB at tt /
*   ss / ff, driving low, at 1.5 GHz, the block alone 341.6 / 245.9 / 445.2 fF driving high); the de-emphasis bench at ss (`signoff
*   sim signoff/tx.toml deemph --corner ss` at d201b65, select NMOS 1.44 um, tx_sst_half and
*   tx_predrv extracted: deemph_min_db -0.2631, deemph_max_db 23.439, deemph_step_max_db 1.1384);
*   the whole lane at ss (`signoff sim signoff/tx.toml lane --corner ss` at 20ea068, the circuits
*   of abdc32a, tx_sst_half and the 3 Gb/s path extracted, four segments of 64 compared bits):
*   cm_tone_mv 6.196 (segments 6.105 / 5.098 / 6.196 / 5.039; 8.113 on the AOI22 leg in the
*   clean-clone run at 93ad9a0), eye 332.59 mV and 0.7969 UI (348.27 mV, 0.8125 UI there), 0 errors,
*   13.956 pJ/bit (14.197 there); the lane at tt (the same at tt, `--corner tt`): cm_tone_mv
*   4.684 (segments 4.474 / 4.207 / 4.684 / 4.002; 3.261 at 93ad9a0), eye 408.06 mV and 0.875
*   UI (401.67 mV, 0.8906 UI), 0 errors, 15.551 pJ/bit (15.841); and at ff (`--corner ff`):
*   cm_tone_mv 1.827 (segments 1.714 / 1.805 / 1.827 / 1.648; 1.001 at 93ad9a0), eye 424.18 mV
*   and 0.8281 UI (427.52 mV, 0.8438 UI), 0 errors, 17.369 pJ/bit (17.659).
*   Not rerun on the tri-state leg: benches/blocks/*, the replica bench, the idle, short and rl
*   benches, de-emphasis at tt and ff.
* Simulated, six-bit trim, on the AOI22 leg (at 7f623c3): benches/half_rl (the DC sweep above and the return
*   loss at the codes nearest 50 ohm, one half with 200 fF at its pad, 10 MHz to 1.5 GHz) at tt,
*   ss and ff, on the schematic (`signoff sim signoff/tx_sst_half.toml half_rl --corner C
*   --schematic`: worst 19.05 / 20.46 / 18.00 dB at tt / ss / ff, driving low, at 1.5 GHz; the
*   block alone 242.0 / 163.3 / 328.4 fF at its pad driving high) and on the extracted layout
*   (the same without --schematic: 17.22 / 18.75 / 16.04 dB, 343.6 / 247.6 / 447.8 fF); the half
*   units' scratch operating-point deck above.
*   Simulated on the five-bit trim, before its half-weight bit, and not rerun since:
*   benches/blocks/driver (zout_code.sp, tran_driver.sp and leak_cpad.sp at tt; deemph_dc.py at
*   tt, ss and ff; trim_bounce.py and pad_rl.sp at ss, pad_rl.sp also at tt and ff),
*   benches/blocks/datapath at tt, ss and ff, the replica bench and the whole lane
*   (benches/lane) at tt, ss and ff. Not simulated: mismatch between legs, supply noise.

.subckt tx_sst_half_leg m p post ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss
* per-leg static inverter: postb = NOT post
xipn postb post vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp postb post vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tap select, g = NOT(selected): two tri-state inverters on g, the enable devices next to g and
* the input devices at the rails (xsm*: NOT m enabled by postb; xsp*: NOT p enabled by post);
* then the data inverter o = NOT g (xdp, xdn), its sources on the trim nodes sp / sn
xsmn xm m vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsme g postb xm vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsmp ym m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmf g post ym vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn xp p vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xspe g post xp vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xspp yp p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspf g postb yp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp o g sp sp sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdn o g sn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* pull-up trim network sp-vdd: base (always on with en), a half unit (the same width, about twice
* the length: 0.50 to 0.53 of a unit's current at 0.1 V across it, tt/ss/ff) and binary units 1,2,4,8,16
xtpb sp ptb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=8 m=8
xtp0 sp pt0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=1.05 ad=0.2059 as=0.2059 pd=2 ps=2
xtp1 sp pt1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2
xtp2 sp pt2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2 mult=2 m=2
xtp3 sp pt3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2 mult=4 m=4
xtp4 sp pt4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2 mult=8 m=8
xtp5 sp pt5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2 mult=16 m=16
* pull-down trim network sn-vss: the same in NMOS (half unit 0.53 / 2.5 um: 0.49 to 0.51 of a unit)
xtnb sn ntb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=1.2 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 mult=7 m=7
xtn0 sn nt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=2.5 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xtn1 sn nt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xtn2 sn nt2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 mult=2 m=2
xtn3 sn nt3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 mult=4 m=4
xtn4 sn nt4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 mult=8 m=8
xtn5 sn nt5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 mult=16 m=16
* leg resistor o-pad (res_high_po, w = 1.41 um)
xr o pad vss sky130_fd_pr__res_high_po_1p41 l=2.5
.ends tx_sst_half_leg

.subckt tx_sst_half m p pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13 post14 post15 post16 post17 post18 post19 post20 post21 post22 post23 post24 post25 post26 post27 post28 post29 post30 post31
+ en pad vdd vss
* en buffer: enb = NOT en (PMOS base gate ptb), enbuf = en (NMOS base gate ntb)
xien1n ptb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xien1p ptb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xien2n ntb ptb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xien2p ntb ptb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* PMOS trim gates pt_k = NAND(pu_k, en); NMOS trim gates nt_k = AND(pd_k, en) = NOT NAND
xgpn0a pt0 pu0 gpx0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpn0b gpx0 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp0a pt0 pu0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp0b pt0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn0a ntx0 pd0 gnx0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn0b gnx0 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp0a ntx0 pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp0b ntx0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni0n nt0 ntx0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni0p nt0 ntx0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgpn1a pt1 pu1 gpx1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpn1b gpx1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp1a pt1 pu1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp1b pt1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn1a ntx1 pd1 gnx1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn1b gnx1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp1a ntx1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp1b ntx1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni1n nt1 ntx1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni1p nt1 ntx1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgpn2a pt2 pu2 gpx2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpn2b gpx2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp2a pt2 pu2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp2b pt2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn2a ntx2 pd2 gnx2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn2b gnx2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp2a ntx2 pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp2b ntx2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni2n nt2 ntx2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni2p nt2 ntx2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgpn3a pt3 pu3 gpx3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpn3b gpx3 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp3a pt3 pu3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp3b pt3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn3a ntx3 pd3 gnx3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn3b gnx3 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp3a ntx3 pd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp3b ntx3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni3n nt3 ntx3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni3p nt3 ntx3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgpn4a pt4 pu4 gpx4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpn4b gpx4 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp4a pt4 pu4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp4b pt4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn4a ntx4 pd4 gnx4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn4b gnx4 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp4a ntx4 pd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp4b ntx4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni4n nt4 ntx4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni4p nt4 ntx4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgpn5a pt5 pu5 gpx5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpn5b gpx5 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp5a pt5 pu5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp5b pt5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn5a ntx5 pd5 gnx5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn5b gnx5 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp5a ntx5 pd5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnp5b ntx5 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni5n nt5 ntx5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgni5p nt5 ntx5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* the 32 legs
xleg0 m p post0 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg1 m p post1 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg2 m p post2 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg3 m p post3 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg4 m p post4 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg5 m p post5 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg6 m p post6 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg7 m p post7 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg8 m p post8 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg9 m p post9 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg10 m p post10 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg11 m p post11 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg12 m p post12 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg13 m p post13 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg14 m p post14 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg15 m p post15 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg16 m p post16 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg17 m p post17 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg18 m p post18 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg19 m p post19 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg20 m p post20 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg21 m p post21 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg22 m p post22 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg23 m p post23 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg24 m p post24 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg25 m p post25 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg26 m p post26 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg27 m p post27 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg28 m p post28 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg29 m p post29 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg30 m p post30 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
xleg31 m p post31 ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss tx_sst_half_leg
.ends tx_sst_half
