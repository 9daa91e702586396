* tx_clkbuf: buffer of one 750 MHz clock phase, true (y) and complement (yb) outputs.
* Four in the lane (c0, c90, c180, c270). Ports: a y yb vdd vss.
*
* Topology (20 transistors):
*   y  path: a -> always-on transmission gate T (n 1 / p 2 um) -> A1 -> A2 -> y   (2 inversions)
*   yb path: a -> B0 (n 1.2 / p 2.8) -> B1 -> B2 -> yb                            (3 inversions)
*   The transmission gate stands in for B0 so that both paths have three stages of about the
*   same delay. Small cross-coupled inverter pairs between the middle nodes (XM1/XM2, n 0.6 /
*   p 1.4) and between the outputs (XO1/XO2, n 2 / p 5) pull the y/yb edges together.
* Sizes and why:
*   A2, B2 (n 11.5 um nf=4, p 30 um nf=8): sized for 150 fF on each output (two tx_mux4to1
*     clock inputs of about 28 fF each, on phase 0 the flops of tx_mux16to4 and tx_div4, plus
*     wire). p/n = 2.6 balances rise and fall delay at tt and ff (ss: 6 ps apart). These set the
*     edge rate and most of the power: THE LIMITING SIZE of the block.
*   A1, B1 (n 3 / p 7): fan-out about 4 into A2/B2.
*   T and B0: set the y/yb alignment (T slower when smaller); B0 plus A1 through T make the
*     load on a (23 fF).
*   XO1/XO2 (n 2 / p 5): stronger pairs align better under unequal loads but fight the outputs
*     (slower edges, more short-circuit current).
* Wire: each output carries its clock route, about 200 um of metal2 to the two tx_mux4to1 (and,
*   on phase 0, to tx_mux16to4 and tx_div4) at about 0.15 fF/um: 30 fF of MIM on y and on yb.
*   The block benches' 150 fF loads stand for this wire plus the gates. Internal nets are local
*   (a few um) and carry no separate wire load.
*
* Simulated (schematic, ngspice, benches/blocks/clk_mux/clkbuf_bench.py, clkinv_4 source with
* 50 ps edges, MIM loads on y and yb):
*               a->y delay   y/yb skew (rise, fall)  duty of y (a)    y 20-80 r/f   power
*   tt 150/150  180 ps       -2.3 / -2.3 ps          49.8 (49.7) %    53 / 47 ps    1.40 mW
*   ss 150/150  235/241 ps   -0.6 / -9.1 ps          50.9 (50.5) %    70 / 66 ps    1.37 mW
*   ff 150/150  142 ps       -0.8 / -0.2 ps          49.4 (49.5) %    41 / 37 ps    1.44 mW
*   100/100 fF: skews within 0.2 / 1 ps of the 150/150 values; duty unchanged.
*   Unequal loads move the skew by about 0.2 ps per fF of difference (y 150 / yb 100 fF:
*   -11 to -21 ps; y 100 / yb 150 fF: +4 to +11 ps): the skew stays under 10 ps only while the
*   y and yb loads are within about 30 fF of each other, so unused yb outputs need a dummy load.
*   Clock load at a: 23 fF (charge over one rising edge / vdd) at all three corners.
*   Duty cycle at y within 50 % +-1 % at all corners; the buffer adds less than 0.5 % to the
*   duty of a.
* In the lane bench (clk_mux_bench.py: y = two muxes + 90 fF, yb = 150 fF), see tx_mux4to1.
* Not simulated: mismatch, supply noise, layout parasitics.
.subckt tx_clkbuf a y yb vdd vss
XTn ta vdd a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTp ta vss a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB0n tb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0p tb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1n ma ta vss vss sky130_fd_pr__nfet_01v8 w=6.08 l=0.15 nf=4 ad=0.8816 as=1.3224 pd=7.24 ps=10.86
XA1p ma ta vdd vdd sky130_fd_pr__pfet_01v8 w=13.92 l=0.15 nf=4 ad=2.0184 as=3.0276 pd=15.08 ps=22.62
XB1n mb tb vss vss sky130_fd_pr__nfet_01v8 w=6.08 l=0.15 nf=4 ad=0.8816 as=1.3224 pd=7.24 ps=10.86
XB1p mb tb vdd vdd sky130_fd_pr__pfet_01v8 w=13.92 l=0.15 nf=4 ad=2.0184 as=3.0276 pd=15.08 ps=22.62
XA2n y ma vss vss sky130_fd_pr__nfet_01v8 w=8.24 l=0.15 nf=8 ad=1.1948 as=1.4935 pd=10.56 ps=13.2
XA2p y ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.4375 pd=32.32 ps=40.4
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
