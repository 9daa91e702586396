* tx_predrv: inverter predriver of one 3 Gb/s stream (SKY130, 1.8 V): y = a, yb = NOT a.
* One for the main stream, one for the post stream. Ports: a y yb vdd vss.
*
* Topology (18 transistors)
*  - input inverter i1 (n1 = NOT a): the only load on a (about 17 fF on tx_mux4to1's output);
*  - y path: n1 -> i2 -> i3 -> i4 -> y, four inversions in all, a taper of about 3 a stage;
*  - yb path: n1 -> always-on transmission gate -> i3b -> i4b -> yb, three inversions; the gate
*    stands in for i2 with about its delay, so that y and yb leave one stage apart in logic but
*    level in time;
*  - a weak cross-coupled inverter pair between y and yb pulls the two edges together.
*
* Sizes and why (L = 0.15 um; junctions ad = as = 0.29 W for one finger, shared drains for nf > 1)
*  - i4, i4b (NMOS 16 um nf = 4, PMOS 42 um nf = 10): each output drives the 32 legs of one
*    tx_sst_half (an AOI22 input of 1.68 + 4 um in each leg, about 300 fF with the leg's wiring)
*    plus the 30 fF column wire estimate that tx_sst_half carries: a fan-out of about 3.5 from i4.
*    PMOS / NMOS = 2.6 levels the rise and fall at tt. THE LIMITING SIZE: i4 and i4b set the edge
*    at the legs' AOI inputs and most of the block's power.
*  - i3 (6 / 15 um), i2 (2 / 5 um): taper of about 3. i3b 6 / 13 um, and the transmission gate
*    NMOS 1.5 / PMOS 4 um: with i3b at 6 / 15 um and the gate at 2 / 4 um (the first sizes) yb fell
*    14 to 17 ps before y rose while it rose level with y's fall (the gate's NMOS passes the
*    falling n1 faster than i2's PMOS makes the rising n2), and half of that reached the pads as
*    duty-cycle distortion: with the clocks, both 4:1 muxes, both predrivers, both halves and the
*    long channel (benches/blocks/datapath/datapath_bench.py ss, 12 words) the main yb's
*    rising-data and falling-data delays differed by 17 ps more than the mux output's did, y's by
*    4 ps. A smaller gate NMOS delays the falling t1; a smaller i3b PMOS moves i3b's threshold down
*    and slows its rising output, which delays yb's falling edge and advances its rising one. The
*    pair (1.5 um, 13 um) was fitted on a scratch deck (this cell driven through a 1 / 2 um
*    inverter, two tx_sst_half as loads, not kept) to y - yb skews of -3.0 / +1.2 ps (rising /
*    falling data) at ss, +3.7 / -2.8 at tt, +2.9 / +2.5 at ff (first sizes: +12.6 / -1.0,
*    +15.6 / -4.0, +11.6 / +2.3 ps). In the data-path bench the yb path now adds +2 ps at ss and
*    -6 ps at tt to the duty-cycle distortion of its input (first sizes: -17 and -20 ps).
*  - i1 (3 / 7.5 um): it drives i2 and, through the transmission gate, i3b (about 30 um of gate).
*    A small i1 (1 / 2 um in the first cut) made its rising edge slow and the stream's rising
*    edges leave 25 to 50 ps before its falling ones (duty-cycle distortion of the differential
*    output: docs/failures/lane-duty-cycle-distortion.md).
*  - cross-coupled pair 2 / 4 um: about an eighth of i4, enough to pull y and yb within a few
*    ps of each other without slowing either edge much.
* The sizes were scaled up by about 1.6 with the legs' AOI22 (docs/failures/lane-slow-corner-
* jitter.md). At the near end, in the data-path bench (schematic, long channel, post 8, codes of
* the sign-off run), the differential duty-cycle distortion is -13.9 ps at ss (20 words), -2.2 ps
* at tt and +1.9 ps at ff (12 words); with the first sizes and tx_mux16to4's first clock input:
* -24.6, -8.6 and -2.7 ps (docs/failures/lane-slow-corner-window.md).
* Wire: the output columns' wire is carried by tx_sst_half (m and p columns); the input comes
*   from the adjacent tx_mux4to1.
* Simulated: benches/blocks/datapath/datapath_bench.py at tt, ss and ff; the scratch deck above.
*   Not simulated with these sizes: the whole lane (benches/lane). Not simulated: mismatch,
*   supply noise, extracted layout.
.subckt tx_predrv a y yb vdd vss
* input inverter: n1 = NOT a (input capacitance of a: this stage only)
xi1n n1 a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xi1p n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
* y path: n1 -> i2 -> i3 -> i4 -> y (y = a)
xi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xi3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xi3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24
xi4n y n3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=10 ad=2.32 as=2.784 pd=18.9 ps=22.68
xi4p y n3 vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88
* yb path: n1 -> always-on transmission gate (delay of one inverter) -> i3b -> i4b -> yb (yb = NOT a)
xtgn n1 vdd t1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.585 as=0.585 pd=3.78 ps=3.78
xtgp n1 vss t1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.56 as=1.56 pd=8.78 ps=8.78
xi3bn n3b t1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xi3bp n3b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.16 ps=21.24
xi4bn yb n3b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=10 ad=2.32 as=2.784 pd=18.9 ps=22.68
xi4bp yb n3b vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88
* weak cross-coupled inverters between y and yb align the two edges
xix1n yb y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xix1p yb y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xix2n y yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xix2p y yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tx_predrv
