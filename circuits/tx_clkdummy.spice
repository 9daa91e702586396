* tx_clkdummy: dummy gate load of the lane's clock nets (SKY130, 1.8 V). Ports: a vdd vss.
*
* What it is: the gate load of one input of a tx_mux4to1 NAND3 (one NMOS 4.5 um and one PMOS
*   4 um, L = 0.15 um), the unit from which circuits/tx_lane.spice builds the dummy loads that
*   give every clock phase the same load on y and on yb. Each device is a MOS capacitor: the
*   NMOS gate on a with drain, source and body on vss, the PMOS gate on a with drain, source and
*   body on vdd, so that a sees the same oxide, overlap and channel charge as the real gate
*   (inverted when a is high for the NMOS, when a is low for the PMOS) and the cell draws no
*   current but the charge of a.
* Why this unit: the loads it stands for are gates of the same kind. A tx_mux4to1 puts two NAND3
*   clock gates on each phase (window i's c_i and window i+1's c_(i-90) inputs, n 4.5 / p 4 um
*   each), so two units stand for one mux on a phase; the ck or ckb pin of tx_mux16to4 and of
*   tx_div4 together are about as much charge as three units (29.6 fF at tt, 31.4 fF at ss). A unit also stands for one tx_mux4to1 data input (the same NAND3 sizes) in
*   the block benches of tx_mux16to4.
* Sizes: those of the tx_mux4to1 NAND3 (its header gives the reasons); junctions ad = as =
*   0.29 W, pd = ps = 2 (W + 0.29), as every transistor of the lane.
* Simulated (schematic): `python3 benches/blocks/clk_mux/clock_pin_loads.py tt|ss --mux4-y-only`,
*   charge per rising edge / vdd: 10.0 / 9.9 fF at tt / ss, against 9.4 fF for each of the two
*   NAND3 clock gates that a tx_mux4to1 puts on a phase (18.8 fF a mux) and 10.3 fF for its data
*   input once its yb copy is gone (12.1 fF today with the input inverter, ss); the lane's nets
*   built from it: circuits/tx_lane.spice. Not simulated: mismatch, layout.
.subckt tx_clkdummy a vdd vss
XN vss a vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tx_clkdummy
