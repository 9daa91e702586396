* tx_clkbuf: buffer of one 750 MHz clock phase, true (y) and complement (yb) outputs.
* Four in the lane (c0, c90, c180, c270). Ports: a y yb vdd vss.
*
* Topology (20 transistors):
*   y  path: a -> always-on transmission gate T -> A1 -> A2 -> y   (2 inversions)
*   yb path: a -> B0 -> B1 -> B2 -> yb                             (3 inversions)
*   The transmission gate stands in for B0 so that both paths have three stages. Cross-coupled
*   inverter pairs between the middle nodes (XM1/XM2) and between the outputs (XO1/XO2) pull the
*   y/yb edges together.
* What sets the sizes: the duty error of y (row clkbuf_duty, at most 3 ps) on the lane's own c0 net
*   (routes, both tx_mux4to1, tx_mux16to4's and tx_div4's ck pins: about 105 fF) from a 50 %
*   source with edges of about 40 ps. A two-stage path adds the difference of its stages'
*   rise-minus-fall delays; what made that difference move with the corner was the slow edge at
*   ta into the large A1 (and at tb into B1), whose switching threshold moves with the PMOS/NMOS
*   strength. The first sizes used that to cancel the kit clkinv_4 source's own error, which
*   changes sign over the corners (docs/failures/clkbuf-source-duty.md); on the lane's net from a
*   50 % PULSE through a kit resistor (this bench before its calibration, a's own 0.8 to 1.0 ps
*   included) those sizes gave 8.4 / 9.4 / 18.7 ps at tt / ss / ff
*   (docs/failures/clock-complement-from-yb.md). Now:
*   T (n 1.05 / p 2.1 um, 2.5 times the first size): a sharp edge at ta, so that A1's threshold
*     no longer moves y's timing with the corner; it is most of the load at a with B0 (cin_a 43
*     fF: A1's gate through T). THE LIMITING SIZE with B0 and A2's PMOS. On a scratch deck of the
*     first extraction with its device widths scaled (a kit-resistor source, a MIM and MOS
*     capacitors of the lane net's size on y and yb; not kept), y's own error (a's taken off)
*     spread over 28 ps across tt, ss and ff at the first sizes (T n 0.42 / p 0.84 um), over
*     6.7 ps with T n 0.84 / p 1.68, B0 n 0.84 / p 2 and A2's PMOS at 21 um, over 3.1 ps with T
*     at n 1.05 / p 2.1 um.
*   A1, B1 (n 6.08 / p 13.92 um, nf = 4): a fast edge at ma / mb into A2 / B2.
*   A2 (n 8.24 um nf = 8, p 22.2 um nf = 8), B2 (n 8.24 um, p 30 um, nf = 8): the outputs' load,
*     about 65 fF of gates and wire plus the lane's 40 fF route on each. A2's PMOS sets the
*     offset of y's duty, nearly alike at every corner: 21 um gave -3.0 / -4.7 ps (tt / ss),
*     22.2 um the figures under Simulated. B2 keeps the first size: yb drives load only now (the
*     lane's c0b and the other yb nets carry dummies and the ckb load pins of tx_div4 and
*     tx_mux16to4, which make their complements themselves), and its PMOS moves y's figure only
*     through the XO pair (B2's PMOS at 0.72 times moved y by +4 to +6 ps, scratch deck).
*   B0 (n 0.84 / p 2 um, twice the first size): the yb path's first stage, its tb edge sharp for
*     the same reason as ta's.
*   XM1/XM2 (n 1.5 / p 3.5 um, nf = 2) and XO1/XO2 (n 4 / p 10 um, nf = 4): they mix the yb
*     path's edges into y's (XO at 1.5 times moved y by -0.2 / -4.5 / +1.9 ps at tt / ss / ff on
*     the scratch deck of the first extraction); first sizes kept.
*   The delay: a->y 240 / 307 / 193 ps at tt / ss / ff (extracted, Simulated; the first sizes
*   took 462 ps at ss on the old bench's lighter load), the same in all four buffers.
* Wire loads: none in this file. The block's own wire comes from its extracted layout; the routes
*   from y and yb to the muxes (about 200 um of metal2 each) are the lane's (circuits/tx_lane.spice).
* Layout: layout/tx_clkbuf.py (klayout.db, `make layout`; build/layout/tx_clkbuf.gds).
*   One row of ten columns, each an inverter (T: the transmission gate) with its NMOS under its
*   PMOS on shared vertical poly: the y path (T, XM2, A1, XO2, A2) left of the middle, the yb
*   path (B0, XM1, B1, XO1, B2) its mirror image right of it; the p-tap and vss rail along the
*   bottom, the n-tap and vdd rail along the top. 31.72 x 9.65 um (306.1 um2); metals li, met1,
*   met2 (seven signal tracks over the PMOS in the order ta ma y a yb mb tb, symmetric about a)
*   and met3 (T's two gate ties to the rails). Current density (tx_sst_half's rule: at most
*   1 mA/um of met1 or met2, 0.15 mA a via): rails 1.2 um of met1 for the block's 0.97 mA at ff
*   (1.84 mW in clkbuf_load);
*   y and yb tracks 0.5 um for about 0.35 mA of average output current, through one via on each
*   of A2's / B2's four drain strips. Extracted wiring (make extract, Magic, capacitance only,
*   at the commit named under Simulated; each net's total to all others, the devices' own
*   capacitance apart): a 3.34 fF, ta 4.81, tb 5.42, ma 15.17, mb 15.46, y 19.14, yb 19.64 fF.
* Loads in the bench (benches/clkbuf_load): every clock net as circuits/tx_lane.spice wires it,
*   read from that file: y (c0) into pin c0 of both tx_mux4to1 (their extraction), tx_mux16to4's
*   and tx_div4's ck pins (schematics) and the 40 fF route capacitor; yb (c0b) into those blocks'
*   ckb pins, 7 tx_clkdummy and the route; the other three phases' buffers likewise. The phase
*   from a 50 % PULSE (40 ps edges) through a kit res_high_po, its width calibrated at each corner
*   so that a itself is at 50 % within 0.5 ps.
* Simulated (extracted layout, tx_mux4to1 extracted, tx_div4 / tx_mux16to4 / tx_clkdummy
*   schematic: `signoff sim signoff/tx_clkbuf.toml clkbuf_load --corner C` at ea2975c, repeated
*   in `signoff run signoff/tx_clkbuf.toml -j 2`: drc, lvs, pex, lef, the planted layout fault
*   caught by lvs, and the bench at every corner):
*        duty_err  a's own  a's 20-80 %  a->y rise/fall  skew rise/fall (yb-y)  power   cin_a
*   tt   0.653     0.009    27.02        240.30 / 240.12  +12.37 / +10.81        1.657   42.73
*   ss   0.359     0.001    28.04        307.19 / 306.92  +28.78 / +0.86         1.538   42.94
*   ff   0.636     0.098    26.75        193.15 / 193.17  +6.02 / +12.62         1.842   43.20
*   (ps, mW, fF; duty_err is the row, at most 3; signed, y's (t_high - t_low) / 2 is -0.172 /
*   -0.266 / +0.113 ps at tt / ss / ff). The y/yb skew (up to 28 ps at ss) has no limit: yb
*   clocks nothing now.
*   The schematic alone at these sizes was not run; the sizes were chosen on the extracted
*   layout. Figures of the first sizes (the kit clkinv_4 source, 65 fF) are in docs/failures/
*   clkbuf-source-duty.md and the git history of this file, not repeated here.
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
