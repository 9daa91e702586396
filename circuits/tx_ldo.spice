* tx_ldo: the regulator of the legs' rail vreg in the low-swing mode (additions to the
* specification, section 6; blocks.md, tx_ldo).
*
* Ports: en s0 s1 s2 vreg vdd vss. en = 1 regulates; s2..s0 the swing code s (s0 the LSB):
* vreg nominal 0.40 + 0.05 s V at vdd = 1.8 V (the reference is a fixed fraction of vdd, so the
* rail scales with vdd: 0.95 x nominal at 1.71 V, 1.05 x at 1.89 V). en = 0: vreg pulled to vss,
* no current but leakage.
*
* STATE: first working version (DC verified at tt/ss/ff; dynamics being refined, figures below
* are from this version's runs and say so). Schematic only; not drawn.
*
* Topology
* - Reference: 36 equal res_high_po_0p35 units (l = 5 um, about 5.9 kohm each, 214 kohm in all,
*   8.4 uA at tt) from vdd through a PMOS switch (on when en = 1) to vss; tap k (k = 0..7) sits
*   8 + k units above vss, i.e. (8 + k)/36 x vdd = 0.40 + 0.05 k V at 1.8 V. Equal units keep the
*   ratio free of the poly heads' resistance and of the sheet corner. A binary tree of static
*   transmission gates (s0, then s1, then s2) picks the tap onto vref (1 pF MIM at vref against
*   the error amplifier's gate charge kicked in by rail steps).
* - Error amplifier: PMOS lvt input pair (vref on xi1, vreg on xi2, n-well at vdd), NMOS mirror
*   load; output oa. A series res_high_po (about 17 kohm) and 14.5 pF MIM from oa to vss form a
*   lag network: full gain (about 35 dB loop gain) at DC for the rail's accuracy, a mid-band gain
*   of gm x 17 kohm (about 3) above its zero (about 0.65 MHz), so that the rail's own pole (the
*   pass device's gm into the 1 nF decoupling) is the dominant pole at every load.
* - Buffer: PMOS lvt source follower (n-well at vdd) from oa onto the pass gate gp, its current
*   source from vdd; it shifts oa up by 0.37 to 0.55 V so that gp reaches 1.41 V at ss with the
*   amplifier's output still 0.25 V below the pair's tail (the headroom problem at ss, code 7,
*   7.5 mA).
* - Pass device: NMOS lvt source follower from vdd, body tied to vreg (its own p-well over a deep
*   n-well held at vdd; the p-well/deep-n-well junction is not in this netlist).
* - Bias: one branch vdd - PMOS lvt diode (pb) - res_high_po 37.7 kohm - NMOS lvt diode (bx) -
*   enable switch: about 11.6 uA at tt. pb feeds the tail (2x) and the buffer (4x); bx the bleed
*   (3x) from vreg, which keeps the pass device's gm (so the rail's pole) up with the legs off.
* - Off (en = 0): divider switch off, bias branch open and pb pulled to vdd (tail, buffer current
*   source off), bleed switch off, pass gate pulled to vss, vreg pulled to vss by an NMOS.
*
* Sizes and why (this version)
* - Pass device 96 x (5 / 0.15) lvt = 480 um, body at vreg: at ss, code 7 (0.71 V) and 7.1 mA its
*   gate sits at 1.41 V (vdd 1.71 V); without the body tie 1200 um were needed for the same gate
*   voltage (scratch sweep of nfet_01v8_lvt, build/ldo/dev).
* - Input pair 4 x (8 / 2) per side: l = 2 for the DC gain, w for gm at about 11 uA a side.
* - Mirror 16 / 4: weak inversion, so its output still holds gain with oa down at 0.23 V
*   (light load, code 0).
* - Tail 4 x (4 / 1), buffer current source 8 x (4 / 1), bias diode 2 x (4 / 1): ratios 2 and 4.
* - Buffer 8 x (5 / 0.35) lvt (0.35 um is the lvt PMOS's shortest length): its gm (about
*   0.3 to 0.5 mS) sets the pass gate's pole well above the loop's crossing.
* - Decoupling 550 x cap_mim_m3_1 30 x 30 um = 1.0 nF, 0.495 mm2 (2.02 fF/um2 measured).
* - Transmission gates 0.42 / 0.15 each side: the tap carries no current.
*
* Verified in this version (block bench benches/blocks/ldo/ldo_bench.py on the design-time
* headers, schematic):
* - dc, every corner, codes 0..7, loads none / 200 / 100 ohm: vreg within -0.92 % .. +1.54 % of
*   the nominal scaled by vdd/1.8 V (ss), -0.68 .. +1.22 % (tt), -0.64 .. +1.11 % (ff); against
*   the 1.8 V nominal -5.9 .. -3.5 % at ss and +3.5 .. +6.2 % at ff (the reference follows vdd).
*   Quiescent current 120 to 124 uA (tt), 97 to 102 (ss), 163 to 168 (ff). en = 0: vreg 7.5 uV,
*   vdd current 47 nA (ss), 5.9 nA (tt), 11 nA (ff).
*
.subckt tx_ldo_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tx_ldo_inv

.subckt tx_ldo_tg a y c cb vdd vss
xn a c y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a cb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tx_ldo_tg

.subckt tx_ldo en s0 s1 s2 vreg vdd vss
* enable and code inverters
xie0 en enb vdd vss tx_ldo_inv
xie1 enb eni vdd vss tx_ldo_inv
xis0 s0 s0b vdd vss tx_ldo_inv
xis1 s1 s1b vdd vss tx_ldo_inv
xis2 s2 s2b vdd vss tx_ldo_inv
* reference divider of vdd, switched at the top
xdsw dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xr0 rd1 vss vss sky130_fd_pr__res_high_po_0p35 l=5
xr1 rd2 rd1 vss sky130_fd_pr__res_high_po_0p35 l=5
xr2 rd3 rd2 vss sky130_fd_pr__res_high_po_0p35 l=5
xr3 rd4 rd3 vss sky130_fd_pr__res_high_po_0p35 l=5
xr4 rd5 rd4 vss sky130_fd_pr__res_high_po_0p35 l=5
xr5 rd6 rd5 vss sky130_fd_pr__res_high_po_0p35 l=5
xr6 rd7 rd6 vss sky130_fd_pr__res_high_po_0p35 l=5
xr7 t0 rd7 vss sky130_fd_pr__res_high_po_0p35 l=5
xr8 t1 t0 vss sky130_fd_pr__res_high_po_0p35 l=5
xr9 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=5
xr10 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=5
xr11 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=5
xr12 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=5
xr13 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=5
xr14 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=5
xr15 rd16 t7 vss sky130_fd_pr__res_high_po_0p35 l=5
xr16 rd17 rd16 vss sky130_fd_pr__res_high_po_0p35 l=5
xr17 rd18 rd17 vss sky130_fd_pr__res_high_po_0p35 l=5
xr18 rd19 rd18 vss sky130_fd_pr__res_high_po_0p35 l=5
xr19 rd20 rd19 vss sky130_fd_pr__res_high_po_0p35 l=5
xr20 rd21 rd20 vss sky130_fd_pr__res_high_po_0p35 l=5
xr21 rd22 rd21 vss sky130_fd_pr__res_high_po_0p35 l=5
xr22 rd23 rd22 vss sky130_fd_pr__res_high_po_0p35 l=5
xr23 rd24 rd23 vss sky130_fd_pr__res_high_po_0p35 l=5
xr24 rd25 rd24 vss sky130_fd_pr__res_high_po_0p35 l=5
xr25 rd26 rd25 vss sky130_fd_pr__res_high_po_0p35 l=5
xr26 rd27 rd26 vss sky130_fd_pr__res_high_po_0p35 l=5
xr27 rd28 rd27 vss sky130_fd_pr__res_high_po_0p35 l=5
xr28 rd29 rd28 vss sky130_fd_pr__res_high_po_0p35 l=5
xr29 rd30 rd29 vss sky130_fd_pr__res_high_po_0p35 l=5
xr30 rd31 rd30 vss sky130_fd_pr__res_high_po_0p35 l=5
xr31 rd32 rd31 vss sky130_fd_pr__res_high_po_0p35 l=5
xr32 rd33 rd32 vss sky130_fd_pr__res_high_po_0p35 l=5
xr33 rd34 rd33 vss sky130_fd_pr__res_high_po_0p35 l=5
xr34 rd35 rd34 vss sky130_fd_pr__res_high_po_0p35 l=5
xr35 dtop rd35 vss sky130_fd_pr__res_high_po_0p35 l=5
* tap select tree
xg00 t0 m01 s0b s0 vdd vss tx_ldo_tg
xg01 t1 m01 s0 s0b vdd vss tx_ldo_tg
xg02 t2 m23 s0b s0 vdd vss tx_ldo_tg
xg03 t3 m23 s0 s0b vdd vss tx_ldo_tg
xg04 t4 m45 s0b s0 vdd vss tx_ldo_tg
xg05 t5 m45 s0 s0b vdd vss tx_ldo_tg
xg06 t6 m67 s0b s0 vdd vss tx_ldo_tg
xg07 t7 m67 s0 s0b vdd vss tx_ldo_tg
xg10 m01 n03 s1b s1 vdd vss tx_ldo_tg
xg11 m23 n03 s1 s1b vdd vss tx_ldo_tg
xg12 m45 n47 s1b s1 vdd vss tx_ldo_tg
xg13 m67 n47 s1 s1b vdd vss tx_ldo_tg
xg20 n03 vref s2b s2 vdd vss tx_ldo_tg
xg21 n47 vref s2 s2b vdd vss tx_ldo_tg
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
* bias branch
xbp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xbr pb bx vss sky130_fd_pr__res_high_po_0p35 l=36
xbn bx bx bs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs bs eni vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpu pb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* error amplifier: PMOS lvt pair, NMOS mirror
xt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xi1 d1 vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xi2 oa vreg tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xm1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 oa d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrz oa z vss sky130_fd_pr__res_high_po_0p35 l=16
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
* buffer: PMOS lvt source follower (level shift up) into the pass gate
xcs gp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
xsf vss oa gp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
xgoff gp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass device, body tied to vreg (own p-well over deep n-well at vdd)
xpass vdd gp vreg vreg sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
*xdpw vreg vdd sky130_fd_pr__diode_pw2nd_05v5 area=800 perim=120
* bleed and off switch
xbl vreg bx bls vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
xbls bls eni vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
xoff vreg enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling
xcd vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550
.ends tx_ldo
