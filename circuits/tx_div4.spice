* tx_div4: divide-by-four of the 750 MHz phase 0 clock (SKY130, 1.8 V): the 187.5 MHz load clock.
*
* Ports: ck ckb   750 MHz phase 0 (tx_clkbuf 0 y) and its complement (yb)
*        ld ldb   187.5 MHz, 50 % duty, changing just after a rising ck edge; ldb = NOT ld.
*                 ld goes to tx_mux16to4 and to the logic as its clock.
*
* Topology: two-flop Johnson counter on ck, no reset. Flop 1 takes NOT Q2, flop 2 takes Q1;
* ld = Q2. The state sequence (Q1,Q2) at successive rising ck edges is 00 -> 10 -> 11 -> 01 -> 00;
* all four states of two flops lie on the cycle, so any power-up state divides correctly and the
* power-up state only picks the phase of ld. Flops: static TG master-slave (clocked-TG feedback),
* clocked by the ck/ckb pins directly. Output buffers from flop 2's slave storage: ld = NOT q2n,
* ldb = NOT q2 (ldb is one inverter later than ld's input, so it lags ld by ~20-30 ps).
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
* four states at tt, ss and ff (run with these cells on 2026-12-19: ld first rose on ck edge 0, 1,
* 2, 3 for states 10, 00, 01, 11 at every corner).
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
*   with the five flops; `python3 benches/blocks/mux16/mux16_bench.py ss`, schematic, commit of
*   this header), well inside a ck period: the size stays. ldb buffer 0.84/1.68 um for ~13 fF
*   (tx_mux16to4 NOR ~2 fF, 10 fF of wire).
*   THE LIMITING SIZE: the ld buffer (1.5/3.0 um) on the slave node q2n: it sets ld's clock-to-out
*   (~150-200 ps at tt), which only has to stay well inside one ck period.
*   Clock load per ck/ckb pin: 2 flops x 4 TG gates (2.1 um of gate) plus 5 fF of wire: 9 fF at tt.
*   Phase 0's tx_clkbuf also drives the two tx_mux4to1 like the other phases; the lane top puts
*   the same load in dummies on the other seven clock nets (circuits/tx_lane.spice), so every fF
*   here is paid eight times over: keep this load small.
*
* Devices: 44 MOSFETs, 4 MIM wire-load capacitors.
* Simulated (schematic): benches/blocks/mux16/mux16_bench.py (with tx_mux16to4) at tt, ss and ff,
* the .ic lines above for all four states at each corner: ld period 5.33 ns, duty 50.85 / 51.14 /
* 50.57 %, clock-to-out of ld 151-197 / 207-269 / 112-143 ps at tt / ss / ff, clock load 8.9 /
* 10.1 / 7.9 fF a pin; capture_bench.py and benches/blocks/datapath at tt, ss and ff. Not
* simulated: mismatch, power-up without .ic (the state is then whatever the operating point gives;
* any state divides correctly).

.subckt tx_div4 ck ckb ld ldb vdd vss
* flop 1: d = NOT Q2 (q2n_o), flop 2: d = Q1 (q1_o)
XF1 q2n_o ck ckb m1 m1n q1n q1 q1_o q1n_o vdd vss tx_div4_dff
XF2 q1_o  ck ckb m2 m2n q2n q2 q2_o q2n_o vdd vss tx_div4_dff
* output buffers
XLDn ld q2n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDp ld q2n vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLBn ldb q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLBp ldb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* wire loads (cap_mim_m3_1 to vss, ~0.15 fF/um): ld ~130 um to the logic and tx_mux16to4 (20 fF),
* ldb ~70 um to tx_mux16to4 (10 fF), ck/ckb inside the block ~30 um (5 fF)
XCWld ld vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCWldb ldb vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XCWck ck vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XCWckb ckb vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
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
