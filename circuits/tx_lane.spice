* tx_lane: the lane top. It wires the cells of the lane and carries the estimated loads of the
* routes between them (kit MIM capacitors) and the dummy gate loads that balance the clock phases
* (tx_clkdummy, 68 of them); it holds no other device and no ideal element.
* Included by the benches (it is not a listed cell); the cells come from the sign-off netlist.
*
*   ph0..ph270 (four 750 MHz bench phases) -> tx_clkbuf x4 -> c0..c270 (y) and c0b..c270b (yb)
*   c0/c0b -> tx_div4 -> ld/ldb (187.5 MHz load clock; ld is also a port, for the logic)
*   d0..d15 -> tx_mux16to4 (ld, ck = c0, ckb = c0b) -> m0..m3 (main) and p0..p3 (post)
*   m0..m3 -> tx_mux4to1 (main) -> tx_predrv -> mainy/mainyb
*   p0..p3 -> tx_mux4to1 (post) -> tx_predrv -> posty/postyb
*   p half: m = mainy,  p = postyb -> txp      n half: m = mainyb, p = posty -> txn
*   tx_replica: replica legs into the external resistor at rext, comparator -> cmp_out
* Codes (six bits each, 0..63): pu0..5, pd0..5 are the driver's (both tx_sst_half); rpu0..5,
*   rpd0..5 the replica's. Bit 0 is the half-weight unit of the legs' trim, bits 1..5 the binary
*   units 1..16 (txlane/codes.py). The logic's calibration searches and its watchdog's probes move
*   only the replica's codes; the driver's move one step every four word clocks toward the held
*   codes, which change only when a search settles, so that no probe code ever reaches the pads.
*   The code nets are static between steps and carry no wire-load estimate here (none was
*   added for the five-bit codes either): the lane's benches hold them static, and the replica
*   bench drives tx_replica's code pins itself, not through this file.
* Supplies (all 1.8 V, one pin each so that a bench can give each block's energy; vss is shared):
*   vddc  clocks: the four tx_clkbuf and tx_div4
*   vdds  serializer: tx_mux16to4, the two tx_mux4to1 and the clock nets' dummy loads
*   vddd  driver: the two tx_predrv and the two tx_sst_half
*   vddr  calibration: tx_replica
* The yb outputs of the two 4:1 muxes are not used (the predriver makes both polarities).
*
* Clock nets: the same load on every phase, and on yb the same as on y.
*   Floorplan assumed for the estimate (not drawn yet): the two tx_sst_half (322.73 x 86.47 um
*   each, drawn) one above the other by the pads; the two tx_predrv at the left end of their m/p
*   tracks; the main and post tx_mux4to1 one above the other beside the predrivers; the four
*   tx_clkbuf in a column beside the muxes; tx_mux16to4 and tx_div4 beyond the muxes, toward the
*   logic. Each of the eight clock nets (c0..c270, c0b..c270b) runs from its tx_clkbuf about
*   100 um to the mux pair, about 40 um along it (both muxes' NAND3 gates) and about 60 um on to
*   tx_mux16to4 and tx_div4: 200 um of metal2, 0.4 um wide, between neighbouring tracks. Its
*   capacitance, 0.2 fF/um: 0.082 fF/um to the substrate from the kit's nominal technology LEF
*   for metal2 (16.9 aF/um2 of area, 37.8 aF/um of edge per side), the rest to the neighbouring
*   tracks; the drawn tx_sst_half's metal2 m track gives 0.25 fF/um (75.1 fF extracted on about
*   300 um, over the legs' gates and 1.1 um from the p track), the upper end. 200 um x 0.2 fF/um
*   = 40 fF on each clock net: one cap_mim_m3_1 of 4.32 x 4.32 um (2 fF/um2 nominal on the
*   plate grown by 0.15 um, 40.0 fF; 46.5 fF with the kit's high capacitors), lumped at the
*   buffer's output. Every net gets the same route, yb too: the yb wires run beside the y wires
*   to the places where the dummies below stand.
*   Pin loads (charge per rising edge / vdd from its own ideal 50 ps source, tt / ss):
*     a tx_mux4to1 phase pin        17.5 / 17.5 fF: its y path's two NAND3 clock gates (n 2.5 /
*                                   p 2 um each, 8.6 fF) and its drawn clock track (8.7 fF),
*                                   extracted layout (benches/mux_windows prints it)
*     tx_mux16to4 ck, ckb           28.1, 19.4 / 29.4, 20.1 fF  (schematic; tt: benches/blocks/
*     tx_div4 ck, ckb                9.8,  9.3 / 11.0, 10.1 fF  mux16/mux16_bench.py tt at
*     one tx_clkdummy                5.3 / 5.3 fF                ea2975c; ss: the same at ss at
*                                                                79645eb, tx_div4's pair then
*                                                                stronger; the dummy:
*                                                                clock_pin_loads.py)
*   tx_mux16to4 and tx_div4 clock themselves from ck alone (their own clock splitters); their ckb
*   pins carry a load only (MOS capacitors, most of ck's load; the dummies on c0b make up the
*   rest), so that c0b stays as loaded as c0.
*   The dummies stand for what a net lacks, beside the blocks whose pins they stand for (a
*   tx_mux4to1 phase pin as 3.5 units, since its track is drawn and the dummy has none; tx_mux16to4
*   and tx_div4's ck pins together as 7):
*     c0   y : two tx_mux4to1, tx_mux16to4 ck, tx_div4 ck                   (real pins) 73.0 fF
*     c0b  yb: tx_mux16to4 ckb, tx_div4 ckb + 8 tx_clkdummy (the two muxes and the   71.2 fF
*              rest of the blocks' ck load)
*     c90, c180, c270  y : two tx_mux4to1 + 7 tx_clkdummy (tx_mux16to4, tx_div4)        72.2 fF
*     c90b, c180b, c270b yb: 13 tx_clkdummy (7 beside the muxes, 6 beside tx_mux16to4)  69.2 fF
*   (tt), each plus its 40 fF of route: the eight nets within 3.8 fF of each other, about 1 ps of
*   a clock buffer's delay at 0.2 ps per fF (circuits/tx_clkbuf.spice). tests/test_circuits.py
*   checks that the eight nets carry the same route and gate loads within 5 fF, from these figures.
*   benches/clkbuf_load puts these nets, read from this file, on the four tx_clkbuf (the phase-0
*   buffer under test, both tx_mux4to1, tx_div4 and tx_mux16to4 as wired here).
* Stream routes (tx_mux16to4 -> tx_mux4to1, m0..m3 and p0..p3) and the ld/ldb routes
*   (tx_div4 -> tx_mux16to4 and the logic) are carried by those blocks' own files (20 fF each on
*   m/p, 20 fF on ld, 10 fF on ldb; both blocks stay schematics), not again here.
* Simulated: the lane bench of the clean-clone sign-off run at 93ad9a0 (the README's results
*   table) ran this file with the earlier clock loads (tx_mux16to4 ck / ckb 20.7 / 20.7 fF, tx_div4
*   8.9 / 8.8 fF at tt: the same dummy counts) and the blocks' clocks from the ck / ckb pins; it was
*   not rerun with the blocks' own clock splitters and the resized tx_clkbuf. The clock nets as
*   they are now: benches/clkbuf_load (tx_clkbuf's sign-off bench) at tt, ss and ff.
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ph0 ph90 ph180 ph270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13
+ post14 post15 post16 post17 post18 post19 post20 post21 post22 post23 post24 post25 post26
+ post27 post28 post29 post30 post31
+ en rep_en cal_pd cmp_clk rext cmp_out ld txp txn vddc vdds vddd vddr vss
xcb0 ph0 c0 c0b vddc vss tx_clkbuf
xcb90 ph90 c90 c90b vddc vss tx_clkbuf
xcb180 ph180 c180 c180b vddc vss tx_clkbuf
xcb270 ph270 c270 c270b vddc vss tx_clkbuf
xdiv c0 c0b ld ldb vddc vss tx_div4
xmux16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ld ldb c0 c0b m0 m1 m2 m3 p0 p1 p2 p3 vdds vss tx_mux16to4
xmuxm m0 m1 m2 m3 c0 c90 c180 c270 ms ms_b vdds vss tx_mux4to1
xmuxp p0 p1 p2 p3 c0 c90 c180 c270 ps ps_b vdds vss tx_mux4to1
xpdm ms mainy mainyb vddd vss tx_predrv
xpdp ps posty postyb vddd vss tx_predrv
xhp mainy postyb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13
+ post14 post15 post16 post17 post18 post19 post20 post21 post22 post23 post24 post25 post26
+ post27 post28 post29 post30 post31
+ en txp vddd vss tx_sst_half
xhn mainyb posty pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13
+ post14 post15 post16 post17 post18 post19 post20 post21 post22 post23 post24 post25 post26
+ post27 post28 post29 post30 post31
+ en txn vddd vss tx_sst_half
* The replica's enable is rep_en (tx_logic), not the driver's en: the replica sleeps between the
* calibration's checks while the driver stays on.
xrep rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5
+ cal_pd cmp_clk rext cmp_out rep_en vddr vss tx_replica
* ---- clock routes: 200 um of metal2 at 0.2 fF/um on every clock net (40 fF; header)
XCRc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCRc90 c90 vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCRc180 c180 vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCRc270 c270 vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCRc0b c0b vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCRc90b c90b vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCRc180b c180b vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCRc270b c270b vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* ---- dummy gate loads (header): c0b the two muxes; c90..c270 tx_mux16to4 and tx_div4;
* c90b..c270b both
XDM0b_0 c0b vdds vss tx_clkdummy
XDM0b_1 c0b vdds vss tx_clkdummy
XDM0b_2 c0b vdds vss tx_clkdummy
XDM0b_3 c0b vdds vss tx_clkdummy
XDM0b_4 c0b vdds vss tx_clkdummy
XDM0b_5 c0b vdds vss tx_clkdummy
XDM0b_6 c0b vdds vss tx_clkdummy
XDM0b_7 c0b vdds vss tx_clkdummy
XDSc90_0 c90 vdds vss tx_clkdummy
XDSc90_1 c90 vdds vss tx_clkdummy
XDSc90_2 c90 vdds vss tx_clkdummy
XDSc90_3 c90 vdds vss tx_clkdummy
XDSc90_4 c90 vdds vss tx_clkdummy
XDSc90_5 c90 vdds vss tx_clkdummy
XDSc90_6 c90 vdds vss tx_clkdummy
XDMc90b_0 c90b vdds vss tx_clkdummy
XDMc90b_1 c90b vdds vss tx_clkdummy
XDMc90b_2 c90b vdds vss tx_clkdummy
XDMc90b_3 c90b vdds vss tx_clkdummy
XDMc90b_4 c90b vdds vss tx_clkdummy
XDMc90b_5 c90b vdds vss tx_clkdummy
XDMc90b_6 c90b vdds vss tx_clkdummy
XDSc90b_0 c90b vdds vss tx_clkdummy
XDSc90b_1 c90b vdds vss tx_clkdummy
XDSc90b_2 c90b vdds vss tx_clkdummy
XDSc90b_3 c90b vdds vss tx_clkdummy
XDSc90b_4 c90b vdds vss tx_clkdummy
XDSc90b_5 c90b vdds vss tx_clkdummy
XDSc180_0 c180 vdds vss tx_clkdummy
XDSc180_1 c180 vdds vss tx_clkdummy
XDSc180_2 c180 vdds vss tx_clkdummy
XDSc180_3 c180 vdds vss tx_clkdummy
XDSc180_4 c180 vdds vss tx_clkdummy
XDSc180_5 c180 vdds vss tx_clkdummy
XDSc180_6 c180 vdds vss tx_clkdummy
XDMc180b_0 c180b vdds vss tx_clkdummy
XDMc180b_1 c180b vdds vss tx_clkdummy
XDMc180b_2 c180b vdds vss tx_clkdummy
XDMc180b_3 c180b vdds vss tx_clkdummy
XDMc180b_4 c180b vdds vss tx_clkdummy
XDMc180b_5 c180b vdds vss tx_clkdummy
XDMc180b_6 c180b vdds vss tx_clkdummy
XDSc180b_0 c180b vdds vss tx_clkdummy
XDSc180b_1 c180b vdds vss tx_clkdummy
XDSc180b_2 c180b vdds vss tx_clkdummy
XDSc180b_3 c180b vdds vss tx_clkdummy
XDSc180b_4 c180b vdds vss tx_clkdummy
XDSc180b_5 c180b vdds vss tx_clkdummy
XDSc270_0 c270 vdds vss tx_clkdummy
XDSc270_1 c270 vdds vss tx_clkdummy
XDSc270_2 c270 vdds vss tx_clkdummy
XDSc270_3 c270 vdds vss tx_clkdummy
XDSc270_4 c270 vdds vss tx_clkdummy
XDSc270_5 c270 vdds vss tx_clkdummy
XDSc270_6 c270 vdds vss tx_clkdummy
XDMc270b_0 c270b vdds vss tx_clkdummy
XDMc270b_1 c270b vdds vss tx_clkdummy
XDMc270b_2 c270b vdds vss tx_clkdummy
XDMc270b_3 c270b vdds vss tx_clkdummy
XDMc270b_4 c270b vdds vss tx_clkdummy
XDMc270b_5 c270b vdds vss tx_clkdummy
XDMc270b_6 c270b vdds vss tx_clkdummy
XDSc270b_0 c270b vdds vss tx_clkdummy
XDSc270b_1 c270b vdds vss tx_clkdummy
XDSc270b_2 c270b vdds vss tx_clkdummy
XDSc270b_3 c270b vdds vss tx_clkdummy
XDSc270b_4 c270b vdds vss tx_clkdummy
XDSc270b_5 c270b vdds vss tx_clkdummy
.ends tx_lane
