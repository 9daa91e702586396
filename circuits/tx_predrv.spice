* tx_predrv: inverter predriver of one 3 Gb/s stream (SKY130, 1.8 V): y = a, yb = NOT a.
* One for the main stream, one for the post stream. Ports: a y yb vdd vss.
*
* Topology (18 transistors)
*  - input inverter i1 (n1 = NOT a): the only load on a (tx_mux4to1's output);
*  - y path: n1 -> i2 -> i3 -> i4 -> y, four inversions in all, a taper of about 3 a stage;
*  - yb path: n1 -> always-on transmission gate -> i3b -> i4b -> yb, three inversions; the gate
*    stands in for i2 with about its delay, so that y and yb leave one stage apart in logic but
*    level in time;
*  - a weak cross-coupled inverter pair between y and yb pulls the two edges together.
*
* Sizes and why (L = 0.15 um; total widths, nf = the drawn fingers; junctions as drawn: each S/D
* region 0.29 um long (the transmission gate's 0.39), area 0.29 w and perimeter 2 (0.29 + w) for
* a finger of width w, sources at both ends of an even nf)
*  - i4, i4b (NMOS 22.4 um, PMOS 58.8 um, nf = 14): each output drives the 32 legs of one
*    tx_sst_half (a tap-select input of 1.40 + 4 um in each leg, the tri-state leg; the sizes
*    below were set on the AOI22 leg, 1.68 + 4 um, and sign off on the tri-state one) and that half's drawn m bus (129.4 fF
*    extracted with its met4 strip; its resistance, 18.3 ohm from the pin to the far leg, in the
*    bench's deck), about 400 fF, plus this block's own extracted wire: a fan-out of about 3.5
*    from i4. PMOS / NMOS = 2.6 levels the rise and fall at tt. THE LIMITING SIZE: i4 and i4b set
*    the edge at the legs' select inputs (predrv_edge) and most of the block's power. At 16 / 42 um
*    (nf = 10, the sizes before the buses got their met4 strips, with i3 and i3b at nf = 4, i2 at
*    2 / 5 um and the gate at 1.5 / 4 um) the edge on the drawn buses was 89.05 ps at ss and
*    73.83 ps at tt (predrv_load with the drawn mux stage and the bus networks, extracted, at
*    8cfd136's bench), over the row's 80 ps; every stage from i2 on was scaled by about 1.4
*    (i4, i3, i3b) and 1.5 (i2, the gate), i1 kept (the mux's load).
*  - i3 (9 / 22.5 um, nf = 6), i2 (3 / 7.5 um, nf = 2): taper of about 3. i3b 9 / 19.5 um (nf = 6),
*    and the transmission gate NMOS 2.25 / PMOS 6 um: the yb path's pair, gate NMOS and i3b PMOS,
*    was fitted at two thirds of these sizes (i3b 6 / 13 um, gate 1.5 / 4 um; below) and scaled
*    with the rest; its skews on the drawn load now are predrv_load's (Simulated). The fit: with
*    i3b at 6 / 15 um and the gate at 2 / 4 um
*    (the first sizes) yb fell 14 to 17 ps before y rose while it rose level with y's fall (the
*    gate's NMOS passes the falling n1 faster than i2's PMOS makes the rising n2), and half of that
*    reached the pads as duty-cycle distortion: with the clocks, both 4:1 muxes, both predrivers,
*    both halves and the long channel (benches/blocks/datapath/datapath_bench.py ss, 12 words) the
*    main yb's rising-data and falling-data delays differed by 17 ps more than the mux output's
*    did, y's by 4 ps. A smaller gate NMOS delays the falling t1; a smaller i3b PMOS moves i3b's
*    threshold down and slows its rising output, which delays yb's falling edge and advances its
*    rising one. The pair (1.5 um, 13 um) was fitted on a scratch deck (this cell driven through
*    a 1 / 2 um inverter, two tx_sst_half as loads, not kept) to y - yb skews of -3.0 / +1.2 ps
*    (rising / falling data) at ss, +3.7 / -2.8 at tt, +2.9 / +2.5 at ff (first sizes: +12.6 /
*    -1.0, +15.6 / -4.0, +11.6 / +2.3 ps). In the data-path bench the yb path added +2 ps at ss
*    and -6 ps at tt to the duty-cycle distortion of its input (first sizes: -17 and -20 ps).
*  - i1 (3 / 7.5 um, nf = 2): it drives i2 and, through the transmission gate, i3b (about 39 um of
*    gate). A small i1 (1 / 2 um in the first cut) made its rising edge slow and the stream's
*    rising edges leave 25 to 50 ps before its falling ones (duty-cycle distortion of the
*    differential output: docs/failures/lane-duty-cycle-distortion.md).
*  - cross-coupled pair 2 / 4 um: about an eighth of i4, enough to pull y and yb within a few
*    ps of each other without slowing either edge much.
* The sizes before the buses' scaling were scaled up by about 1.6 with the legs' AOI22
* (docs/failures/lane-slow-corner-jitter.md). At those sizes, at the near end, in the data-path
* bench (schematic, long channel, post 8, codes of the sign-off run), the differential duty-cycle
* distortion was -13.9 ps at ss (20 words), -2.2 ps at tt and +1.9 ps at ff (12 words; not rerun
* at these sizes); with the first sizes and tx_mux16to4's first clock input:
* -24.6, -8.6 and -2.7 ps (docs/failures/lane-slow-corner-window.md).
* The pads' common mode (the lane's row cm_tone): the timing of the falling outputs against the
*   rising ones (i3's and i4's PMOS / NMOS) moves the pads' falls against their rises; at tt these
*   sizes already sit where the 3 GHz line is least, and what is left comes from the legs, whose
*   pads rise at a smaller slope than they fall (at ss about half): docs/attempts/cm_tone.md.
* Wire loads: none in this file. The block's own wire comes from its extracted layout
*   (capacitance only); the output columns' wire is tx_sst_half's (its m and p columns, extracted),
*   the route from the adjacent tx_mux4to1 the lane's.
* Layout: layout/tx_predrv.py (klayout.db, `make layout`; build/layout/tx_predrv.gds), 23.13 x
*   29.50 um (682.3 um2 by signoff's lvs). Two rows of stage columns, each column one stage: an
*   NMOS and a PMOS strip of the same number of fingers on shared vertical poly (the transmission
*   gate: one finger each on separate poly, its NMOS gate tied to vdd, its PMOS gate to vss). Row A
*   (bottom, NMOS under PMOS): i1, i2, i3, i4, ix1; row B (top, mirrored about the shared vdd
*   rail and n-well): the transmission gate, i3b, i4b, ix2. In a column the gates meet on a poly
*   bar in the gap, the sources run straight to the rails on met1, the drains go up to a met2 bar
*   over each strip and the two bars meet at a met2 join, which the next column's gate bar reaches
*   through one via; n1 is one met2 line from i1's join up to the transmission gate's input, yb
*   one met2 line from ix1's join to i4b's (placed right above it), y a met3 line from i4's join
*   to ix2's. Rails met1 with their tap bars: vss at the bottom of row A and the top of row B
*   (joined by a met3 strap at the right end), vdd in the middle. Metals li, met1, met2, met3.
*   Pins: a met2 (bottom edge), y met3, yb met2, vdd and vss met1.
*   Current density (tx_sst_half's rule: 1 mA/um on met1 and met2, 2 mA/um on met3, 0.15 mA a via
*   or via2 cut): each output charges about 430 fF by 1.89 V at up to 1.5 GHz (1010...), 1.22 mA
*   on average, 0.61 mA through each of i4's strips; their drains go up through 21 (NMOS) and 49
*   (PMOS) via cuts, the joins are 0.7 um of met2, y's met3 0.7 um with nine via2 cuts at i4's
*   join and three at ix2's. The supplies carry about 3.0 mA at most: vdd rail 3.0 um, each vss
*   rail 1.6 um of met1 (one row each, 1.5 mA), the vss strap 2.0 um of met3 fed by 12 via1 and
*   12 via2 cuts at each rail.
*   Extracted wiring (`make extract` at f16ace1: Magic, capacitance only, build/layout/tx_predrv.
*   extracted.spice; the sum of each net's coupling capacitances): y 25.8 fF, yb 24.7 fF, a 1.7 fF,
*   n1 9.9 fF, n2 6.0 fF, n3 13.9 fF, t1 6.6 fF, n3b 13.0 fF. The input capacitance of a was
*   measured at the earlier sizes only (15.0 fF extracted, a scratch deck at tt, not kept); i1 is
*   unchanged, and i2 and the gate that it drives are 1.5 times as wide.
* Simulated: benches/predrv_load (row predrv_edge: a copy of the drawn tx_mux4to1's output stage
*   (2.7 / 7.6 um) with its extracted output wire as source, both extracted tx_sst_half with their
*   m, p and pad buses as the drawn resistor networks between the legs (layout/busres.py), the
*   post predriver, pads, 100 ohm; the six-bit codes nearest 50 ohm; PRBS7, 127 bits), this block
*   extracted, `signoff run signoff/tx_predrv.toml -j 2` at 4d6162b (SIGNOFF PASS):
*       corner  edge_ps  y rise / fall  yb rise / fall  skew rise / fall  cm_tone_mv  pads fall-rise
*       tt      56.84    56.84 / 50.81  56.55 / 53.69   +4.59 / -4.87     5.81        -6.38 ps
*       ss      70.59    69.08 / 67.01  69.43 / 70.59   -2.59 / +1.03     10.50       -13.41 ps
*       ff      49.02    48.67 / 41.87  49.02 / 44.70   +4.79 / -0.62     2.50        -7.44 ps
*     (edges 20-80 % in ps; skew = y - yb at vdd/2, rising / falling data, in ps; cm_tone_mv the
*     3 GHz line of the pads' common mode on this driver-only deck, the lane's cm_tone measured
*     without the channel; pads fall-rise = pad_dly_diff_ps). The thinnest margin is ss: yb's
*     fall, 9.4 ps under the row's 80 ps. On the same deck the far leg's gate follows the near
*     leg's by 2.16 to 2.20 ps on average (2.35 ps at most; near_far_ps).
*   Earlier runs, at the earlier sizes and not rerun: the 2 / 6 um mux stage copy, five-bit codes
*   doubled and the buses as one node each (213125a: 63.21 / 77.97 / 53.90 ps at tt / ss / ff
*   extracted, 58.77 / 71.48 / 50.23 ps on the schematic); benches/blocks/datapath/datapath_bench.py
*   at tt, ss and ff (before the fingers were drawn); the scratch deck above. Not simulated with
*   these sizes: the schematic alone, the data-path bench, the whole lane (benches/lane). Not
*   simulated: mismatch, supply noise.
.subckt tx_predrv a y yb vdd vss
* input inverter: n1 = NOT a (input capacitance of a: this stage only)
xi1n n1 a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xi1p n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
* y path: n1 -> i2 -> i3 -> i4 -> y (y = a)
xi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
xi3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
xi3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=6 ad=3.2625 as=4.35 pd=24.24 ps=32.32
xi4n y n3 vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=14 ad=3.248 as=3.712 pd=26.46 ps=30.24
xi4p y n3 vdd vdd sky130_fd_pr__pfet_01v8 w=58.8 l=0.15 nf=14 ad=8.526 as=9.744 pd=62.86 ps=71.84
* yb path: n1 -> always-on transmission gate (delay of one inverter) -> i3b -> i4b -> yb (yb = NOT a)
xtgn n1 vdd t1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.8775 as=0.8775 pd=5.28 ps=5.28
xtgp n1 vss t1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=2.34 as=2.34 pd=12.78 ps=12.78
xi3bn n3b t1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
xi3bp n3b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=19.5 l=0.15 nf=6 ad=2.8275 as=3.77 pd=21.24 ps=28.32
xi4bn yb n3b vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=14 ad=3.248 as=3.712 pd=26.46 ps=30.24
xi4bp yb n3b vdd vdd sky130_fd_pr__pfet_01v8 w=58.8 l=0.15 nf=14 ad=8.526 as=9.744 pd=62.86 ps=71.84
* weak cross-coupled inverters between y and yb align the two edges
xix1n yb y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xix1p yb y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xix2n y yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xix2p y yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tx_predrv
