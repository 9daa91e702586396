* tx_clkbuf: buffer of one 750 MHz clock phase, true (y) and complement (yb) outputs.
* Four in the lane (c0, c90, c180, c270). Ports: a y yb vdd vss.
*
* Topology (20 transistors):
*   y  path: a -> always-on transmission gate T -> A1 -> A2 -> y   (2 inversions)
*   yb path: a -> B0 -> B1 -> B2 -> yb                             (3 inversions)
*   The transmission gate stands in for B0 so that both paths have three stages. Cross-coupled
*   inverter pairs between the middle nodes (XM1/XM2) and between the outputs (XO1/XO2) pull the
*   y/yb edges together.
* What sets the sizes: the duty error of y (row clkbuf_duty, at most 3 ps). The phase comes from a
*   kit clkinv_4, and a itself carries that cell's duty error, of opposite signs at ss (100 C) and
*   ff (0 C); a plain chain of two inverters adds a rise-minus-fall delay that moves the same way
*   (docs/failures/clkbuf-source-duty.md). The sizes make the buffer's own error move the other
*   way over the corners:
*   T (n 0.42 / p 0.84 um, the smallest): a slow edge at ta into the large A1, so that A1's
*     threshold, which moves with the corner against the source's error, sets when ma switches;
*     with B0 it is most of the load at a, and a small load there shrinks the source's own error.
*   A1, B1 (n 6.08 / p 13.92 um, nf = 4): a fast edge at ma / mb into A2 / B2 (a slow ma lets A2's
*     threshold add to the error); their ratio sets the offset of y's duty (n 8 / p 12 against
*     6 / 14 moved it by about +30 ps at ss, schematic): THE LIMITING SIZE, with T and XM.
*   A2, B2 (n 8.24 um nf = 8, p 30 um nf = 8): the outputs' load, two tx_mux4to1 clock pins and
*     the lane's route, about 65 fF in the bench (the drawn mux's pins, 17.5 fF each); the NMOS
*     sets the offset with A1: y's duty moves by -5.4 / -6.3 / -4.7 ps (tt / ss / ff) for 1 um more,
*     and 8.24 um centres it between tt and ff once the muxes are their extracted layouts (8 um,
*     fitted on the schematic mux with its yb copy, left +3.49 ps at ff on the drawn mux).
*   B0 (n 0.42 / p 1 um, the smallest): the load at a; its slow tb makes the yb path's error move
*     against the corners too.
*   XM1/XM2 (n 1.5 / p 3.5 um, nf = 2) and XO1/XO2 (n 4 / p 10 um, nf = 4): they mix the yb
*     path's edges into y's, and the yb path's error moves over the corners the other way; the
*     larger XM, the more y's duty moves up at tt and ff (extracted: +3.2 ps at tt and +5.3 ps
*     at ff from 1.2 / 2.8 to 1.8 / 4.2 um), so XM sits between those two.
*   The price: a->y is about twice the delay of a plain two-inverter buffer (about 450 ps at ss,
*   extracted), the same in all four buffers of the lane.
* Wire loads: none in this file. The block's own wire comes from its extracted layout; the routes
*   from y and yb to the muxes (about 200 um of metal2 each) are the lane's (circuits/tx_lane.spice).
* Layout: layout/tx_clkbuf.py (klayout.db, `make layout`; build/layout/tx_clkbuf.gds).
*   One row of ten columns, each an inverter (T: the transmission gate) with its NMOS under its
*   PMOS on shared vertical poly: the y path (T, XM2, A1, XO2, A2) left of the middle, the yb
*   path (B0, XM1, B1, XO1, B2) its mirror image right of it; the p-tap and vss rail along the
*   bottom, the n-tap and vdd rail along the top. 31.72 x 9.65 um (306.1 um2); metals li, met1,
*   met2 (seven signal tracks over the PMOS in the order ta ma y a yb mb tb, symmetric about a)
*   and met3 (T's two gate ties to the rails). Current density (tx_sst_half's rule: at most
*   1 mA/um of met1 or met2, 0.15 mA a via): rails 1.2 um of met1 for the block's 0.9 mA at ff;
*   y and yb tracks 0.5 um for about 0.35 mA of average output current, through one via on each
*   of A2's / B2's four drain strips. Extracted wiring (make extract, Magic, capacitance only,
*   at the commit named under Simulated; each net's total to all others, the devices' own
*   capacitance apart): a 2.90 fF, ta 4.16, tb 5.20, ma 15.39, mb 15.45, y 19.68, yb 19.64 fF.
* Loads in the bench (benches/clkbuf_load, the lane's as the lane balances them): y into pin c0
*   of two tx_mux4to1 (their extracted layout, build/layout/tx_mux4to1.extracted.spice) and a kit MIM of the route's estimate (200 um of metal2, 30 fF nominal); yb into
*   an equal load (the same pin of two more tx_mux4to1 and the same MIM); the phase from a kit
*   sky130_fd_sc_hd__clkinv_4 fed with 40 ps edges.
* Simulated (extracted layout, the muxes extracted too: `signoff sim signoff/tx_clkbuf.toml
*   clkbuf_load`, all three corners, on the integration of the drawn path before the clean-clone
*   run that the README names, which repeats it in `signoff run signoff/tx_clkbuf.toml`):
*        duty_err  a's own  a->y rise/fall  skew rise/fall (yb-y)  power    charge at a / vdd
*   tt   2.28     1.34     353.9 / 352.9   +13.4 / +6.1           1.450    34.9
*   ss   0.71     6.59     461.7 / 455.8   +32.8 / -14.6          1.346    30.3
*   ff   2.29     4.84     272.5 / 279.6   +9.2 / +13.4           1.667    36.7
*   Signed, y's duty error (t_high - t_low) / 2 is -2.28 / +0.71 / +2.29 ps and a's -1.34 / +6.59 /
*   -4.84 ps; yb's is +9.6 / +46.8 / -6.4 ps (no limit: yb's load, the lane's c0b, is the clock
*   complement of tx_mux16to4's and tx_div4's flops and the dummies; its large error at ss is open).
*   (ps, mW, fF). The schematic alone at these sizes was not run; the sizes were chosen on the
*   extracted layout (docs/failures/clkbuf-source-duty.md).
*   duty_err is the row (at most 3 ps); a's own is the same measure of a, the source's. The y/yb
*   skew is up to 33 ps (ss): more than the 10 ps of the earlier sizes, since B0 at its smallest
*   delays yb; it has no limit of its own here.
* Not simulated: mismatch, supply noise.
.subckt tx_clkbuf a y yb vdd vss
XTn ta vdd a vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XTp ta vss a vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XB0n tb a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB0p tb a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1n ma ta vss vss sky130_fd_pr__nfet_01v8 w=6.08 l=0.15 nf=4 ad=0.8816 as=1.3224 pd=7.24 ps=10.86
XA1p ma ta vdd vdd sky130_fd_pr__pfet_01v8 w=13.92 l=0.15 nf=4 ad=2.0184 as=3.0276 pd=15.08 ps=22.62
XB1n mb tb vss vss sky130_fd_pr__nfet_01v8 w=6.08 l=0.15 nf=4 ad=0.8816 as=1.3224 pd=7.24 ps=10.86
XB1p mb tb vdd vdd sky130_fd_pr__pfet_01v8 w=13.92 l=0.15 nf=4 ad=2.0184 as=3.0276 pd=15.08 ps=22.62
XA2n y ma vss vss sky130_fd_pr__nfet_01v8 w=8.24 l=0.15 nf=8 ad=1.1948 as=1.4935 pd=10.56 ps=13.2
XA2p y ma vdd vdd sky130_fd_pr__pfet_01v8 w=22.2 l=0.15 nf=8 ad=3.219 as=4.024 pd=24.52 ps=30.65
XB2n yb mb vss vss sky130_fd_pr__nfet_01v8 w=8.24 l=0.15 nf=8 ad=1.1948 as=1.4935 pd=10.56 ps=13.2
XB2p yb mb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4
XXM1n mb ma vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XXM1p mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16
XXM2n ma mb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XXM2p ma mb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16
XXO1n yb y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XXO1p yb y vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XXO2n y yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XXO2p y yb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
.ends tx_clkbuf
