* tx_mux16to4: CMOS 16:4 latch mux of the quarter-rate SST transmitter lane (SKY130, 1.8 V).
*
* Ports: d0 .. d15  word from the logic. The logic launches each word on the FALLING ld edge,
*                   half an ld period (2.67 ns) before the rising ld edge whose load takes it;
*                   the load edge comes 1.30 to 1.33 ns after ld rises (capture window below).
*        ld ldb     187.5 MHz load clock from tx_div4 and its complement
*        ck ckb     750 MHz phase 0 (tx_clkbuf 0 y) and its complement (yb). Only ck clocks the
*                   block; ckb carries a load only (two MOS capacitors, as tx_clkdummy's), most
*                   of ck's, so that the lane's c0b, with its dummies, stays as loaded as c0
*                   (circuits/tx_lane.spice)
*        m0 .. m3   the four 750 Mb/s main streams (bit 4k+i on mi in the k-th ck cycle after the load)
*        p0 .. p3   the post streams: p0 = m3, p1 = m0, p2 = m1, p3 = m2, separately buffered
*
* Topology
*  - Clock splitter: every clock pair is made here from the ck pin, so that a clock and its
*    complement cross within a few ps of each other. The first cut took the complement from the
*    ckb pin, the lane's c0b: one inversion more than c0 in tx_clkbuf, never sized as c0's
*    complement; at ss its duty error was +55 ps, so ck and ckb were both high for about 55 ps a
*    period at the m1 / m3 flops and 37 ps at the register bank (docs/failures/
*    clock-complement-from-yb.md). Now, from ck:
*      ckf = NOT n1, n1 = NOT ck (two inverters), and ckfb = NOT n2, n2 = ck through an always-on
*        transmission gate (the stage that stands for n1's inverter), with a cross-coupled
*        inverter pair between ckf and ckfb: the earliest pair, for the m1 / m3 retiming flops
*        and two small inverters nr, nrb only;
*      ckr = NOT nrb (nrb = NOT ckf) and ckrb = NOT nr (nr = NOT ckfb), with their own pair: the
*        m0 / m2 retiming flops, the ldd and r3d flops and the register bank's inverters;
*      ckl = NOT ckrb and cklb = NOT ckr, with their own pair: the register bank.
*    ckr / ckrb come two stages after ckf / ckfb, ckl / cklb one more: every later pair clocks
*    flops whose data come from flops on an earlier or the same pair, so that each hold margin
*    grows by the pairs' delay (the m1 flop, on ckf, takes r0_1 from the bank, on ckl).
*  - Load pulse: ldd = ld through one flop on ckr/ckrb; lpre = NOR(ldb, ldd) = ld AND NOT ldd,
*    high for one ck period, across the first rising ck edge after ld rises. selb = NOT lpre,
*    sel = NOT selb select the word.
*  - Per stream i (0..3) a 4-stage shift register R0..R3 (nets r0_i .. r3_i), clocked on ck
*    through the local clock buffer (ckl = NOT ckrb, cklb = NOT ckr):
*    R_k (k = 0..2) takes d(4k+i) when sel = 1, else R_(k+1) (transmission-gate 2:1 mux);
*    R3 takes d(12+i) on every edge (no mux: what it holds between loads is shifted out only after
*    the next load has overwritten R0..R2).
*  - Retiming: stream pair (m_i, p_(i+1)) must hold still while phase c_i is high (windows i and
*    i+1 of tx_mux4to1), so it may change anywhere while c_i is low. m0 and m2 change on the edge
*    at which their phase falls (ckb rising for m0, ck rising for m2): their margin is the
*    clock-to-out, and a later output helps them. m1 and m3 change one UI before their phase rises
*    (ck rising for m1, ckb rising for m3): their margin is one UI less the clock-to-out. So:
*      m0: flop on ckrb of r0_0                    -> m0 changes just after ck falls (ckrb rises)
*      m1: flop on ckf of r0_1                     -> m1 changes just after ck rises
*      m2: flop on ckr of r0_2                     -> m2 changes just after ck rises
*      m3: flop on ckfb of r3d; r3d = r0_3 through a flop on ckr
*    m1's and m3's margin is one UI less their clock-to-out from ck, the splitter's first pair
*    included: that pair is kept light and early for them.
*    Each retiming flop has two output inverters from its slave node: one drives mi, the other
*    the post copy (p1 from the m0 flop, p2 from m1, p3 from m2, p0 from m3).
*  - Timing (t_L = load edge, T = 1.333 ns, UI = T/4): in the cycle starting at t_L + (k+1) T,
*    windows 0,1,2,3 of tx_mux4to1 see d(4k+0), d(4k+1), d(4k+2), d(4k+3) on m0..m3; the first
*    window carrying d0 starts at t_L + T (4 UI after the load edge).
*  - Flops: static transmission-gate master-slave, positive edge, clocked-TG feedback (no ratioed
*    fights), both clock phases from the splitter (no local inverters in the flop).
*
* Sizes (all L = 0.15 um; junctions ad=as=W*0.29, pd=ps=2*(W+0.29))
*  - Clock splitter (sized on a scratch copy of this file on a 50 % clock with about c0's edge, then
*    checked in the lane's clock net by the clkbuf_load bench; the figures under Simulated):
*    n1 inverter n 2.0 / p 4.7 um and the transmission gate n 2.0 / p 2.0 um (ck's load);
*    ckf / ckfb inverters n 2.5 / p 5.0 um, their pair n 1.2 / p 2.8 um; nr / nrb n 0.84 / p 2.0;
*    ckr / ckrb n 2.5 / p 6.0 um, their pair n 1.5 / p 3.5 um. THE LIMITING SIZES: each pair's p/n
*    ratio, which sets how long both stay above (overlap) or below (underlap) vdd/2 at an edge,
*    and the transmission gate against n1's inverter, which sets which of the two lags; and the
*    first pair's delay, which m1 and m3 pay out of their margin. On the scratch deck at ss: with
*    the first stage at n 1.5 / p 3.5 um, ckf / ckfb at p 4.8 um and a pair of n 0.84 / p 2 um
*    left both high for 13 ps; p 4.2 um and a pair of n 1.2 / p 2.8 um for 5 ps, the pair costing
*    ckf about 12 ps of delay; the first stage at n 2.0 / p 4.7 um, ckf / ckfb at n 2.5 / p 5.3 um
*    and nr / nrb at n 0.84 / p 2.0 um took 18 ps off ckf's delay for about 5 fF more on ck, and
*    left both high for 10.85 ps at ss in the clkbuf_load bench: p 5.0 um.
*    ckb's load: n 6.5 / p 8.0 um of MOS capacitor and 2 fF of wire, 19.4 fF against ck's 28.2 fF
*    at tt (the lane's dummies on c0b make up the rest).
*    Only phase 0 drives the ck pin, so the lane top gives the other phases the same load in
*    dummies (circuits/tx_lane.spice): this load is paid on all eight clock nets.
*  - Register flop tx_mux16to4_dff: every device 0.42 um (pMOS of forward inverters 0.84 um).
*    Its clock-to-q only has to fit in one ck period (1.333 ns) less the mux and setup.
*  - Retiming flop tx_mux16to4_dffr: master inverter 3.0/6.0 um and slave TG 2.0 (n) / 4.0 (p) um
*    charge the slave node s1, which carries the two output inverters 3.0/6.0 um; each output
*    drives about 35 fF: the 20 fF route estimate placed here, the tx_mux4to1 data input it feeds
*    and its own drain (about 3 fF). That input is 12.1 fF at ss (its NAND3 data gate, n 4.5 /
*    p 4 um, and its input inverter to the yb path) and 10.3 fF once the mux's yb copy is one
*    inverter from y (`python3 benches/blocks/clk_mux/clock_pin_loads.py ss --mux4-y-only`,
*    schematic); the first cut took it as about 5 fF. With the real input (mux16_bench.py, one
*    tx_clkdummy on each output: the NAND3 gate alone, 9.9 fF) the outputs come 8 ps later at ss
*    than with a 5 fF kit NAND3 input, and m1/m3 stayed at 166 ps, under the 200 ps they may take,
*    with the first cut's clocking from the pins (now 264.7 / 297.9 ps at ss with the splitter's
*    delay: Simulated below), so the sizes stayed. The other latch devices are 0.42 um. Sized in
*    a one-flop sweep (scratch deck, not kept) for clock-to-out under 200 ps at ss from its
*    clock: 0.84/0.84/1.0 um gave ~200 ps at tt.
*  - Local clock inverters n 2.0 / p 4.9 um for 17 register flops (~29 um of TG gate) plus 20 fF of
*    wire, their pair n 0.84 / p 2.0 um (with a pair of n 1.5 / p 3.5 um, p 5.0 um left both low
*    for 11 ps at tt and p 5.3 um both high for 9 ps at ss; the stronger pair also drew more
*    power in its fights).
*  - Load NOR 0.42 (n) / 1.26 (p, series); sel/selb inverters 0.84/1.68 um for 24 TG gates
*    plus 15 fF of wire each.
*
* Wire loads (estimates, sky130_fd_pr__cap_mim_m3_1 to vss, ~0.15 fF/um of metal1/metal2):
*    m0..m3, p0..p3: 20 fF each (route to tx_mux4to1, ~130 um, as design.md gives; the lane must
*    not add it again);
*    ckl, cklb: 20 fF each (local clock spine over 17 flops, ~130 um);
*    sel, selb: 15 fF each (~100 um over 12 muxes); ckr, ckrb: 8 fF each (~50 um to the flops);
*    ckf, ckfb: 2 fF each (~10 um to the m1 / m3 flops); ck, ckb from the pins to the splitter
*    and the load: 2 fF each (~10 um).
*
* Clock load per pin (charge per rising edge / vdd, `python3 benches/blocks/clk_mux/
* clock_pin_loads.py tt`, schematic): ck 28.15 fF, ckb 19.37 fF at tt; 29.42 / 20.10 fF at ss
* (mux16_bench.py ss); the first cut's clocking from the pins: 20.7 / 21.3 fF on ck at tt / ss.
* Clock pairs in the lane's clock net (benches/clkbuf_load: this block and tx_div4 on the lane
* top's c0 / c0b from the extracted tx_clkbuf, a 50 % source, tx_mux4to1 extracted; `signoff sim
* signoff/tx_clkbuf.toml clkbuf_load --corner C` at ea2975c, repeated in `signoff run
* signoff/tx_clkbuf.toml -j 2`): the longest time a period that a pair is both above vdd/2
* (overlap) / both below it (underlap), ps, and c0's rising crossing to the pair's (its delay):
*        ckf / ckfb            ckr / ckrb            ckl / cklb
*   tt   3.10 / 5.90, 88 ps     0 / 7.45, 207 ps      0 / 7.60, 294 ps
*   ss   8.70 / 4.20, 113 ps    0 / 6.15, 267 ps      7.65 / 0.25, 380 ps
*   ff   1.90 / 4.55, 68 ps     0 / 4.15, 163 ps      0 / 6.85, 233 ps
* (at most 10 ps asked for).
* From the first cut's clocking (m1 / m3 on the pins, m0 / m2 one inverter after them), not rerun
* with the splitter, which delays m1's and m3's clock by the ckf delay above and so takes as much
* from their margin (m0's and m2's clocks come later too, which adds to theirs):
* Retiming margins (benches/blocks/datapath/datapath_bench.py CORNER, 12 words, schematic; the
* smallest over the run, m0 hold / m1 setup / m2 hold / m3 setup, ps; first cut in brackets):
*   ss 213 / 173 / 194 / 162 (150 / 168 / 144 / 153)
*   ss 225 / 166 / 200 / 155 with the lane top's clock loads and the real tx_mux4to1 on every
*      stream (`datapath_bench.py ss --words 20 --post 8`, commit b3f28b3, tx_sst_half extracted)
*   tt 153 / 212 / 154 / 216 (102 / 209 / 118 / 212)
*   ff 116 / 240 / 125 / 248 ( 77 / 237 /  96 / 246)
*
* From the first cut's clocking, not rerun: the capture window of the input registers, relative to
* the rising ld edge at the pins
* (benches/blocks/mux16/capture_bench.py CORNER, schematic, 10 ps grid; each word all ones or all
* zeros toggling once at a swept time; the window is where d must hold still, the union of
* rising and falling data; setup edge: still taken as the new word with at most 10 % more
* clock-to-q; hold edge: the old word kept):
*        load edge         window (d stable)     setup / hold time (rising; falling data)
*   tt   1.311-1.325 ns    1.117 to 1.231 ns     200 / -100 ps; 145 / -85 ps
*   ss   1.295-1.312 ns    1.011 to 1.178 ns     295 / -145 ps; 201 / -121 ps
*   ff   1.318-1.331 ns    1.177 to 1.256 ns     147 /  -67 ps; 105 / -65 ps
* A word launched on the falling ld edge before the load has 3.68 ns at ss to arrive (3.78 at tt,
* 3.84 at ff); the word launched on the falling edge after the load cannot come too early.
* Least noise margin: r0_1 (and r0_2) dip to 67 % (72 %) of vdd at tt, 74 % (77 %) at ss, each
* time the m1 (m2) retiming flop's master opens onto them: the register's 0.42/0.84 um output
* inverter shares charge with that master's 3.0/6.0 um inverter through its input gate. They
* recover within the half period and no bench saw an error (capture_bench.py, mux16_bench.py,
* datapath_bench.py with the first cut's clocking; mux16_bench.py at ss with this one), but a
* larger register output stage for R0 would widen this margin; not done.
*
* Devices: 494 MOSFETs, 18 MIM wire-load capacitors.
* With its next stages as they now are (`python3 benches/blocks/mux16/mux16_bench.py ss`: each m/p
* into two tx_clkdummy, ld into one kit inv_2 as the logic's clock buffer, ck / ckb from the bench's
* own kit-device splitter with 60 fF on each; schematic, at 79645eb): clock-to-out (max) m0 / m1 /
* m2 / m3 445.0 / 264.7 / 423.0 / 297.9 ps, least slack 66.7 ps (m3 and p0 before their window; m1
* 68.7 ps), no window sample error in 638 samples, ck / ckb loads 29.4 / 20.1 fF; energy 0.45
* pJ/bit (1.36 mW). The bench's own check that m1, m3, p0 and p2 change within 200 ps of ck FAILS
* (297.9 ps): their clock now comes through the splitter's first pair (114 ps after c0 at ss in
* the lane's net, above) where the first cut clocked them from the pins (then 237.9 / 163.3 /
* 225.1 / 166.2 ps and 170.0 ps of slack, the bench's first-cut run). The slack check (at least 50
* ps) passes. docs/failures/clock-complement-from-yb.md gives the trade.
* At tt (`mux16_bench.py tt`, schematic, at ea2975c): least slack 132.2 ps (m1 before its window;
* 210.0 ps in the first cut), clock-to-out of m1 / m3 / p0 / p2 up to 201.2 ps (the same check
* fails by 1.2 ps), no window sample error, ck / ckb 28.14 / 19.37 fF, power 1363.7 uW (0.45
* pJ/bit), against 1432.2 uW with the stronger bank pair (79645eb) and 917.6 uW in the first cut
* (the same bench on a copy of the first cut's files): the splitter's nodes and its pairs' fights,
* about 180 fF switched at 750 MHz more than the first cut.
* Simulated (schematic, ngspice): with this clocking, the clkbuf_load bench (above) at tt, ss and
* ff and mux16_bench.py at ss. From the first cut's clocking only, not rerun: mux16_bench.py at
* tt and ff, run_all.sh (the ld phase check for all four power-up states of tx_div4 at each
* corner), capture_bench.py at tt, ss and ff (the capture window above: the register bank's clock
* now comes about 150 ps later after c0 at ss, which moves that window by as much),
* benches/blocks/datapath/datapath_bench.py (the margins above). Not simulated: mismatch, layout
* parasitics beyond the wire estimates above, supply noise; the lane bench with this clocking.

.subckt tx_mux16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ld ldb ck ckb
+ m0 m1 m2 m3 p0 p1 p2 p3 vdd vss

* ---- clock splitter: every clock pair is made here from the ck pin alone (header); ckb only
* carries a load about ck's, so that the lane's phase 0 and its complement net stay balanced
* n1 = NOT ck; n2 = ck through an always-on transmission gate (the stage that matches n1's inverter)
XC1n n1 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1p n1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
XCTn n2 vdd ck vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCTp n2 vss ck vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ckf follows ck (NOT n1), ckfb is its complement (NOT n2), pulled together by a cross-coupled
* pair: the m1 / m3 retiming flops (which must change within one UI of ck's rising edge) and the
* small inverters nr, nrb only, so that this pair stays early
XCFn ckf n1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCFp ckf n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCFBn ckfb n2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCFBp ckfb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKF1n ckfb ckf vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XKF1p ckfb ckf vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XKF2n ckf ckfb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XKF2p ckf ckfb vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* nr = NOT ckfb, nrb = NOT ckf; ckr = NOT nrb follows ck, ckrb = NOT nr, with their own pair:
* m0, m2, ldd and r3d, and the register bank's inverters
XNRn nr ckfb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRp nr ckfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRBn nrb ckf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRBp nrb ckf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCRn ckr nrb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCRp ckr nrb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCRBn ckrb nr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCRBp ckrb nr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKR1n ckrb ckr vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKR1p ckrb ckr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XKR2n ckr ckrb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKR2p ckr ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ---- local clock buffer for the register bank: ckl follows ck (NOT ckrb), cklb = NOT ckr, with
* its own cross-coupled pair
XCKLn ckl ckrb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKLp ckl ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38
XCKBn cklb ckr vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKBp cklb ckr vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38
XKL1n cklb ckl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKL1p cklb ckl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKL2n ckl cklb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKL2p ckl cklb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCWckl ckl vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWcklb cklb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* ---- the ckb pin: a load only (MOS capacitors, gates on ckb, as tx_clkdummy), sized to ck's load
XBDn vss ckb vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XBDp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire: pins to the splitter ~10 um (2 fF each), the split clocks to the flops ~50 um (8 fF)
XCWck ck vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWckb ckb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWckf ckf vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWckfb ckfb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWckr ckr vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XCWckrb ckrb vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* ---- load pulse: lpre = NOR(ldb, ldd) = ld AND NOT ldd
XLDD ld ldd ckr ckrb vdd vss tx_mux16to4_dff
XNRn1 lpre ldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRn2 lpre ldd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRp1 nrx ldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNRp2 lpre ldd nrx vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSBn selb lpre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBp selb lpre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSLn sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSLp sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCWsel sel vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
XCWselb selb vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59

* ---- shift registers: stream i, stage k; mux x<k>_<i> = sel ? d(4k+i) : r<k+1>_<i>
* stream 0
XMA00 x0_0 d0  sel selb vdd vss tx_mux16to4_tg
XMB00 x0_0 r1_0 selb sel vdd vss tx_mux16to4_tg
XR00 x0_0 r0_0 ckl cklb vdd vss tx_mux16to4_dff
XMA10 x1_0 d4  sel selb vdd vss tx_mux16to4_tg
XMB10 x1_0 r2_0 selb sel vdd vss tx_mux16to4_tg
XR10 x1_0 r1_0 ckl cklb vdd vss tx_mux16to4_dff
XMA20 x2_0 d8  sel selb vdd vss tx_mux16to4_tg
XMB20 x2_0 r3_0 selb sel vdd vss tx_mux16to4_tg
XR20 x2_0 r2_0 ckl cklb vdd vss tx_mux16to4_dff
XR30 d12 r3_0 ckl cklb vdd vss tx_mux16to4_dff
* stream 1
XMA01 x0_1 d1  sel selb vdd vss tx_mux16to4_tg
XMB01 x0_1 r1_1 selb sel vdd vss tx_mux16to4_tg
XR01 x0_1 r0_1 ckl cklb vdd vss tx_mux16to4_dff
XMA11 x1_1 d5  sel selb vdd vss tx_mux16to4_tg
XMB11 x1_1 r2_1 selb sel vdd vss tx_mux16to4_tg
XR11 x1_1 r1_1 ckl cklb vdd vss tx_mux16to4_dff
XMA21 x2_1 d9  sel selb vdd vss tx_mux16to4_tg
XMB21 x2_1 r3_1 selb sel vdd vss tx_mux16to4_tg
XR21 x2_1 r2_1 ckl cklb vdd vss tx_mux16to4_dff
XR31 d13 r3_1 ckl cklb vdd vss tx_mux16to4_dff
* stream 2
XMA02 x0_2 d2  sel selb vdd vss tx_mux16to4_tg
XMB02 x0_2 r1_2 selb sel vdd vss tx_mux16to4_tg
XR02 x0_2 r0_2 ckl cklb vdd vss tx_mux16to4_dff
XMA12 x1_2 d6  sel selb vdd vss tx_mux16to4_tg
XMB12 x1_2 r2_2 selb sel vdd vss tx_mux16to4_tg
XR12 x1_2 r1_2 ckl cklb vdd vss tx_mux16to4_dff
XMA22 x2_2 d10 sel selb vdd vss tx_mux16to4_tg
XMB22 x2_2 r3_2 selb sel vdd vss tx_mux16to4_tg
XR22 x2_2 r2_2 ckl cklb vdd vss tx_mux16to4_dff
XR32 d14 r3_2 ckl cklb vdd vss tx_mux16to4_dff
* stream 3
XMA03 x0_3 d3  sel selb vdd vss tx_mux16to4_tg
XMB03 x0_3 r1_3 selb sel vdd vss tx_mux16to4_tg
XR03 x0_3 r0_3 ckl cklb vdd vss tx_mux16to4_dff
XMA13 x1_3 d7  sel selb vdd vss tx_mux16to4_tg
XMB13 x1_3 r2_3 selb sel vdd vss tx_mux16to4_tg
XR13 x1_3 r1_3 ckl cklb vdd vss tx_mux16to4_dff
XMA23 x2_3 d11 sel selb vdd vss tx_mux16to4_tg
XMB23 x2_3 r3_3 selb sel vdd vss tx_mux16to4_tg
XR23 x2_3 r2_3 ckl cklb vdd vss tx_mux16to4_dff
XR33 d15 r3_3 ckl cklb vdd vss tx_mux16to4_dff

* ---- retiming: m0, m2 (and r3d) on the buffered clocks ckr/ckrb, m1, m3 on the light first pair
* ckf/ckfb (header: m0/m2 gain hold margin from the later clock, m1/m3 keep what setup margin the
* first pair's delay leaves them); outputs: m first,
* then the post copy
XRM0 r0_0 m0 p1 ckrb ckr vdd vss tx_mux16to4_dffr
XRM1 r0_1 m1 p2 ckf ckfb vdd vss tx_mux16to4_dffr
XRM2 r0_2 m2 p3 ckr ckrb vdd vss tx_mux16to4_dffr
XR3D r0_3 r3d ckr ckrb vdd vss tx_mux16to4_dff
XRM3 r3d m3 p0 ckfb ckf vdd vss tx_mux16to4_dffr

* ---- output wire loads (route to tx_mux4to1, 20 fF each)
XCWm0 m0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWm1 m1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWm2 m2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWm3 m3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWp0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWp2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWp3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends tx_mux16to4

* Transmission gate a <-> b, on when en = 1 (enb = NOT en); 0.42/0.42 um
.subckt tx_mux16to4_tg b a en enb vdd vss
XTn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tx_mux16to4_tg

* Register flop: static TG master-slave, captures d on the rising edge of clk (clkb = NOT clk).
* Master (m1 = d, m2 = NOT d) transparent while clk = 0, slave (s1 = NOT d, s2 = d) while clk = 1;
* each latch holds through a feedback inverter and a clocked TG. q = NOT s1 (output inverter).
.subckt tx_mux16to4_dff d q clk clkb vdd vss
XTIn d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIp d clk m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIn m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIp m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFn mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFp mf m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMn mf clk m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMp mf clkb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSn m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSp m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIn s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIp s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSFn sf s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFp sf s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTFn sf clkb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTFp sf clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQn q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQp q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tx_mux16to4_dff

* Retiming flop: the same latch pair, faster master inverter and slave TG, and two output
* inverters from the slave node s1: m = NOT s1 = captured d, p = the same bit, buffered apart.
.subckt tx_mux16to4_dffr d m p clk clkb vdd vss
XTIn d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIp d clk m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIn m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIp m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFn mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFp mf m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMn mf clk m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMp mf clkb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSn m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSp m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSIn s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIp s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSFn sf s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFp sf s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTFn sf clkb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTFp sf clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOMn m s1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOMp m s1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOPn p s1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOPp p s1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends tx_mux16to4_dffr
