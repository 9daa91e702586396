* tx_div4: divide-by-four of the 750 MHz phase 0 clock (SKY130, 1.8 V): the 187.5 MHz load clock.
*
* Ports: ck ckb   750 MHz phase 0 (tx_clkbuf 0 y) and its complement (yb). Only ck clocks the
*                 block; ckb carries a load only (two MOS capacitors, as tx_clkdummy's), about
*                 ck's, so that the lane's c0b stays as loaded as c0 (circuits/tx_lane.spice).
*        ld ldb   187.5 MHz, 50 % duty, changing just after a rising ck edge; ldb = NOT ld.
*                 ld goes to tx_mux16to4 and to the logic as its clock.
*
* Topology: two-flop Johnson counter on ck, no reset. Flop 1 takes NOT Q2, flop 2 takes Q1;
* ld = Q2. The state sequence (Q1,Q2) at successive rising ck edges is 00 -> 10 -> 11 -> 01 -> 00;
* all four states of two flops lie on the cycle, so any power-up state divides correctly and the
* power-up state only picks the phase of ld. Flops: static TG master-slave (clocked-TG feedback),
* clocked by ckt and its complement ckc, both made here from ck by a clock splitter: ckt = NOT n1,
* n1 = NOT ck (two inverters); ckc = NOT n2, n2 = ck through an always-on transmission gate (the
* stage that stands for n1's inverter), and a cross-coupled inverter pair between ckt and ckc
* that pulls their crossings together. The first cut clocked the flops with ck and ckb directly:
* ckb was the lane's c0b, one inversion more than c0 in tx_clkbuf and never sized as c0's
* complement; at ss its duty error was +55 ps, so ck and ckb were both high for about 55 ps a
* period (docs/failures/clock-complement-from-yb.md). Output buffers from flop 2's slave storage:
* ld = NOT q2n, ldb = NOT q2 (ldb is one inverter later than ld's input, so it lags ld by ~20-30
* ps).
*
* STATE NETS (for .ic; all are nets of this cell, probe as v(XDIV.net)):
*   q1  q1n   flop 1 slave storage: Q1 and NOT Q1 (q1n is the slave TG node, q1 its inverter)
*   q2  q2n   flop 2 slave storage: Q2 and NOT Q2
*   m1  m1n   flop 1 master storage: the captured d1 (= NOT Q2 while ck is low) and its complement
*   m2  m2n   flop 2 master storage: d2 (= Q1 while ck is low) and its complement
* A bench that starts with ck LOW sets the slave nets to the state and the master nets to the
* next state's inputs, e.g. for (Q1,Q2) = (1,0), so that ld rises on the FIRST rising ck edge:
*   .ic v(xdiv.q1)={vdd} v(xdiv.q1n)=0 v(xdiv.q2)=0 v(xdiv.q2n)={vdd}
*   .ic v(xdiv.m1)={vdd} v(xdiv.m1n)=0 v(xdiv.m2)={vdd} v(xdiv.m2n)=0
* (state 00: ld rises on the 2nd edge; 01: 3rd; 11: 4th). With ck HIGH at t = 0 the master nets
* must equal the slave state instead (the slave is transparent; not simulated).
* benches/blocks/mux16/run_all.sh checks that these lines fix the phase of ld without uic, for all
* four states at tt, ss and ff (run with the first cut's clocking on 2026-12-19: ld first rose on
* ck edge 0, 1, 2, 3 for states 10, 00, 01, 11 at every corner; not rerun with the splitter but
* for state 10 at ss, mux16_bench.py at 79645eb: edge 0). The .ic nets are unchanged.
*
* Sizes (L = 0.15 um; junctions ad=as=W*0.29, pd=ps=2*(W+0.29)):
*   flop: input TG and both feedback inverters/TGs 0.42 um; master inverter 0.84/1.68, slave TG
*   0.84/0.84 and slave inverter 0.84/1.68 um, because the slave nodes also carry the ld/ldb
*   buffers; q/qn inverters (the Johnson feedback) 0.42/0.84 um.
*   ld buffer 1.5/3.0 um for about 27 fF: tx_mux16to4's ld pin (~2 fF, one flop's input gate),
*   the logic's clock input (its clock buffer, one kit sky130_fd_sc_hd__inv_2 in the lane bench
*   and in mux16_bench.py, 4.5 fF in the kit's typical Liberty) and 20 fF of route estimated here
*   (~130 um to the logic and tx_mux16to4); the first cut guessed five logic flop clock pins
*   (~9 fF) for the logic. With the inverter, ld's clock-to-out is 202-263 ps at ss (207-269 ps
*   with the five flops; `python3 benches/blocks/mux16/mux16_bench.py ss`, schematic, the first
*   cut's clocking from the pins), well inside a ck period: the size stays. ldb buffer 0.84/1.68
*   um for ~13 fF
*   (tx_mux16to4 NOR ~2 fF, 10 fF of wire).
*   THE LIMITING SIZE: the ld buffer (1.5/3.0 um) on the slave node q2n: it sets ld's clock-to-out
*   (~150-200 ps at tt), which only has to stay well inside one ck period.
*   Clock splitter (two flops, 2 x 2.1 um of TG gate on each of ckt and ckc, and 5 fF of wire):
*   n1 inverter n 0.42 / p 1.0 and the transmission gate n 0.52 / p 0.52 um, which match each
*   other's delay into the second stage; ckt and ckc inverters n 0.84 / p 1.75 um; cross-coupled
*   pair n 0.42 / p 0.84 um. THE LIMITING SIZES of the overlap: the transmission gate (0.42 um
*   left the ckc path 7 ps later than ckt at ss, 0.64 um 6 ps earlier; scratch deck, not kept)
*   and the p/n ratio of the ckt/ckc inverters and of the pair, which set how long both stay
*   above (overlap) or below (underlap) vdd/2 at an edge. A pair as strong as the drivers (n 0.84
*   / p 1.68 um, with p 2.0 um drivers) kept the same overlap but its fights drew more power
*   (figures under Simulated).
*   ckb's load: n 2.3 / p 3.5 um of MOS capacitor and 2 fF of wire, for about ck's load.
*   Clock load of the pins (charge per rising edge / vdd, `python3 benches/blocks/clk_mux/
*   clock_pin_loads.py tt`, schematic): see the figures under Simulated.
*   Phase 0's tx_clkbuf also drives the two tx_mux4to1 like the other phases; the lane top puts
*   the same load in dummies on the other seven clock nets (circuits/tx_lane.spice), so every fF
*   here is paid eight times over: keep this load small.
*
* Devices: 58 MOSFETs, 6 MIM wire-load capacitors.
* Simulated (this cut, schematic, in the lane's clock net: `signoff sim signoff/tx_clkbuf.toml
* clkbuf_load --corner C`, which puts this block and tx_mux16to4 on the c0 / c0b of the lane
* top driven by the extracted tx_clkbuf from a 50 % source; tx_mux4to1 extracted): the longest
* time a period that ckt and ckc are both above vdd/2 (overlap) / both below it (underlap):
*   tt 0 / 2.85 ps, ss 7.15 / 0 ps, ff 0 / 6.50 ps (at most 10 ps asked for; at ea2975c,
* repeated in `signoff run signoff/tx_clkbuf.toml -j 2`); c0 to ckt's rising crossing 119 / 163
* / 90 ps at tt / ss / ff (the same runs: the
* splitter's delay, which ld's clock-to-out now carries on top of the flop's: ld 387-448 ps,
* ldb 425-489 ps after the bench's ck at ss in `python3 benches/blocks/mux16/mux16_bench.py ss`,
* schematic, at 79645eb, ld period 5.33 ns, duty 51.14 %, ld first up on ck edge 0 from state 10).
* Clock pin loads (mux16_bench.py, schematic, charge per rising edge / vdd): ck 9.84 / 11.04 fF,
* ckb 9.28 / 10.07 fF at tt (ea2975c) / ss (79645eb, the pair then n 0.84 / p 1.68 um); 8.9 /
* 10.1 fF on ck in the first cut. At tt (`python3 benches/blocks/mux16/mux16_bench.py
* tt`, schematic, at ea2975c): ld 264-308 ps after the bench's ck, no window sample error, ck / ckb
* loads 9.84 / 9.28 fF, power 156.7 uW (0.05 pJ/bit), against 195.5 uW with the strong pair
* (79645eb) and 64.3 uW in the first cut (the same bench on a copy of the first cut's files): the
* splitter's own nodes and its pair's fights, about 38 fF switched at 750 MHz more than the
* first cut.
* From the first cut (ck / ckb on the flops directly), not rerun with the splitter:
* benches/blocks/mux16/mux16_bench.py (with tx_mux16to4) at tt and ff (ss above),
* the .ic lines above for all four states at each corner: ld period 5.33 ns, duty 50.85 / 51.14 /
* 50.57 %, clock-to-out of ld 151-197 / 207-269 / 112-143 ps at tt / ss / ff (from ck; the
* splitter's delay above now adds to them), capture_bench.py and
* benches/blocks/datapath at tt, ss and ff. Not simulated: mismatch, power-up without .ic (the
* state is then whatever the operating point gives; any state divides correctly).

.subckt tx_div4 ck ckb ld ldb vdd vss
* flop 1: d = NOT Q2 (q2n_o), flop 2: d = Q1 (q1_o)
XF1 q2n_o ckt ckc m1 m1n q1n q1 q1_o q1n_o vdd vss tx_div4_dff
XF2 q1_o  ckt ckc m2 m2n q2n q2 q2_o q2n_o vdd vss tx_div4_dff
* clock splitter (header): n1 = NOT ck, n2 = ck through an always-on transmission gate;
* ckt = NOT n1 follows ck, ckc = NOT n2 is its complement, pulled together by a cross-coupled pair
XK1n n1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1p n1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTn n2 vdd ck vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XKTp n2 vss ck vdd sky130_fd_pr__pfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XK2n ckt n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2p ckt n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XK3n ckc n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK3p ckc n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XKX1n ckc ckt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKX1p ckc ckt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKX2n ckt ckc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKX2p ckt ckc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the ckb pin: a load only (MOS capacitors, gates on ckb, as tx_clkdummy), sized to ck's load
XBDn vss ckb vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XBDp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* output buffers
XLDn ld q2n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDp ld q2n vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLBn ldb q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLBp ldb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* wire loads (cap_mim_m3_1 to vss, ~0.15 fF/um): ld ~130 um to the logic and tx_mux16to4 (20 fF),
* ldb ~70 um to tx_mux16to4 (10 fF), ck/ckb from the pins to the splitter and the load ~10 um
* (2 fF each), ckt/ckc from the splitter to the two flops ~30 um (5 fF each)
XCWld ld vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWldb ldb vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XCWck ck vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWckb ckb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCWckt ckt vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCWckc ckc vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
.ends tx_div4

* Flop: static TG master-slave, captures d on the rising edge of clk (clkb = NOT clk).
* Master: m = d (TG node), mn = NOT m; transparent while clk = 0.
* Slave:  sn = mn = NOT d (TG node), s = NOT sn = Q; transparent while clk = 1.
* Outputs: q = NOT sn = Q, qn = NOT s = NOT Q (small buffers, so no storage node leaves the cell).
.subckt tx_div4_dff d clk clkb m mn sn s q qn vdd vss
XTIn d clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIp d clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIn mn m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIp mn m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMFn mf mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFp mf mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMn mf clk m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTMp mf clkb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTSn mn clk sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTSp mn clkb sn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIn s sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIp s sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSFn sf s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFp sf s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTFn sf clkb sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTFp sf clk sn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQn q sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQp q sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQBn qn s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQBp qn s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tx_div4_dff
