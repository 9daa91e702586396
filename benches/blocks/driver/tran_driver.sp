* tx_sst_half / tx_predrv block bench (2): transient of the driver as wired in the lane.
* Two tx_predrv (main, post) and two tx_sst_half (p half: m = main y, p = post yb -> txp;
* n half: m = main yb, p = post y -> txn), each pad into 50 ohm to vdd/2 (100 ohm differential).
* Data: 3 Gb/s PWL sources with 50 ps edges on a separate bench supply, each through a kit
* sky130_fd_sc_hd__inv_2 and a bench inverter of Wn = 1 um / Wp = 2 um (the strength assumed for the
* tx_mux4to1 output stage) into the predriver input a. The post stream is the main stream one UI later.
* Bits (bit k starts at 0.3 ns + k UI): 000 1010101010101010 11111111 0011011100011110000
* Codes: .param cpu / cpd (0..63, six bits pu0..pu5 / pd0..pd5, bit 0 the half unit; a code that is
* not an integer 0..63 stops the deck with an error); npost legs on the post tap (0 = no
* de-emphasis).
* Prints: pad 20-80 % rise and fall (txp), delay a -> differential zero crossing, y/yb skew of the
* main predriver (both edges), supply energy (tx cells only: vdd source) static and per transition,
* and the energy per bit at 0.5 transitions per bit.
* Swap the corner header on the next line (tt, ss, ff). Run from a run folder outside the repository
* (relative includes resolve against this folder; see README.md): ngspice -b PATH/tran_driver.sp
.include ../../../build/hdr/tt.spice
.include ../../../circuits/tx_predrv.spice
.include ../../../circuits/tx_sst_half.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* cpu / cpd: the five-bit codes 10 / 9 of the runs in README.md, doubled (old code k is about new
* code 2k)
.param cpu=20 cpd=18 npost=0
.csparam cpu_chk={cpu}
.csparam cpd_chk={cpd}
.param ui=333.333p

* supplies: vdd feeds the tx cells only; vbench feeds the bench sources
vdd vdd 0 {vdd}
vss vss 0 0
vbench vb 0 {vdd}
vtt vtt 0 {vdd/2}

* data sources: PWL -> inv_2 -> bench inverter (Wn 1 / Wp 2) -> predriver input (two inversions)
vsm sm 0 PWL(
+ 0 0 1300.0p 0 1350.0p {vdd} 1633.3p {vdd} 1683.3p 0 1966.7p 0 2016.7p {vdd} 2300.0p {vdd}
+ 2350.0p 0 2633.3p 0 2683.3p {vdd} 2966.7p {vdd} 3016.7p 0 3300.0p 0 3350.0p {vdd}
+ 3633.3p {vdd} 3683.3p 0 3966.7p 0 4016.7p {vdd} 4300.0p {vdd} 4350.0p 0 4633.3p 0
+ 4683.3p {vdd} 4966.7p {vdd} 5016.7p 0 5300.0p 0 5350.0p {vdd} 5633.3p {vdd} 5683.3p 0
+ 5966.7p 0 6016.7p {vdd} 6300.0p {vdd} 6350.0p 0 6633.3p 0 6683.3p {vdd} 9300.0p {vdd}
+ 9350.0p 0 9966.7p 0 10016.7p {vdd} 10633.3p {vdd} 10683.3p 0 10966.7p 0 11016.7p {vdd}
+ 11966.7p {vdd} 12016.7p 0 12966.7p 0 13016.7p {vdd} 14300.0p {vdd} 14350.0p 0 )
vsp sp 0 PWL(
+ 0 0 1633.3p 0 1683.3p {vdd} 1966.7p {vdd} 2016.7p 0 2300.0p 0 2350.0p {vdd} 2633.3p {vdd}
+ 2683.3p 0 2966.7p 0 3016.7p {vdd} 3300.0p {vdd} 3350.0p 0 3633.3p 0 3683.3p {vdd}
+ 3966.7p {vdd} 4016.7p 0 4300.0p 0 4350.0p {vdd} 4633.3p {vdd} 4683.3p 0 4966.7p 0
+ 5016.7p {vdd} 5300.0p {vdd} 5350.0p 0 5633.3p 0 5683.3p {vdd} 5966.7p {vdd} 6016.7p 0
+ 6300.0p 0 6350.0p {vdd} 6633.3p {vdd} 6683.3p 0 6966.7p 0 7016.7p {vdd} 9633.3p {vdd}
+ 9683.3p 0 10300.0p 0 10350.0p {vdd} 10966.7p {vdd} 11016.7p 0 11300.0p 0 11350.0p {vdd}
+ 12300.0p {vdd} 12350.0p 0 13300.0p 0 13350.0p {vdd} 14633.3p {vdd} 14683.3p 0 )
xsm1 sm vss vss vb vb smb sky130_fd_sc_hd__inv_2
xsm2n am smb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm2p am smb vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 sp vss vss vb vb spb sky130_fd_sc_hd__inv_2
xsp2n ap spb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2p ap spb vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* codes and controls (static levels)
vpu0 pu0 0 {vdd*(floor(cpu/1)-2*floor(cpu/2))}
vpu1 pu1 0 {vdd*(floor(cpu/2)-2*floor(cpu/4))}
vpu2 pu2 0 {vdd*(floor(cpu/4)-2*floor(cpu/8))}
vpu3 pu3 0 {vdd*(floor(cpu/8)-2*floor(cpu/16))}
vpu4 pu4 0 {vdd*(floor(cpu/16)-2*floor(cpu/32))}
vpu5 pu5 0 {vdd*(floor(cpu/32)-2*floor(cpu/64))}
vpd0 pd0 0 {vdd*(floor(cpd/1)-2*floor(cpd/2))}
vpd1 pd1 0 {vdd*(floor(cpd/2)-2*floor(cpd/4))}
vpd2 pd2 0 {vdd*(floor(cpd/4)-2*floor(cpd/8))}
vpd3 pd3 0 {vdd*(floor(cpd/8)-2*floor(cpd/16))}
vpd4 pd4 0 {vdd*(floor(cpd/16)-2*floor(cpd/32))}
vpd5 pd5 0 {vdd*(floor(cpd/32)-2*floor(cpd/64))}
ven en 0 {vdd}
vpost0 post0 0 {vdd*(npost>0)}
vpost1 post1 0 {vdd*(npost>1)}
vpost2 post2 0 {vdd*(npost>2)}
vpost3 post3 0 {vdd*(npost>3)}
vpost4 post4 0 {vdd*(npost>4)}
vpost5 post5 0 {vdd*(npost>5)}
vpost6 post6 0 {vdd*(npost>6)}
vpost7 post7 0 {vdd*(npost>7)}
vpost8 post8 0 {vdd*(npost>8)}
vpost9 post9 0 {vdd*(npost>9)}
vpost10 post10 0 {vdd*(npost>10)}
vpost11 post11 0 {vdd*(npost>11)}
vpost12 post12 0 {vdd*(npost>12)}
vpost13 post13 0 {vdd*(npost>13)}
vpost14 post14 0 {vdd*(npost>14)}
vpost15 post15 0 {vdd*(npost>15)}
vpost16 post16 0 {vdd*(npost>16)}
vpost17 post17 0 {vdd*(npost>17)}
vpost18 post18 0 {vdd*(npost>18)}
vpost19 post19 0 {vdd*(npost>19)}
vpost20 post20 0 {vdd*(npost>20)}
vpost21 post21 0 {vdd*(npost>21)}
vpost22 post22 0 {vdd*(npost>22)}
vpost23 post23 0 {vdd*(npost>23)}
vpost24 post24 0 {vdd*(npost>24)}
vpost25 post25 0 {vdd*(npost>25)}
vpost26 post26 0 {vdd*(npost>26)}
vpost27 post27 0 {vdd*(npost>27)}
vpost28 post28 0 {vdd*(npost>28)}
vpost29 post29 0 {vdd*(npost>29)}
vpost30 post30 0 {vdd*(npost>30)}
vpost31 post31 0 {vdd*(npost>31)}

* the driver as in the lane
xpdm am mainy mainyb vdd vss tx_predrv
xpdp ap posty postyb vdd vss tx_predrv
xhp mainy postyb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13
+ post14 post15 post16 post17 post18 post19 post20 post21 post22 post23 post24 post25 post26
+ post27 post28 post29 post30 post31
+ en txp vdd vss tx_sst_half
xhn mainyb posty pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13
+ post14 post15 post16 post17 post18 post19 post20 post21 post22 post23 post24 post25 post26
+ post27 post28 post29 post30 post31
+ en txn vdd vss tx_sst_half
rlp txp vtt 50
rln txn vtt 50

.option num_threads=1
.tran 1p 10.7n
.control
set num_threads=1
* the codes must be integers 0..63 (six bits): anything else stops the deck with an error
if cpu_chk < 0 or cpu_chk > 63 or cpu_chk ne floor(cpu_chk) or cpd_chk < 0 or cpd_chk > 63 or cpd_chk ne floor(cpd_chk)
  echo "ERROR: the codes cpu, cpd must be integers 0..63 (six bits); cpu = $&cpu_chk, cpd = $&cpd_chk"
  quit 1
end
run
let vdiff = v(txp) - v(txn)
* levels in the static window (main = 1 from 6.63 ns to 9.3 ns)
meas tran vhi find v(txp) at=9.2n
meas tran vlo find v(txn) at=9.2n
let v20 = vlo + 0.2 * (vhi - vlo)
let v80 = vlo + 0.8 * (vhi - vlo)
* isolated edges: txp falls at bit 27 (9.3 ns), rises at bit 29 (9.97 ns)
meas tran tf_pad trig v(txp) val=$&v80 fall=1 td=9.2n targ v(txp) val=$&v20 fall=1 td=9.2n
meas tran tr_pad trig v(txp) val=$&v20 rise=1 td=9.8n targ v(txp) val=$&v80 rise=1 td=9.8n
* edges in the alternating section (bit 12 rising edge at 4.3 ns, falling at 4.63 ns)
meas tran tr_pad_alt trig v(txp) val=$&v20 rise=1 td=4.25n targ v(txp) val=$&v80 rise=1 td=4.25n
meas tran tf_pad_alt trig v(txp) val=$&v80 fall=1 td=4.55n targ v(txp) val=$&v20 fall=1 td=4.55n
* delay from the predriver input to the differential zero crossing
meas tran dly_rise trig v(am) val=0.9 rise=1 td=9.8n targ vdiff val=0 rise=1 td=9.8n
meas tran dly_fall trig v(am) val=0.9 fall=1 td=9.2n targ vdiff val=0 fall=1 td=9.2n
* predriver skew: y crossing vdd/2 minus yb crossing vdd/2 on the same edge
let vhv = 0.5 * v(vdd)
let vh = vhv[0]
meas tran ty_r when v(mainy)=$&vh rise=1 td=9.8n
meas tran tyb_f when v(mainyb)=$&vh fall=1 td=9.8n
meas tran ty_f when v(mainy)=$&vh fall=1 td=9.2n
meas tran tyb_r when v(mainyb)=$&vh rise=1 td=9.2n
let skew_rise = ty_r - tyb_f
let skew_fall = ty_f - tyb_r
* predriver output edges (20-80 % of vdd) at the m net of the p half
let vm20v = 0.2 * v(vdd)
let vm80v = 0.8 * v(vdd)
let vm20 = vm20v[0]
let vm80 = vm80v[0]
meas tran tr_y trig v(mainy) val=$&vm20 rise=1 td=9.8n targ v(mainy) val=$&vm80 rise=1 td=9.8n
meas tran tf_y trig v(mainy) val=$&vm80 fall=1 td=9.2n targ v(mainy) val=$&vm20 fall=1 td=9.2n
* leg gate node (leg 0 of the p half): falls when txp rises
meas tran tf_g trig v(xhp.xleg0.g) val=$&vm80 fall=1 td=9.8n targ v(xhp.xleg0.g) val=$&vm20 fall=1 td=9.8n
meas tran tr_g trig v(xhp.xleg0.g) val=$&vm20 rise=1 td=9.2n targ v(xhp.xleg0.g) val=$&vm80 rise=1 td=9.2n
* energy drawn from vdd (tx cells only)
let pvdd = -v(vdd) * i(vdd)
meas tran e_alt integ pvdd from=2.2n to=6.2n
meas tran e_stat integ pvdd from=7.3n to=9.3n
let p_static = e_stat / 2n
let e_tr = (e_alt - p_static * 4n) / 12
let e_bit_static = p_static * 333.333p
let e_bit = e_bit_static + 0.5 * e_tr
let e_bit_dyn = 0.5 * e_tr
echo "RESULT vhi=$&vhi vlo=$&vlo"
echo "RESULT tr_pad=$&tr_pad tf_pad=$&tf_pad tr_pad_alt=$&tr_pad_alt tf_pad_alt=$&tf_pad_alt"
echo "RESULT dly_rise=$&dly_rise dly_fall=$&dly_fall skew_rise=$&skew_rise skew_fall=$&skew_fall"
echo "RESULT tr_y=$&tr_y tf_y=$&tf_y tr_g=$&tr_g tf_g=$&tf_g"
echo "RESULT p_static=$&p_static e_tr(both streams, both halves)=$&e_tr"
echo "RESULT e_bit_static=$&e_bit_static e_bit_dyn=$&e_bit_dyn e_bit=$&e_bit (J/bit at 0.5 transitions/bit)"
.endc
.end
