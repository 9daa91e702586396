* tx_mux4to1: 4:1 mux of the quarter-rate lane on the four 750 MHz phases (SKY130, 1.8 V).
* Two in the lane: main (a = m0..m3) and post (a = p0..p3). Ports: a0 a1 a2 a3 c0 c90 c180 c270
* y yb vdd vss.
*
* Topology (static CMOS, 96 transistors)
*  - Window i is c_i AND c_(i-90) (c0 with c270, c90 with c0, c180 with c90, c270 with c180):
*    one UI, 1/4 of the clock period, in which stream a_i drives y. Input a_i must be stable
*    through its window (tx_mux16to4 retimes each stream so that it is).
*  - y path: NAND3 n_i = NAND(c_i, c_(i-90), a_i) per window, then y = NAND4(n0..n3) = a of the
*    open window. The NAND4 pull-down is four series stacks in parallel, each with the inputs in
*    another order, so that every n_i has one stack in which it is next to the output: the four
*    windows then see the same pull-down delay and the hand-overs between windows are symmetric.
*  - yb path: the same on the complements ab_i = NOT a_i (input inverters), at about a third of
*    the size; yb is a port for a differential user and is left unloaded in the lane (the
*    predriver makes both polarities). Its gates add the same load to every clock phase.
*
* Sizes and why (L = 0.15 um; junctions ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nf = 2
* fingers sharing the drain)
*  - NAND3 NMOS 4.5 um (three in series), PMOS 4 um: each n_i drives one gate of each of the four
*    NAND4 stacks (4 x 2 um NMOS + 6 um PMOS, about 25 fF with wire); the clock inputs come
*    first in the stack so that the data input, which settles earliest, is at the bottom.
*  - NAND4 NMOS 2 um per device (four in series, four stacks), PMOS 6 um (nf = 2) each: y drives
*    the tx_predrv input (1 / 2 um, about 5 fF) and the local wire. THE LIMITING SIZE: the four
*    series NMOS set y's falling edge and, with the NAND3, the clock-to-out of the block, which
*    must stay well under one UI (333 ps) at ss.
*  - Input inverters 0.42 / 1 um: they load only the yb path.
*  - yb path NAND3 1.575 / 1.4 um, NAND4 0.7 / 2.1 um: a third of the y path (no load).
*
* Clock load: every phase drives two NAND3 stages of the y path and two of the yb path (the
* window i uses c_i and c_(i+90) uses it again) in each of the two muxes: about 30 fF a phase
* a mux. Wire: the block is compact (a few tens of um); the long clock routes are carried by
* tx_clkbuf's outputs and the stream routes by tx_mux16to4's outputs, so no wire load is
* placed here.
*
* The mux times a window's rising bits by the phase that opens it (c_i rising) and its falling
* bits by the phase that closes the window before (c_(i+2) falling), so the clocks' duty and
* phase errors become its output's duty-cycle distortion. In the data-path bench at ss
* (benches/blocks/datapath/datapath_bench.py ss --words 20 --post 8, schematic) the output's
* falling bits come 15.3 ps after its rising ones: 9.5 ps of it from the phases' high time (675 to
* 677 ps against 667), about 6 ps from the four-high NMOS stack itself (about 3 ps at tt); phase
* 0 coming 8 ps late adds and subtracts that in windows 0 and 2 (docs/failures/
* lane-slow-corner-window.md).
* Simulated: benches/blocks/clk_mux/clk_mux_bench.py (four kit clkinv_4 phase sources, four
* tx_clkbuf, this mux and a second one as clock load, PRBS7 on a0..a3 through kit inverters),
* benches/blocks/datapath at tt, ss and ff and the whole lane (benches/lane). Not simulated:
* mismatch, supply noise, extracted layout.
.subckt tx_mux4to1 a0 a1 a2 a3 c0 c90 c180 c270 y yb vdd vss
XN0c n0 c0 s0a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN0e s0a c270 s0b vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN0d s0b a0 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP0c n0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0e n0 c270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0d n0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1c n1 c90 s1a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN1e s1a c0 s1b vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN1d s1b a1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP1c n1 c90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1e n1 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1d n1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2c n2 c180 s2a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN2e s2a c90 s2b vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN2d s2b a2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP2c n2 c180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2e n2 c90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2d n2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3c n3 c270 s3a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN3e s3a c180 s3b vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN3d s3b a3 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP3c n3 c270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3e n3 c180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3d n3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4_00 y n0 q01 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_01 q01 n1 q02 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_02 q02 n2 q03 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_03 q03 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_10 y n1 q11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_11 q11 n2 q12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_12 q12 n3 q13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_13 q13 n0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_20 y n2 q21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_21 q21 n3 q22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_22 q22 n0 q23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_23 q23 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_30 y n3 q31 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_31 q31 n0 q32 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_32 q32 n1 q33 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_33 q33 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4_0 y n0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XP4_1 y n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XP4_2 y n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XP4_3 y n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* yb = NOT y: one small inverter, unloaded in the lane
XIn yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp yb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tx_mux4to1
