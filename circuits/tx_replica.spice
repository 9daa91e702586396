* tx_replica: impedance calibration replica, half-supply reference and comparator.
*
* Ports: pu0..pu5 pd0..pd5 (trim codes 0..63, txlane/codes.py: bit 0 the half unit, pu5/pd5 the
* MSB, larger = stronger), cal_pd (0: pull-up search against rext, 1: pull-down search), cmp_clk
* (rising edge evaluates), rext (pin of the external precision resistor, 422 ohm 0.1 % to vss on
* the board), cmp_out (1 when the selected level is above vdd/2, held by a latch through the rest
* of the cmp_clk period), en (tx_logic's rep_en, not the driver's en: 1 in the bring-up and in
* each watchdog check only, so the replica sleeps between the checks), vdd, vss.
*
* Topology
* - Trim decode as in tx_sst_half: PMOS trim gate k = NAND(pu_k, enable), NMOS trim gate k =
*   AND(pd_k, enable), PMOS base gate = NOT enable, NMOS base gate = enable, six bits a side.
*   en = 0 turns off every leg and the divider (no static current; the StrongARM draws none
*   while cmp_clk is low). tx_logic holds en (its rep_en) at 0 between the watchdog's checks and
*   raises it WAKE_WAIT = 40 word clocks before a check's first probe code; the first decision
*   comes 42 word clocks (448 ns) after the wake. Wake-up settling from the sleeping operating
*   point (benches/replica/wake.py settling(), schematic, codes held at the corner's calibrated
*   ones, cmp_clk low): the comparator's input difference within 0.02 mV of its operating point
*   343 / 364 / 335 ns after en rises at tt / ss / ff (within 0.1 mV after 291 / 309 / 284 ns),
*   within 2 uV at the first decision; the slow node is the reference (the divider's 10.2 kohm
*   into its 1.9 pF bypass and, through the always-on select copy, the 1 pF hold capacitor at
*   inn: a time constant of 32 / 34 / 31 ns). docs/logic.md, "Replica sleep", gives the runs.
* - tx_replica_leg is a copy of tx_sst_half_leg (see the note at the subcircuit). 4 legs with
*   m = p = 1, post = 0 (pull-up conducting) drive rext, which balances at vdd/2 when one leg is
*   4 x 422 = 1688 ohm with vdd/2 across it. The driver's operating point (50 ohm load to vdd/2)
*   puts only vdd/4 across the conducting side, where the leg's transistors are less resistive:
*   the leg is 4.5 to 5.5 % lower there over tt/ss/ff (DC sweep of one leg of the five-bit trim,
*   codes 4..26), so 1688 ohm at vdd/2 is about 1600 ohm (50 ohm for 32 legs) at vdd/4. 422 ohm
*   is an E96 value.
* - Pull-down pair: 4 pull-up legs (pu code) over 4 pull-down legs (pd code, m = p = 0) meeting at
*   pdn, which is at vdd/2 when the pull-down matches the calibrated pull-up.
* - Only the side that cal_pd selects conducts (Energy): the rext legs' PMOS base and trim gates
*   take the enable en AND NOT cal_pd (enbu, enu), the pair's pull-down legs' NMOS base and trim
*   gates en AND cal_pd (end). The pair's pull-up legs stay on en: with its pull-down off, pdn
*   sits at vdd and no current flows; with the rext legs off, rext sits at vss. The NMOS trim
*   gates of the rext legs and of the pair's pull-up legs (whose data inverters hold their
*   outputs high, so these carry no current) stay on en, wired as in the driver.
* - Divider: 4 + 4 res_high_po_5p73 segments (l = 87.5 um, about 5.1 kohm each; 20.4 kohm per arm),
*   switched by a PMOS at vdd and an NMOS at vss, 1.9 pF MIM bypass at ref.
* - Select: static transmission gates, cal_pd = 0 passes rext, 1 passes pdn to sel. The reference
*   reaches rsel through an always-on copy of the same gate (the same series resistance and
*   junctions on both paths).
* - Isolation: two matched transmission gates, sel -> inp and rsel -> inn, with the 1 pF hold
*   capacitors on the comparator side (inp, inn). They conduct while cmp_clk is low and open
*   from its rising edge until a delay after its fall: swc = NOR(cmp_clk, ckd), where ckd is
*   cmp_clk through a slow inverter into a MIM load and an inverter (tx_replica_dly; only its
*   falling edge matters), drives their NMOS, swo = NOT swc their PMOS. The StrongARM's clock is
*   cmp_clk through four inverters, two gate delays behind the gates' opening. What the input
*   pair's gates take from inp and inn in the evaluation stays on the isolated hold capacitors
*   and comes back when the StrongARM resets at cmp_clk's fall, before the gates close, so no
*   decision's kickback reaches the reference or the selected level: without the isolation the
*   reference side (inn, fed through the divider's 10 kohm with the 1.9 pF bypass, about 30 ns
*   against the clock's 21 ns low phase) kept each decision's kickback, and over a continuous
*   bring-up search the input difference settled 3.8 mV below its operating point at tt.
* - StrongARM (tx_replica_sa): clocked tail, NMOS input pair, cross-coupled latch, five reset
*   PMOS (outputs, both drains of the input pair and the tail node); no offset trim. The tail's
*   reset makes the reset state the same after every decision (left floating, the tail node
*   creeps back through the input pair in subthreshold for tens of ns, the pair's gate charge
*   with it, and the charge left on inn at the isolation's closing reached the reference). Each
*   output drives two inverters in series (the first one's input load does not depend on the
*   latch state, so the previous decision does not bias the next one), then a NAND SR latch;
*   cmp_out = q through an inverter (a matching dummy inverter on the other side).
*
* Sizes and why
* - Input pair 4 x (4 um / 0.5 um) per side: area for offset; the offset sets part of the
*   impedance error (about 4 dv / vdd at the trip point). THIS IS THE SIZE THAT LIMITS THE BLOCK:
*   the untrimmed offset is the largest random term after the replica-to-driver mismatch (the
*   replica bench's mismatch figures: Simulated, below).
* - Multi-device instances (input pair, tail, divider switches, select, reference-copy and
*   isolation gates) are written mult = N m = N: the kit divides a FET's mismatch by
*   sqrt(l w mult) (models_fet.spice of its combined models), while m alone copies one draw to
*   all N, sqrt(N) times the mismatch of the N devices (the pair's offset sigma 3.36 mV with m = 4
*   alone, 1.68 mV with mult = 4). The legs (tx_replica_leg) are the driver's leg's copy.
* - Latch NMOS/PMOS 2 um / 0.3 um, reset PMOS 1 um (tail reset the same), tail 2 x 4 um: resolve
*   a 0.1 mV input in under 0.6 ns at tt (scratch deck while sizing).
* - Divider arms 20.4 kohm of 5.73 um wide poly (w x l = 2005 um2 per arm): res_high_po mismatch
*   is 2.06 %/sqrt(w l) per body and 6.3 %/sqrt(w) per head, so the ratio's sigma is about 0.04 %;
*   current 45 uA at tt (36 uA ss, 56 uA ff), about 0.08 mW, small in the lane's energy.
* - Divider switches PMOS 8 x 10 um, NMOS 8 x 2 um: their on-resistance (tens of ohm) is under
*   0.5 % of an arm, and the two are balanced so that ref/vdd = 0.50010 (tt), 0.50024 (ss),
*   0.50006 (ff) without mismatch (0.50006 to 0.50024 at 0 and 100 C at each corner). The NMOS
*   is eight fingers of 2 um, not two of 8 um: the kit's model bin for l = 0.15 um and w of 7 um
*   and more (nshort_model.8), fully on at ff and 0 to 5 C, never converges in Newton's method
*   (a lone device of that bin fails so even 0.1 mV from a solution), so every DC point of the
*   replica there fell back to gmin stepping, ten times the iterations
*   (docs/failures/replica-divider-switch-bin.md); the 2 um fingers (w 1 to 3 um bin) converge
*   and change ref/vdd by at most 6.2e-5 (ff, 100 C).
* - Select gates and the reference's copy NMOS 4 x 4 um / PMOS 4 x 8 um, side-select buffers and
*   the pair's pull-down enable and trim gates on 4 um / 2 um inverters (tx_replica_inv4): after
*   a change of side the newly selected node starts at a rail (rext at vss, pdn at vdd) and
*   shares its charge with sel and the hold capacitor; gates of 4 / 8 um (the earlier size) left
*   a 2 mV error two word clocks later at ss, and the minimum inverters on the pull-down trim
*   gates (on over 3 to 5 ns) let pdn overshoot (scratch copies, schematic, ss).
* - Isolation gates NMOS 2 x 4 um / PMOS 2 x 8 um, the same on both sides (matched: their
*   charge injection and junctions are common-mode at the comparator): on-resistance in series
*   with the select gate small against the 1 pF's settling window; wider gates inject more charge
*   onto the reference side at each opening and closing. Gates of 4 x 4 / 4 x 8 um (scratch
*   replay of the six-bit ss search, schematic) settled the change of side to -0.03 mV beyond
*   the steady shift, but raised the steady shift from -0.06 to -0.17 mV: largest 0.19 against
*   0.24 mV at ss; at tt and ff, where the steady shift (about -0.19 mV) is already the largest,
*   the wider gates were not simulated.
* - Isolation delay (tx_replica_dly): inverter W/L 0.42 / 0.5 um into a 4 x 4 um MIM (about
*   32 fF), falling delay about 1.0 / 1.6 / 2.3 ns at ff / tt / ss (scratch deck, one stage):
*   longer than the StrongARM's reset (0.36 to 0.56 ns after cmp_clk's fall over ff to ss,
*   see Simulated), short against the 21.3 ns in which the inputs must settle after the logic's
*   change at cmp_clk's fall.
* - Hold capacitors 1 pF (22 x 22 um MIM) against about 70 fF of input-pair gate: kickback about
*   35 mV on each input in a decision, held on the isolated node; bypass 1.9 pF (30 x 30 um) on
*   the divider.
* - Logic (decode, buffers, SR latch, NOR): near-minimum static CMOS, not critical.
*
* Energy: asleep between the checks (en = 0) the cell draws its leakage, 0.09 uW at tt
*   (benches/replica/wake.py, scratch runs on the worktree of e868629 with the tt header and
*   netlist of a replica bench run folder at fa34657: mult changes nothing at a corner; tt codes
*   20 / 17). One passing check awake (the wait of 40 word clocks and ten decisions, 90 word
*   clocks in all, and 10 word clocks after) drew 3759 pJ at tt (benches/lane/lane.py
*   replica_check on that header and netlist; 2.17 mA while deciding): once every 562 word
*   clocks (17 984 bits) it is 0.209 pJ/bit (estimate from that scratch run; the lane bench
*   measures the check in its own run and adds it at this duty). Awake, only the selected side
*   conducts. Supply current at the operating point
*   (en = 1, cmp_clk low), at the codes the replica bench finds (the bench prints it): 2.171 /
*   2.153 mA at tt (cal_pd 0 / 1, codes 20 / 17), 2.061 / 2.054 mA at ss (50 / 51), 2.278 /
*   2.241 mA at ff (7 / 6); with both sides on, the cell before this change drew 4.398 / 4.261 mA
*   at tt, 4.074 / 4.074 at ss and 4.330 / 4.330 at ff (five-bit trim, codes 10 / 8, 25 / 25,
*   3 / 2; scratch decks, where the gated cell on the five-bit leg drew 2.308 / 2.135, 2.061 /
*   2.049 and 2.247 / 2.139 mA). At tt about 2.1 mA saved, about 1.25 pJ/bit of the lane's
*   energy at 3 Gb/s (estimate, from before the sleep; the lane bench measured the awake replica
*   at 1.31 pJ/bit at tt on main at e130a86, before the sleep).
*
* Wire loads: MIM capacitors estimated at 0.15 fF/um of metal and about 2 fF/um2 of MIM: rext,
* pdn, sel and rsel about 100 um each, each trim gate net and enable net along eight legs about
* 100 um, along four legs about 50 um, the isolation controls swc and swo about 50 um each.
*
* Simulated (ngspice, schematic of this cell; tx_sst_half as its extracted layout):
*   `signoff sim signoff/tx.toml replica --corner C --samples 0 --out build/signoff/fin_C` at tt,
*   ss and ff, at commit 5144e58 (the same figures at 997681c, the circuit unchanged): tx_logic's
*   six-bit bring-up search co-simulated on this cell (29 / 41 / 53 decisions), then replayed in one
*   continuous transient from the en = 0 operating point; ref_shift_mv (the largest |shift| of the
*   comparator's input difference at a decision's edge from its operating point) 0.194 / 0.242 /
*   0.196 mV at tt / ss / ff, every continuous decision answering as in the co-simulation. The
*   largest shift is at the first decision after the change of side at ss (-0.242 mV; the
*   search's other decisions within -0.070 mV): at the decision's edge, 21.3 ns after the
*   change, the input is within -0.255 mV of its operating point (-33 / -6.0 / -1.1 mV at a
*   quarter, half and three quarters of the window; docs/plots/replica_settling.png). StrongARM
*   reset (both outputs above 0.9 vdd) 0.42 to 0.45 ns after cmp_clk's fall at tt, 0.53 to
*   0.56 ns at ss, 0.36 to 0.40 ns at ff (benches/replica/plot_settling.py on those runs),
*   inside the isolation delay.
*   Codes found and the driver's impedance at them (extracted tx_sst_half): 20 / 17, 50.11 /
*   51.00 ohm (tt); 50 / 51, 50.87 / 51.29 ohm (ss); 7 / 6, 49.77 / 51.12 ohm (ff).
*   Without the isolation (the cell before this change, five-bit trim, scratch replay of the
*   five-bit bench's search at tt) the shift settled at -3.79 mV.
*   The tt corner run again with the sleeping replica's logic (rep_en) and mult (the replay
*   follows rep_en): the same codes, zout and ref_shift_mv 0.1936 mV.
*   Mismatch at tt, ten samples (`signoff sim signoff/tx.toml replica --corner tt --samples 10
*   -j 2`, seeds 1 to 10, the number CI runs; tx_sst_half extracted):
*     before (m without mult here and in the merged extraction; fa34657): zout_pu 49.476 to
*       51.170 ohm, sigma 0.447; zout_pd 50.288 to 51.092, sigma 0.307; codes pu 18..21, pd 17..18;
*     mult in this cell only (2be211e): zout_pu 49.988 to 50.624, sigma 0.223; zout_pd 50.230 to
*       51.092, sigma 0.252; pu 19..20, pd 17..18;
*     mult here and in the merged extraction of tx_sst_half (layout/merge_parallel.py, make
*       extract again): zout_pu 50.026 to 50.599, sigma 0.207; zout_pd 50.228 to 51.078, sigma
*       0.250; pu 19..20, pd 17..18 (sample sigmas over the ten; the corner run unchanged).
*   An earlier pair of samples at ff (at a734aca, m without mult): zout 49.74 / 51.11 and
*   49.95 / 49.72 ohm. Not simulated: mismatch samples at ss and ff with mult, supply noise, the
*   lane's switching currents on vdd during a comparison, extracted layout of this cell.

* tx_replica_leg: MUST MATCH tx_sst_half_leg in circuits/tx_sst_half.spice device for device
* (same devices, sizes, junction areas and ports); copied from it, only the name differs.
* Copied from tx_sst_half.spice with the sixth trim bit (pt0/nt0 the half units) and the tap
* select of two tri-state inverters; copy it again whenever that leg changes.
* The replica holds m = p (and post = 0), the same inputs that the replica bench gives the driver,
* so the leg's data gate sees the same levels in both.
.subckt tx_replica_leg m p post ptb pt0 pt1 pt2 pt3 pt4 pt5 ntb nt0 nt1 nt2 nt3 nt4 nt5 pad vdd vss
* per-leg static inverter: postb = NOT post
xipn postb post vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipp postb post vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tap select, g = NOT(selected): two tri-state inverters on g, the enable devices next to g and
* the input devices at the rails (xsm*: NOT m enabled by postb; xsp*: NOT p enabled by post);
* then the data inverter o = NOT g (xdp, xdn), its sources on the trim nodes sp / sn
xsmn xm m vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsme g postb xm vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsmp ym m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmf g post ym vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn xp p vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xspe g post xp vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xspp yp p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspf g postb yp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp o g sp sp sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdn o g sn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* pull-up trim network sp-vdd: base (always on with en), a half unit (the same width, about twice
* the length: 0.50 to 0.53 of a unit's current at 0.1 V across it, tt/ss/ff) and binary units 1,2,4,8,16
xtpb sp ptb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=8 m=8
xtp0 sp pt0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=1.05 ad=0.2059 as=0.2059 pd=2 ps=2
xtp1 sp pt1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2
xtp2 sp pt2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2 mult=2 m=2
xtp3 sp pt3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2 mult=4 m=4
xtp4 sp pt4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2 mult=8 m=8
xtp5 sp pt5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.5 ad=0.2059 as=0.2059 pd=2 ps=2 mult=16 m=16
* pull-down trim network sn-vss: the same in NMOS (half unit 0.53 / 2.5 um: 0.49 to 0.51 of a unit)
xtnb sn ntb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.46 l=1.2 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 mult=7 m=7
xtn0 sn nt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=2.5 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xtn1 sn nt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
xtn2 sn nt2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 mult=2 m=2
xtn3 sn nt3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 mult=4 m=4
xtn4 sn nt4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 mult=8 m=8
xtn5 sn nt5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.53 l=1.2 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 mult=16 m=16
* leg resistor o-pad (res_high_po, w = 1.41 um)
xr o pad vss sky130_fd_pr__res_high_po_1p41 l=2.5
.ends tx_replica_leg

* Static CMOS helpers (trim decode, select, clock buffer, SR latch).
.subckt tx_replica_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tx_replica_inv
.subckt tx_replica_inv4 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tx_replica_inv4
.subckt tx_replica_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a ns vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb ns b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tx_replica_nand2

* StrongARM comparator: ck high evaluates; outm falls when inp > inn. No offset trim.
.subckt tx_replica_nor2 a b y vdd vss
xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b pm vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends tx_replica_nor2
* Delay stage: a long-channel (weak) inverter into a MIM load, then a minimum inverter (not
* inverting overall). Only its falling edge matters (header, Isolation).
.subckt tx_replica_dly a y vdd vss
xp m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc m vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xo m y vdd vss tx_replica_inv
.ends tx_replica_dly
.subckt tx_replica_sa inp inn ck outm outp vdd vss
xt tail ck vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 outm outp x1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 outp outm x2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 outm ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 x1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5 tail ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tx_replica_sa

.subckt tx_replica pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 cal_pd cmp_clk rext cmp_out en vdd vss
* Enable: enb drives the pair's PMOS base gates and the divider's top switch, eni the NMOS base
* gates of the rext legs and the pair's pull-up legs and the divider's bottom switch. en = 0 turns
* every leg and the divider off.
xen0 en enb vdd vss tx_replica_inv
xen1 enb eni vdd vss tx_replica_inv
* Side select: calb = NOT cal_pd, cali = cal_pd (buffered), each driving the select gates.
xcs0 cal_pd calb vdd vss tx_replica_inv4
xcs1 calb cali vdd vss tx_replica_inv4
* Side enables (header, Energy): the rext legs' pull-up conducts only with en and cal_pd = 0
* (PMOS base gate enbu = NAND(en, calb), trim enable enu = AND(en, calb)); the pair's pull-down
* conducts only with en and cal_pd = 1 (NMOS base gate end = AND(en, cali)).
xseu0 en calb enbu vdd vss tx_replica_nand2
xseu1 enbu enu vdd vss tx_replica_inv
xsed0 en cali enbd vdd vss tx_replica_nand2
xsed1 enbd end vdd vss tx_replica_inv4
* Trim decode as in the driver: PMOS trim gate k = NAND(pu_k, enable), NMOS trim gate k =
* AND(pd_k, enable). pg: the pair's pull-up legs (en); pgr: the rext legs (enu); ng: the NMOS
* trim gates of the rext legs and of the pair's pull-up legs, which conduct no current there
* (their data inverter's output is high) and stay on en as in the driver; ngd: the pair's
* pull-down legs (end), on stronger inverters (header, Sizes).
xpg0 pu0 en pg0 vdd vss tx_replica_nand2
xpg1 pu1 en pg1 vdd vss tx_replica_nand2
xpg2 pu2 en pg2 vdd vss tx_replica_nand2
xpg3 pu3 en pg3 vdd vss tx_replica_nand2
xpg4 pu4 en pg4 vdd vss tx_replica_nand2
xpg5 pu5 en pg5 vdd vss tx_replica_nand2
xpr0 pu0 enu pgr0 vdd vss tx_replica_nand2
xpr1 pu1 enu pgr1 vdd vss tx_replica_nand2
xpr2 pu2 enu pgr2 vdd vss tx_replica_nand2
xpr3 pu3 enu pgr3 vdd vss tx_replica_nand2
xpr4 pu4 enu pgr4 vdd vss tx_replica_nand2
xpr5 pu5 enu pgr5 vdd vss tx_replica_nand2
xna0 pd0 en na0 vdd vss tx_replica_nand2
xna1 pd1 en na1 vdd vss tx_replica_nand2
xna2 pd2 en na2 vdd vss tx_replica_nand2
xna3 pd3 en na3 vdd vss tx_replica_nand2
xna4 pd4 en na4 vdd vss tx_replica_nand2
xna5 pd5 en na5 vdd vss tx_replica_nand2
xng0 na0 ng0 vdd vss tx_replica_inv
xng1 na1 ng1 vdd vss tx_replica_inv
xng2 na2 ng2 vdd vss tx_replica_inv
xng3 na3 ng3 vdd vss tx_replica_inv
xng4 na4 ng4 vdd vss tx_replica_inv
xng5 na5 ng5 vdd vss tx_replica_inv
xnd0 pd0 end nd0 vdd vss tx_replica_nand2
xnd1 pd1 end nd1 vdd vss tx_replica_nand2
xnd2 pd2 end nd2 vdd vss tx_replica_nand2
xnd3 pd3 end nd3 vdd vss tx_replica_nand2
xnd4 pd4 end nd4 vdd vss tx_replica_nand2
xnd5 pd5 end nd5 vdd vss tx_replica_nand2
xgd0 nd0 ngd0 vdd vss tx_replica_inv4
xgd1 nd1 ngd1 vdd vss tx_replica_inv4
xgd2 nd2 ngd2 vdd vss tx_replica_inv4
xgd3 nd3 ngd3 vdd vss tx_replica_inv4
xgd4 nd4 ngd4 vdd vss tx_replica_inv4
xgd5 nd5 ngd5 vdd vss tx_replica_inv4
* Pull-up replica into rext: 4 legs, m = p = 1, post = 0 (the pull-up conducts with cal_pd = 0).
xlr0 vdd vdd vss enbu pgr0 pgr1 pgr2 pgr3 pgr4 pgr5 eni ng0 ng1 ng2 ng3 ng4 ng5 rext vdd vss tx_replica_leg
xlr1 vdd vdd vss enbu pgr0 pgr1 pgr2 pgr3 pgr4 pgr5 eni ng0 ng1 ng2 ng3 ng4 ng5 rext vdd vss tx_replica_leg
xlr2 vdd vdd vss enbu pgr0 pgr1 pgr2 pgr3 pgr4 pgr5 eni ng0 ng1 ng2 ng3 ng4 ng5 rext vdd vss tx_replica_leg
xlr3 vdd vdd vss enbu pgr0 pgr1 pgr2 pgr3 pgr4 pgr5 eni ng0 ng1 ng2 ng3 ng4 ng5 rext vdd vss tx_replica_leg
* Pull-down calibration pair: 4 pull-up legs (pu code) over 4 pull-down legs (pd code, m = p = 0)
* at pdn; the pull-down conducts with cal_pd = 1 (with it off, pdn sits at vdd and no current flows).
* Unused inputs of each leg are tied to a rail; trim gates are wired as in the driver.
xlu0 vdd vdd vss enb pg0 pg1 pg2 pg3 pg4 pg5 eni ng0 ng1 ng2 ng3 ng4 ng5 pdn vdd vss tx_replica_leg
xlu1 vdd vdd vss enb pg0 pg1 pg2 pg3 pg4 pg5 eni ng0 ng1 ng2 ng3 ng4 ng5 pdn vdd vss tx_replica_leg
xlu2 vdd vdd vss enb pg0 pg1 pg2 pg3 pg4 pg5 eni ng0 ng1 ng2 ng3 ng4 ng5 pdn vdd vss tx_replica_leg
xlu3 vdd vdd vss enb pg0 pg1 pg2 pg3 pg4 pg5 eni ng0 ng1 ng2 ng3 ng4 ng5 pdn vdd vss tx_replica_leg
xld0 vss vss vss enb pg0 pg1 pg2 pg3 pg4 pg5 end ngd0 ngd1 ngd2 ngd3 ngd4 ngd5 pdn vdd vss tx_replica_leg
xld1 vss vss vss enb pg0 pg1 pg2 pg3 pg4 pg5 end ngd0 ngd1 ngd2 ngd3 ngd4 ngd5 pdn vdd vss tx_replica_leg
xld2 vss vss vss enb pg0 pg1 pg2 pg3 pg4 pg5 end ngd0 ngd1 ngd2 ngd3 ngd4 ngd5 pdn vdd vss tx_replica_leg
xld3 vss vss vss enb pg0 pg1 pg2 pg3 pg4 pg5 end ngd0 ngd1 ngd2 ngd3 ngd4 ngd5 pdn vdd vss tx_replica_leg
* Half-supply divider: 4 + 4 res_high_po_5p73 segments (l = 87.5 um each), switched off by en = 0.
xdsp dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrt0 dtop dt1 vss sky130_fd_pr__res_high_po_5p73 l=87.5
xrt1 dt1 dt2 vss sky130_fd_pr__res_high_po_5p73 l=87.5
xrt2 dt2 dt3 vss sky130_fd_pr__res_high_po_5p73 l=87.5
xrt3 dt3 ref vss sky130_fd_pr__res_high_po_5p73 l=87.5
xrb0 ref db1 vss sky130_fd_pr__res_high_po_5p73 l=87.5
xrb1 db1 db2 vss sky130_fd_pr__res_high_po_5p73 l=87.5
xrb2 db2 db3 vss sky130_fd_pr__res_high_po_5p73 l=87.5
xrb3 db3 dbot vss sky130_fd_pr__res_high_po_5p73 l=87.5
xdsn dbot eni vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Level select: cal_pd = 0 passes rext, cal_pd = 1 passes pdn to sel (static transmission gates).
xtan sel calb rext vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap sel cali rext vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtbn sel cali pdn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtbp sel calb pdn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The reference reaches rsel through an always-on copy of one select gate (the same series
* resistance and junctions as the selected level's path).
xtrn rsel vdd ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrp rsel vss ref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Isolation (header): two matched transmission gates, sel -> inp and rsel -> inn, open (off) from
* cmp_clk's rising edge until a delay after its fall, when the StrongARM has reset; the hold
* capacitors sit on the comparator side, at inp and inn. swc = NOR(cmp_clk, ckd) is high while
* the gates conduct and drives their NMOS; swo = NOT swc drives their PMOS.
xdl0 cmp_clk ckd vdd vss tx_replica_dly
xsw0 cmp_clk ckd swc vdd vss tx_replica_nor2
xsw1 swc swo vdd vss tx_replica_inv
xsin inp swc sel vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsip inp swo sel vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrn inn swc rsel vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrp inn swo rsel vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xchp inp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xchn inn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Comparator clock buffer (cmp_clk rising edge evaluates): four inverters, so that the StrongARM's
* tail turns on two gate delays after the isolation gates have opened (NOR, inverter).
xck0 cmp_clk ck1 vdd vss tx_replica_inv
xck1 ck1 ck2 vdd vss tx_replica_inv
xck2 ck2 ckb vdd vss tx_replica_inv
xck3 ckb cki vdd vss tx_replica_inv4
xsa inp inn cki outm outp vdd vss tx_replica_sa
* Each StrongARM output drives one small inverter (the same load in either latch state, so the
* latch's state does not unbalance the next decision), a second inverter, then the NAND SR latch,
* which holds the decision while the StrongARM resets; cmp_out = q.
xb1m outm bm vdd vss tx_replica_inv
xb1p outp bp vdd vss tx_replica_inv
xb2m bm sm vdd vss tx_replica_inv
xb2p bp sp vdd vss tx_replica_inv
xsr0 sm qb q vdd vss tx_replica_nand2
xsr1 sp q qb vdd vss tx_replica_nand2
xob qb cmp_out vdd vss tx_replica_inv4
xod q qd vdd vss tx_replica_inv4
* Estimated wire loads (0.15 fF/um of metal; MIM at ~2 fF/um2): rext, pdn and sel ~100 um each,
* each trim gate net and enable net ~100 um along its legs (w = l = 2.8 um, ~16 fF), each net
* along four legs only ~50 um (w = l = 2 um, ~8 fF); the isolation controls swc and swo ~50 um.
xwrext rext vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwpdn pdn vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwsel sel vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwrsel rsel vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwpg0 pg0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpg1 pg1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpg2 pg2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpg3 pg3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpg4 pg4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpg5 pg5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpr0 pgr0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpr1 pgr1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpr2 pgr2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpr3 pgr3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpr4 pgr4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpr5 pgr5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwng0 ng0 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwng1 ng1 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwng2 ng2 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwng3 ng3 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwng4 ng4 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwng5 ng5 vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwnd0 ngd0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwnd1 ngd1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwnd2 ngd2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwnd3 ngd3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwnd4 ngd4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwnd5 ngd5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwenb enb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xweni eni vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xwenbu enbu vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwend end vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwswc swc vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwswo swo vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends tx_replica
