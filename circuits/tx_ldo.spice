* tx_ldo: the regulator of the legs' rail vreg in the low-swing mode (additions to the
* specification, section 6; blocks.md, tx_ldo). Schematic only; not drawn.
*
* Ports: en s0 s1 s2 vreg vdd vss. en = 1 regulates; s2..s0 is the swing code s (s0 the LSB):
* vreg nominal 0.40 + 0.05 s V at vdd = 1.8 V. The reference is a fixed fraction of vdd, so the
* rail follows vdd: nominal x 0.95 at ss (1.71 V), x 1.05 at ff (1.89 V). en = 0: vreg pulled to
* vss, no current but leakage (divider, bias, amplifier tail, buffer and bleed open, pass gate
* pulled to vss).
*
* Topology
* - Reference: 36 equal res_high_po_1p41 units (l = 20 um, 4.88 kohm each at tt, 176 kohm in all,
*   10.2 uA) from vdd through a PMOS switch (2 x 4 / 0.15, about 0.2 % of the string) to vss. Tap k
*   = 0..7 sits 8 + k units above vss: (8 + k) / 36 x vdd = 0.40 + 0.05 k V at 1.8 V. Equal units
*   keep the ratio free of the poly heads and of the sheet's corner; 1.41 um wide units for the
*   ratio's mismatch (0.35 / 5 um units gave vref a sigma of 2.63 mV at code 3, these 0.63 mV). A
*   binary tree of static transmission gates (s0, s1, s2; 1 / 0.15 each side) puts the tap on vref,
*   with 0.34 pF MIM (13 x 13 um) at vref: it slows the reference's rise at enable to a few tens of
*   ns (a soft start: without it the rail overshot to 0.75 V at ss, code 3) and holds vref against
*   the input pair's charge when the rail moves (the loaded phase margins rose by about 6 degrees
*   with it).
* - Error amplifier: PMOS lvt input pair (vref on xi1, vreg on xi2; n-well at vdd, whose body effect
*   lifts the tail so that xi2 keeps 0.25 V across it with oa at 1.04 V at ss, code 7), NMOS mirror
*   load, output oa. Lag network oa - 34 kohm (res_high_po) - z - 9.1 pF (MIM) - vss: the full DC
*   gain (loop gain 28 to 37 dB) for the rail's accuracy and, above the network's zero (about 0.5
*   MHz), a flat mid-band gain of gm x 34 kohm, so that the rail's pole (the pass device's gm into
*   the decoupling) is the loop's dominant pole at every load and the loop's crossing rises with the
*   load (0.31 to 0.86 MHz with the legs off, 11 to 31 MHz loaded).
* - Start-up precharge of the lag capacitor (28 units of 12.7 x 12.7 um, 0.326 pF each): 12 units
*   sit on z, which en = 0 holds at vss; 9 units are held at vdd; 1 / 2 / 4 units are held at vdd or
*   at vss as s0 / s1 / s2 is 1 or 0 (tx_ldo_pre). At en's rise transmission gates (4 / 0.15) join
*   them all to z, which starts at (9 + s) / 28 x vdd (0.58 + 0.064 s V at tt), near its operating
*   point at every code (0.52 + 0.07 s V at tt with the idle load), instead of 0 V, from which it
*   had to charge through the 34 kohm (docs/failures/ldo-start-up-lag-capacitor.md).
* - Buffer: PMOS lvt source follower (n-well at vdd) from oa onto the pass gate gp, its current
*   source from vdd. It lifts oa by 0.37 (top) to 0.55 V (bottom), so gp reaches the 1.41 V that ss,
*   code 7 and 7.1 mA need (vdd 1.71 V) while oa stays inside the amplifier's range (about 0.23 to
*   1.04 V over every corner, code and load), and it gives the large pass gate a low-impedance
*   drive.
* - Pass device: NMOS lvt source follower from vdd; its body is tied to vreg (its own p-well over a
*   deep n-well held at vdd). The p-well / deep n-well junction (vreg to vdd, reverse biased) is not
*   in this netlist: sky130_fd_pr__diode_pw2nd_05v5 (which the kit's model file describes as an n+
*   to p-well diode), placed here with 800 um2, first pulled vreg to 1.1 V with no load in the
*   operating point and, in the present netlist, kept the dc bench from finishing in 10 minutes (the
*   diode alone behaves in a sweep); it is left out. Its capacitance, about 0.1 pF to vdd, is small
*   beside the 1 nF decoupling.
* - Bias: vdd - PMOS lvt diode pb (2 x 4 / 1) - res_high_po 125 um (about 125 kohm) - switch - vss:
*   about 9.5 uA at tt. pb feeds the tail (x2) and the buffer (x4). The resistor sets the quiescent
*   current's spread over the corners (85 uA at ss to 155 uA at ff, below).
* - Bleed: res_high_po 13 um (about 14 kohm) with a switch from vreg: vreg / 14 kohm, about 27 to 62
*   uA over the codes and corners. It keeps the pass device's gm, and so the rail's pole, high
*   enough with the legs off for the phase margin there (the crossing must stay above the lag
*   network's zero).
* - Off switches: xoff (vreg, 4 / 0.15), xgoff (gp), xbpu (pb to vdd), xszb (z), the precharge
*   switches.
*
* Sizes and why
* - Pass device 96 x (5 / 0.15) lvt = 480 um, body at vreg: gate 1.41 V at ss, code 7 (0.706 V, 7.1
*   mA); with the body at vss 1200 um were needed for the same gate voltage (scratch sweep of
*   nfet_01v8_lvt in build/). Its gm (about 0.05 S at 2.75 mA, 0.13 S at 7.5 mA) sets the rail's
*   pole with the decoupling.
* - Input pair 4 x (8 / 2) per side at about 9.5 uA a side: l = 2 for the DC gain (gm about 90 uS at
*   ss, code 7, before the bias was cut by 20 %); mirror 16 / 4 in weak inversion so that it keeps
*   its gain with oa at about 0.23 V (legs off, code 0, ss). Tail 4 x (4 / 1) = 2 x bias, buffer
*   source 8 x (4 / 1) = 4 x bias.
* - Buffer 8 x (5 / 0.35) lvt (0.35 um is the lvt PMOS's shortest length) at about 38 uA.
* - Lag network 34 kohm and 9.1 pF: the mid-band gain (a load step's excursion is about 1 / (1 +
*   gain) of the open-loop follower's) against the loaded crossing (PM >= 71 deg idle); the zero low
*   enough for the light-load margin (>= 60.6 deg with the bleed).
* - Decoupling about 1.0 nF: nfet_01v8_lvt MOS capacitor, 11600 x (5 / 2), gate on vreg, source,
*   drain and body at vss: 116000 um2 of gate, 5.5 / 6.6 / 7.3 fF/um2 at 0.40 / 0.55 / 0.75 V (tt,
*   scratch ac deck): 0.64 / 0.77 / 0.85 nF; the kit's model gives it no gate current (0 A printed
*   at 0.38 to 0.79 V); its channel (l = 2) time constant, estimated at about 40 ps, keeps it
*   effective for the pads' 100 ps charge pulses. Over it, in met3 / met4, 128 x cap_mim_m3_1 30 x
*   30 um = 0.233 nF (2.02 fF/um2). Footprint about 0.15 mm2 (the MOS array's gate area x 1.3 for
*   contacts and taps, the MIM in the same footprint; an estimate, not drawn). The lag capacitor
*   adds 0.005 mm2 of MIM.
* - Wire load: vreg's route to the two halves, estimated as two 150 um runs of 10 um met4 (the kit's
*   technology LEF: 8.4 aF/um2 area, 36.7 aF/um edge): 48 fF, doubled for vias and neighbours: 0.1
*   pF, the 7 x 7 um cap_mim_m3_1 xcw. The same route is about 0.7 ohm a branch (0.047 ohm/sq), 2.6
*   mV at 3.75 mA a half: left to the lane top (not in this cell).
*
* Figures (schematic; benches/blocks/ldo/ldo_bench.py on the design-time headers of `make
* headers`; loads: none = legs off, 200 ohm = vreg/200 = PRBS, 100 ohm = vreg/100 = idle)
* - dc (`ldo_bench.py dc C`, codes 0..7, the three loads): vreg within -0.77 .. +1.05 % (tt), -1.03
*   .. +1.32 % (ss), -0.76 .. +0.91 % (ff) of the nominal scaled by vdd / 1.8 V; against the 1.8 V
*   nominal -6.0 .. -3.7 % at ss and +4.2 .. +6.0 % at ff (the reference follows vdd). Quiescent
*   current (vdd current minus the load's): 103 to 125 uA (tt), 85 to 104 (ss), 129 to 155 (ff),
*   rising with the code (the bleed). en = 0: vdd current 8.5 nA (tt), 63 nA (ss), 21 nA (ff); vreg
*   under 8 uV.
* - mismatch (scratch decks under build/: the tt design-time header with MC_MM_SWITCH = 1, seeds
*   1..16, code 3, idle load; not a block-bench test): vreg sigma 1.65 mV (0.30 %), of which vref
*   0.63 mV and the amplifier's offset (vreg - vref) 1.72 mV.
* - loop (`ldo_bench.py loop C --code S`: the loop broken at xi2's gate by 1 MH from vreg and 1 F
*   from the ac source, T = -v(vreg); phase margin light / PRBS / idle, deg): tt s0 62.7 / 82.4 /
*   74.5, s3 64.7 / 81.4 / 73.9, s7 68.7 / 80.8 / 74.5; ss s0 60.6 / 89.8 / 82.7, s3 61.1 / 88.1 /
*   81.3, s7 65.1 / 88.5 / 85.4; ff s0 62.5 / 79.4 / 71.5, s3 64.9 / 78.7 / 71.1, s7 69.0 / 78.2 /
*   71.3. Gain margin >= 14.3 dB (ff, s7, idle). Crossing 0.31 to 0.86 MHz (light), 11.0 to 22.1 MHz
*   (PRBS), 17.0 to 30.9 MHz (idle). DC loop gain 28 to 37 dB.
* - start (`ldo_bench.py start C --code S`, en rising, idle load, to within 2 % of the DC point): s0
*   / s3 / s7: 73 / 73 / 98 ns (tt), 119 / 186 / 289 (ss), 65 / 62 / 69 (ff). vreg overshoots in the
*   first 100 ns: peak 0.56 / 0.68 / 0.78 V (tt), 0.49 / 0.59 / 0.70 (ss), 0.61 / 0.73 / 0.83 (ff):
*   the pass device charges the decoupling faster than the loop turns round.
*   docs/plots/ldo_start_ss.png (ss, code 3).
* - step (`ldo_bench.py step C --code S`, idle 100 ohm -> PRBS 200 ohm plus 0.15 pC pulses at 1.5
*   GHz, vreg peak-to-peak over 145 ns): s0 / s3 / s7: 10.5 / 12.5 / 15.5 mV (tt), 12.7 / 15.0 /
*   18.4 (ss), 9.5 / 11.3 / 14.0 (ff). docs/plots/ldo_step_ss.png (ss, code 3).
* - zout (`ldo_bench.py zout C`, code 3, idle load): |Zout| 0.16 ohm at 1 kHz (tt), peak 5.5 ohm at
*   37 MHz (tt), 6.8 at 28 MHz (ss), 4.8 at 43 MHz (ff); 0.11 ohm at 1.5 GHz.
* - psrr (`ldo_bench.py psrr C`, code 3, idle load): vreg / vdd -10.3 dB from 1 kHz to about 1 MHz
*   at every corner, the divider's own ratio (11 / 36: the rail follows vdd by design), -12 to -13.5
*   dB at 10 MHz, -19 to -22 dB at 100 MHz, -51 to -53 dB at 1.5 GHz (the decoupling).
* - Each run costs 1 to 21 CPU s (its BENCH line). Not run: a vdd ramp, the rail with the real legs
*   (the bench ls_driver's).
*
.subckt tx_ldo_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tx_ldo_inv

.subckt tx_ldo_tg a y c cb vdd vss
xn a c y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a cb y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tx_ldo_tg

.subckt tx_ldo_tgw a y c cb vdd vss
xn a c y vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a cb y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tx_ldo_tgw

* precharge of one code-weighted part c of the lag capacitor: while en = 0 (eni low) c is held at
* vdd if the code bit b is 1 and at vss if it is 0; while en = 1 c is joined to z
.subckt tx_ldo_pre c b eni z vdd vss
xib eni enb vdd vss tx_ldo_inv
* NAND(enb, b): low (PMOS on) when en = 0 and b = 1
xna1 pg enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2 pg b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna3 pg enb na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna4 na b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(eni, b): high (NMOS on) when en = 0 and b = 0
xno1 no eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno2 ng b no vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno3 ng eni vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno4 ng b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu c pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd c ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg c z eni enb vdd vss tx_ldo_tgw
.ends tx_ldo_pre

.subckt tx_ldo en s0 s1 s2 vreg vdd vss
* enable and code inverters
xie0 en enb vdd vss tx_ldo_inv
xie1 enb eni vdd vss tx_ldo_inv
xis0 s0 s0b vdd vss tx_ldo_inv
xis1 s1 s1b vdd vss tx_ldo_inv
xis2 s2 s2b vdd vss tx_ldo_inv
* reference divider of vdd, switched at the top
xdsw dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xr0 rd1 vss vss sky130_fd_pr__res_high_po_1p41 l=20
xr1 rd2 rd1 vss sky130_fd_pr__res_high_po_1p41 l=20
xr2 rd3 rd2 vss sky130_fd_pr__res_high_po_1p41 l=20
xr3 rd4 rd3 vss sky130_fd_pr__res_high_po_1p41 l=20
xr4 rd5 rd4 vss sky130_fd_pr__res_high_po_1p41 l=20
xr5 rd6 rd5 vss sky130_fd_pr__res_high_po_1p41 l=20
xr6 rd7 rd6 vss sky130_fd_pr__res_high_po_1p41 l=20
xr7 t0 rd7 vss sky130_fd_pr__res_high_po_1p41 l=20
xr8 t1 t0 vss sky130_fd_pr__res_high_po_1p41 l=20
xr9 t2 t1 vss sky130_fd_pr__res_high_po_1p41 l=20
xr10 t3 t2 vss sky130_fd_pr__res_high_po_1p41 l=20
xr11 t4 t3 vss sky130_fd_pr__res_high_po_1p41 l=20
xr12 t5 t4 vss sky130_fd_pr__res_high_po_1p41 l=20
xr13 t6 t5 vss sky130_fd_pr__res_high_po_1p41 l=20
xr14 t7 t6 vss sky130_fd_pr__res_high_po_1p41 l=20
xr15 rd16 t7 vss sky130_fd_pr__res_high_po_1p41 l=20
xr16 rd17 rd16 vss sky130_fd_pr__res_high_po_1p41 l=20
xr17 rd18 rd17 vss sky130_fd_pr__res_high_po_1p41 l=20
xr18 rd19 rd18 vss sky130_fd_pr__res_high_po_1p41 l=20
xr19 rd20 rd19 vss sky130_fd_pr__res_high_po_1p41 l=20
xr20 rd21 rd20 vss sky130_fd_pr__res_high_po_1p41 l=20
xr21 rd22 rd21 vss sky130_fd_pr__res_high_po_1p41 l=20
xr22 rd23 rd22 vss sky130_fd_pr__res_high_po_1p41 l=20
xr23 rd24 rd23 vss sky130_fd_pr__res_high_po_1p41 l=20
xr24 rd25 rd24 vss sky130_fd_pr__res_high_po_1p41 l=20
xr25 rd26 rd25 vss sky130_fd_pr__res_high_po_1p41 l=20
xr26 rd27 rd26 vss sky130_fd_pr__res_high_po_1p41 l=20
xr27 rd28 rd27 vss sky130_fd_pr__res_high_po_1p41 l=20
xr28 rd29 rd28 vss sky130_fd_pr__res_high_po_1p41 l=20
xr29 rd30 rd29 vss sky130_fd_pr__res_high_po_1p41 l=20
xr30 rd31 rd30 vss sky130_fd_pr__res_high_po_1p41 l=20
xr31 rd32 rd31 vss sky130_fd_pr__res_high_po_1p41 l=20
xr32 rd33 rd32 vss sky130_fd_pr__res_high_po_1p41 l=20
xr33 rd34 rd33 vss sky130_fd_pr__res_high_po_1p41 l=20
xr34 rd35 rd34 vss sky130_fd_pr__res_high_po_1p41 l=20
xr35 dtop rd35 vss sky130_fd_pr__res_high_po_1p41 l=20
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
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* bias branch
xbp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xbr pb bs vss sky130_fd_pr__res_high_po_0p35 l=125
xbs bs eni vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpu pb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* error amplifier: PMOS lvt pair, NMOS mirror
xt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xi1 d1 vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xi2 oa vreg tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xm1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 oa d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrz oa z vss sky130_fd_pr__res_high_po_0p35 l=33
* lag capacitor in 28 units of 12.7 x 12.7 um: 12 on z, 9 precharged to vdd, 1 / 2 / 4 precharged
* to vdd or vss by s0 / s1 / s2 while en = 0, all joined to z while en = 1
xczz z vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 m=12
xszb z enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcza za vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 m=9
xsza za eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgz za z eni enb vdd vss tx_ldo_tgw
xcz0 zc0 vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 m=1
xcz1 zc1 vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 m=2
xcz2 zc2 vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 m=4
xpc0 zc0 s0 eni z vdd vss tx_ldo_pre
xpc1 zc1 s1 eni z vdd vss tx_ldo_pre
xpc2 zc2 s2 eni z vdd vss tx_ldo_pre
* buffer: PMOS lvt source follower (level shift up) into the pass gate
xcs gp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
xsf vss oa gp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
xgoff gp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass device, body tied to vreg (own p-well over deep n-well at vdd)
xpass vdd gp vreg vreg sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96
* bleed and off switch
xbl vreg bls vss sky130_fd_pr__res_high_po_0p35 l=13
xbls bls eni vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff vreg enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling (MOS capacitor under MIM in the same footprint) and the estimated wire load of
* vreg's route to the two halves
xcdn vss vreg vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=11600
xcdm vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=128
xcw vreg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends tx_ldo
