* tx_clkdummy: dummy gate load of the lane's clock nets (SKY130, 1.8 V). Ports: a vdd vss.
*
* What it is: the gate load of one clock input of a tx_mux4to1 NAND3 (one NMOS 2.5 um and one
*   PMOS 2 um, L = 0.15 um), the unit from which circuits/tx_lane.spice builds the dummy loads
*   that give every clock phase the same load on y and on yb. Each device is a MOS capacitor: the
*   NMOS gate on a with drain, source and body on vss, the PMOS gate on a with drain, source and
*   body on vdd, so that a sees the same oxide, overlap and channel charge as the real gate
*   (inverted when a is high for the NMOS, when a is low for the PMOS) and the cell draws no
*   current but the charge of a.
* Why this unit: the loads it stands for are gates of the same kind: a tx_mux4to1 puts two NAND3
*   clock gates on each phase, plus its drawn clock track (17.5 fF a pin extracted, 3.5 units);
*   the ck or ckb pins of tx_mux16to4 and tx_div4 together were 29.6 fF at tt, 31.4 fF at ss
*   (6 units) before those blocks made their clock complements from their own ck; tx_mux16to4's
*   ck pin is now 28.1 fF at tt alone (20.7 fF before), about 7 units with tx_div4's (the
*   clock-net paragraph of circuits/tx_lane.spice gives the counts on each net, 68 cells in all).
* Sizes: those of the tx_mux4to1 NAND3 clock devices (its header gives the reasons); junctions
*   ad = as = 0.29 W, pd = ps = 2 (W + 0.29), as every transistor of the lane.
* Simulated (schematic): `python3 benches/blocks/clk_mux/clock_pin_loads.py tt|ss`, charge per
*   rising edge / vdd: 5.32 / 5.28 fF at tt / ss. Not simulated: mismatch. Not drawn.
.subckt tx_clkdummy a vdd vss
XN vss a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tx_clkdummy
