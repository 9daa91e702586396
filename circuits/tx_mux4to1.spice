* tx_mux4to1: 4:1 mux of the quarter-rate lane on the four 750 MHz phases (SKY130, 1.8 V).
* Two in the lane: main (a = m0..m3) and post (a = p0..p3). Ports: a0 a1 a2 a3 c0 c90 c180 c270
* y yb vdd vss.
*
* Topology (static CMOS, 46 transistors)
*  - Window i is c_(i-1) AND c_i (c270 with c0, c0 with c90, c90 with c180, c180 with c270):
*    one UI, 1/4 of the clock period, in which stream a_i drives y. It opens when c_i rises and
*    closes when c_(i-1) falls. Input a_i must be stable through its window (tx_mux16to4 retimes
*    each stream so that it is).
*  - NAND3 n_i = NAND(c_(i-1), c_i, a_i) per window, then y = NAND4(n0..n3) = a of the open
*    window. In the NAND3's NMOS stack the closing phase c_(i-1) is next to n_i, the opening
*    phase c_i in the middle and the data a_i, which settles earliest, at the bottom: when the
*    window closes, the top device turns off and the PMOS charges n_i alone; with the opening
*    phase next to n_i (the first cut) the PMOS also charged the stack's middle node through the
*    still-on top device, and y's falling edges came 19.5 ps after its rising ones at ss
*    (docs/failures/mux-window-falling-late.md).
*  - The NAND4 pull-down is four series stacks in parallel, each with the inputs in another
*    order, so that every n_i has one stack in which it is next to the output: the four windows
*    see the same pull-down delay and the hand-overs between windows are symmetric.
*  - yb = NOT y, one small inverter from y, one gate later than y: a port for a differential
*    user, left unloaded in the lane (the predriver makes both polarities). It replaces the
*    first cut's yb copy (input inverters, four NAND3 and a NAND4 at a third of the y path's
*    size on the complements), which added about 26.9 fF to every phase.
*
* Sizes and why (L = 0.15 um; junctions ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nf = 2
* fingers sharing the drain)
*  - NAND4 PMOS 7.6 um (nf = 2) each, NMOS 2.7 um per device (four in series, four stacks):
*    y drives the tx_predrv input (3 / 7.5 um, about 17 fF), its own drains and 15.8 fF of the
*    layout's wire. The PMOS sets the rising edge, the four-high stack the falling one.
*  - NAND3 NMOS 2.5 um (three in series), PMOS 2 um: each n_i drives one gate of each of the
*    four NAND4 stacks and one NAND4 PMOS (4 x 2.7 + 7.6 um of gate) and 11.0 fF of wire. The
*    NAND3's clock devices are the phases' load, so they are kept small: a phase drives 9 um of
*    gate (two NAND3, each 2.5 + 2 um) and 8.7 fF of wire in each mux.
*  - THE LIMITING SIZES: the four widths together set the window duty-cycle distortion, the mean
*    rising minus the mean falling crossing of y in each window (row mux_window_dcd, at most
*    10 ps). The rising output goes through the NAND3's NMOS stack and the NAND4's PMOS, the
*    falling one through the NAND3's PMOS and the four-high stack, so a PMOS-to-NMOS strength
*    change between corners moves the two paths apart; and the phases' own source (a kit
*    clkinv_4 in the bench, tx_clkbuf in the lane) rises and falls at different speeds, the
*    other way round at ss than at ff (the bench's deck on a scratch copy with the first cut's
*    sizes and the closing phase on top, schematic: from the source edge to the phase's vdd/2
*    crossing, rising 47 / falling 54 ps at ss, 36 / 30 ps at ff), which spreads the figure
*    across the corners by about twice that. A lighter clock load shrinks that spread
*    (the small NAND3); the NAND4 stack at 2.7 um and the PMOS at 7.6 um centre it. Sized on the
*    bench (benches/mux_windows, through a scratch copy of its deck with the sizes swept, not
*    kept), first on the schematic and then on the extracted layout, whose wire on y and the
*    n_i moved the figure by about -20 ps at ss.
*
* Clock load (a phase, one mux): two NAND3 gates (2.5 + 2 um each) and 8.7 fF of wire
* (extracted); the two muxes of the lane put twice that on each tx_clkbuf output. Measured pin
* loads (gates and wire, charge per rising edge over vdd) are in the Layout section.
*
* Layout (layout/tx_mux4to1.py, klayout.db with the primitives of layout/draw.py; make layout,
* make extract): drc, lvs, pex and lef pass, and lvs catches the planted slip
* tests/faults/layout_clock_phase_slip.patch (`signoff run signoff/tx_mux4to1.toml -j 2` at
* 30b3231: SIGNOFF PASS).
*  - Floorplan: 23.3 x 15.7 um (368 um2). Four window slices of 5 um side by side, each with its
*    NAND3 (three poly columns shared by its NMOS and PMOS), its NAND4 stack and its NAND4 PMOS,
*    drawn alike (one drawing; only the vias down from the tracks differ), then the yb inverter
*    and the y pin. Bottom to top: the vss rail on its p-tap; the NMOS row with a y track over
*    it (the stacks' drains); the channel: a vss shield, the tracks n0..n3, a shield, the clock
*    tracks c0 c90 c180 c270, a shield, the a_i pads; the PMOS row in the n-well with the second
*    y track over it (the PMOS drains); the vdd rail on its n-tap. The two y tracks join at the
*    right end.
*  - Metals: li and metal1 in the devices and the gates' risers; metal2 for every track and for
*    the pins c0 .. c270 (left end of their tracks), y (right end) and yb; metal3 only for the
*    a_i pins, one over each slice; vdd and vss pins on the metal1 rails (0.8 um).
*  - Clock inputs: each phase is one metal2 track of the same length across the four slices,
*    between neighbours that are still when it switches (a shield, or a phase a UI away), and
*    reaches its two gates (top of window i+1's stack, middle of window i's) through one contact
*    of each of the two rows under the tracks, on risers drawn alike; every NAND3 poly column is
*    the same (7 um from the NMOS row to the PMOS row, contacted 3.75 to 4.3 um from the NMOS;
*    about 2.2 kohm end to end at the kit's nominal 48 ohm per square, which the
*    capacitance-only extraction does not carry). Each n_i likewise reaches one NAND4 gate of
*    each stack position on its own track.
*  - Current density: the block draws 242 uA on average at ff (217 at ss, 230 at tt; extracted,
*    bench mux_windows at a6187e3), so each rail carries at most 0.3 mA per um of its 0.8 um, against the
*    rule of tx_sst_half's layout (1 mA per um on metal1 and metal2, 0.15 mA a via cut). The
*    edges' peaks (an estimate: y's 40 fF or so charged in about 50 ps, about 1.4 mA for a few
*    tens of ps) pass through one device's 0.23 um metal1 strip and the 0.32 um y track; their
*    average is part of the figure above.
*  - Extracted capacitance (Magic, capacitance only; build/layout/tx_mux4to1.extracted.spice):
*    the wire of each net, the sum of its capacitances to every other net: c0 8.67, c90 8.75,
*    c180 8.74, c270 8.74 fF; a0 2.01, a1 2.00, a2 2.00, a3 2.06 fF; n0 10.94, n1 10.94,
*    n2 10.96, n3 10.97 fF; y 15.81 fF; yb 1.45 fF (94.2 fF in all, signoff's wiring_fF).
*    The pins' loads, gates and wire, as the bench's drivers charge them (charge per rising
*    edge over vdd; extracted, tt / ss / ff): c0 17.53 / 17.46 / 17.68 fF, c90 17.69 / 17.58 /
*    17.88, c180 17.46 / 17.40 / 17.61, c270 17.32 / 17.28 / 17.46; a0 8.15 / 7.75 / 8.38,
*    a1 6.95 / 6.84 / 7.29, a2 8.15 / 7.74 / 8.39, a3 7.06 / 7.01 / 7.41 fF (a1 and a3 change
*    one UI before their window, a0 and a2 two UI before it).
*    On the schematic (no wire) the same pins carry 8.46 to 8.97 fF (phases) and 5.39 to 5.82
*    fF (data).
*
* Simulated: benches/mux_windows (the block alone: phases from four kit clkinv_4 fed with 40 ps
* edges, PRBS7 on a0..a3 through kit inv_2 launched as tx_mux16to4 launches them, y into one
* tx_predrv input), 256 bits. window_dcd_ps, the largest of the four windows (each window's
* rising minus falling mean crossing, ps, windows 0 / 1 / 2 / 3), extracted:
*   y into the predriver's drawn extraction (build/layout/tx_predrv.extracted.spice of its
*     layout at c1d4960; `signoff run signoff/tx_mux4to1.toml -j 2` at a6187e3): tt 0.37 (0.28
*     / -0.23 / 0.27 / -0.37), ss 1.96 (1.32 / 1.72 / 1.96 / -0.22), ff 2.02 (-1.49 / -2.02 /
*     -1.67 / -1.75); mean delay from the ideal source edge to y's crossing 245 / 314 / 199 ps
*     at tt / ss / ff;
*   y into the predriver's schematic (circuits/tx_predrv.spice, which the bench takes while
*     tx_predrv has no layout here; the same run at 30b3231): tt 0.42, ss 2.02, ff 2.16.
*   Rerun unchanged by the clock changes of tx_clkbuf, tx_div4 and tx_mux16to4 (the bench
*     holds none of them): `signoff run signoff/tx_mux4to1.toml -j 2` at 010e6b8, SIGNOFF PASS,
*     window_dcd_ps tt 0.364, ss 1.956, ff 2.024.
* On the schematic, no wire (`signoff sim signoff/tx_mux4to1.toml mux_windows --corner C
* --schematic` at a6187e3, predriver extracted): tt 11.85, ss 17.43, ff 6.43 ps: the sizes are
* set for the drawn block, whose wire on y and the n_i slows the falling path more than the
* rising one, so the lane must simulate the extraction. No bit error in any run.
* In the lane: this cut is in the lane bench of the clean-clone sign-off run at 93ad9a0 (the
* README's results table), extracted, with tx_clkbuf at its first sizes and the clock
* complements of tx_div4 / tx_mux16to4 still taken from the ckb pins; the lane was not rerun
* after tx_clkbuf's resize and the blocks' own clock splitters. As a load, this block's extraction
* is in benches/clkbuf_load (both muxes on the lane's clock nets). Not simulated with this cut:
* the data-path bench, mismatch, supply noise.
.subckt tx_mux4to1 a0 a1 a2 a3 c0 c90 c180 c270 y yb vdd vss
* window 0: n0 = NAND(c270, c0, a0); c270 (closing) next to n0, a0 at the bottom
XN0t n0 c270 s0a vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN0m s0a c0 s0b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN0d s0b a0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP0t n0 c270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP0m n0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP0d n0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* window 1: n1 = NAND(c0, c90, a1); c0 (closing) next to n1, a1 at the bottom
XN1t n1 c0 s1a vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN1m s1a c90 s1b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN1d s1b a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP1t n1 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1m n1 c90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1d n1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* window 2: n2 = NAND(c90, c180, a2); c90 (closing) next to n2, a2 at the bottom
XN2t n2 c90 s2a vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2m s2a c180 s2b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2d s2b a2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2t n2 c90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2m n2 c180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2d n2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* window 3: n3 = NAND(c180, c270, a3); c180 (closing) next to n3, a3 at the bottom
XN3t n3 c180 s3a vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN3m s3a c270 s3b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN3d s3b a3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP3t n3 c180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3m n3 c270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3d n3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* y = NAND4(n0..n3): four stacks, stack s with n_s next to y, then n_(s+1), n_(s+2), n_(s+3)
XN4_00 y n0 q01 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_01 q01 n1 q02 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_02 q02 n2 q03 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_03 q03 n3 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_10 y n1 q11 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_11 q11 n2 q12 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_12 q12 n3 q13 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_13 q13 n0 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_20 y n2 q21 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_21 q21 n3 q22 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_22 q22 n0 q23 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_23 q23 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_30 y n3 q31 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_31 q31 n0 q32 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_32 q32 n1 q33 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XN4_33 q33 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
XP4_0 y n0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
XP4_1 y n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
XP4_2 y n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
XP4_3 y n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36
* yb = NOT y: one small inverter, unloaded in the lane
XIn yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIp yb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tx_mux4to1
