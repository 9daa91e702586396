* tx_predrv: inverter predriver of one 3 Gb/s stream, y = a, yb = NOT a (header being written)
.subckt tx_predrv a y yb vdd vss
* input inverter: n1 = NOT a (input capacitance of a: this stage only)
xi1n n1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* y path: n1 -> i2 -> i3 -> i4 -> y (y = a)
xi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xi3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xi4n y n3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xi4p y n3 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=6 ad=3.77 as=5.0267 pd=27.74 ps=36.9867
* yb path: n1 -> always-on transmission gate (delay of one inverter) -> i3b -> i4b -> yb (yb = NOT a)
xtgn n1 vdd t1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtgp n1 vss t1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi3bn n3b t1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3bp n3b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xi4bn yb n3b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xi4bp yb n3b vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=6 ad=3.77 as=5.0267 pd=27.74 ps=36.9867
* weak cross-coupled inverters between y and yb align the two edges
xix1n yb y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xix1p yb y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xix2n y yb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xix2p y yb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tx_predrv
