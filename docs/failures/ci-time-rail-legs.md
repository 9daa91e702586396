# The low-swing mode's rail legs would put CI past its two hours (not merged)

**Seen.** The low-swing mode's legs were designed, drawn and benched on the branch ls-legs
(8e34c88): each of tx_sst_half's 32 legs gains a rail pull-up (a gu inverter of three devices on
a switched supply vls, a data pull-up NMOS lvt xdu on the leg's node o, and an NMOS lvt trim
network of seven devices from its node su to the regulated rail vreg), the half 62 more static
gates, so the half goes from 896 to 1 310 instances (26 to 37 MOSFETs a leg) and from 322.73 x
86.47 um to 322.73 x 128.87 um as drawn (drc and lvs clean, `signoff run signoff/tx_sst_half.toml
--only drawn`). In the full-swing mode these devices are off, but every bench that holds a half
simulates them. Paired runs at tt on that branch against main (1ffa341), the same deck builders,
on the shared 8-core machine (load average 9 to 16, so the seconds are inflated alike):

| bench (`signoff sim signoff/tx.toml BENCH --corner tt`) | main | rail legs | ratio |
|---|---|---|---|
| rl, extracted half, both runs at the same time | 255 CPU s | 392 CPU s | 1.54 |
| short, schematic half | 1 151 CPU s (transient 774.8 s) | 1 801 CPU s (1 043.4 s) | 1.56 |
| lane, one segment (LANE_SEGMENTS=1 LANE_JOBS=1), schematic half | 645 s of analysis, 543 MB | 936 s, 743 MB | 1.45 |
| half_rl (signoff/tx_sst_half.toml), schematic | 78 to 92 CPU s | 120 to 136 CPU s | 1.5 |

The regulator itself (tx_ldo, off, in the lane deck) costs 2.1 % of a segment (the same deck with
and without it, run side by side).

**Cause.** The last clean-clone CI that landed took 6 220 s of its 7 200, with its spec check
bound by CPU on 8 cores (every bench's CPU, 34 872 s at 93ad9a0, over about 70 minutes) and a tail
of the flow (one process, about 30 minutes, started when its turn came) and the faults check
(about 20 minutes, bound by the model bench at three corners). The lane, the model, idle, deemph,
short and rl benches and the faults' driver benches all hold the half: with their cost 1.45 to
1.56 times, and the bench ls_driver (744 to 829 CPU s a corner) on top, the spec check and the
faults check grow by about a third. Scheduled as the last run's benches were (their order and
their durations at that run's contention, each scaled by its ratio), the run would take about
130 minutes: an estimate, not a run. A CI past 120 minutes lands nothing, so the legs stay on the
branch.

**What the branch holds and measured** (every figure from its own runs, named in the files):
tx_ldo wired into the lane top (off in every full-swing row), the half's rail legs and their
layout, tx_logic's low-swing registers and bring-up (its bench 40 cases, 0 failed; the flow 0
violations, setup slow +0.2492 ns), and the bench ls_driver. On the schematic half every ls_* row
was met at tt, ss and ff (`signoff sim signoff/tx.toml ls_driver --corner C` on the branch's
scratch merge with the half as its schematic). On the extracted half two rows fail: ls_energy at
tt, 6.711 pJ/bit against 6 (the layout adds 0.41 pJ/bit to the predrivers, 0.34 to the halves,
0.13 to the regulator), and at ss the pads do not carry an isolated bit (a 1 after six 0s peaks at
+0.07 V against +-0.26 V), so the ripple record stops: the gu inverter (PMOS 0.84 um from vls into
xdu's 6 um gate) turns the rail pull-up on 94 to 108 ps after g at tt on the schematic and too late
at ss on the layout (docs/failures/ls-driver-ss-extracted-isolated-bit.md on the branch).

**Fix (not made yet).** Two things before the legs can merge:
1. Fewer devices in the full-swing decks. A rail pull-up trimmed through its gate drive (the gu
   inverters' supply vls set per half by the pull-up code, as SST drivers that calibrate through
   their predriver's regulated supply do) would leave four devices a leg instead of eleven and
   would drive gu from a supply stiff enough for a stronger inverter; or cheaper decks elsewhere:
   the lane in two segments of 128 compared bits instead of four of 64 (about 20 % of the lane:
   one scratch run stopped because the eye's last sampling time fell at the record's last point,
   5.71667e-08 s, a boundary the bench did not yet allow for; made since, 22 % less CPU a corner
   at tt: docs/convergence.md, section "The lane in two segments of 128 bits", and
   docs/failures/lane-record-end-at-a-phase-point.md).
2. A faster rail pull-up edge at ss (a stronger gu inverter, whose load on g every full-swing row
   then sees), and the energy back under 6 pJ/bit on the layout.

## Studied since: a rail pull-up trimmed through its gate drive (schematic, scratch decks)

**What was studied.** The lean leg: xdu's drain straight on vreg (no node su, no rail trim
network), the gu inverter (xlup, xlun) and its keeper xluk as on ls-legs, and the gu inverters'
supply vls a per-half level set by the pull-up code instead of NOT kb from vdd. Four rail devices a
leg instead of eleven: 30 MOSFETs a leg, 88 shared (the rail trim decode and utb gone), 1 048 in
the half against 1 310 on ls-legs and 896 before the rail devices. Nothing of the design files
changed: every figure below is from the schematic, at the commit 8e34c88 of ls-legs, on scratch
copies of the tree (outside the repository, not kept) whose circuits/tx_sst_half.spice was
replaced by one of three variants: the ls-legs half as it is ("rail legs"), the half before the
rail devices (the main line's at 316dfd5, under a scratch wrapper that adds the pins ls and vreg
unconnected: "before"), and the lean half with the ls-legs ports, its vls still NOT kb from the
wide inverter so that it drops into the same benches ("lean"). The low-swing decks take a second
lean copy with vls as a pin, held by an ideal DC source that stands for the per-half source not
built yet (scratch decks only, as the low-swing sweeps of tx_sst_half's header were made on an
ideal rail source); vreg there is an ideal DC source at the rail level. The scratch command bench
(`LEAN_PART=PART signoff sim SCRATCH_CONFIG lean_study --corner C --schematic`, the configuration
naming tx_sst_half and tx_predrv as schematics and the kit cells; each run in its own folder, one
thread, under nice, two at a time while a clean-clone CI ran on the same 8 cores, load average 13
to 25) writes these decks:
- tran_fs: one half, full swing (ls = 0, vreg through the regulator's off switch as in half_rl),
  codes 20 / 18 at tt, m = main tx_predrv's y, p = post tx_predrv's yb, both schematic, each fed by
  a kit sky130_fd_sc_hd__clkinv_4 from a PWL with 40 ps ramps on the 1/9 ps grid, post legs 0, the
  pad 200 fF and 50 ohm to vdd/2, the fixed 40-bit pattern 1101001110 0000010000 0001111110
  1010110010 at 3 Gb/s (the post stream the same one bit later), TMAX 10 ps, KLU;
- tran_ls: the same drive in the low-swing mode (ls = 1), the pad 200 fF and 50 ohm to half the
  rail, pull-down code 16 / 52 / 5 at tt / ss / ff (the nearest on 0.55 V in the header), vls at
  the level that gives 50 ohm (below); the rail-legs half at pull-up code 15 (tt, 0.55 V) and 49
  (ss, 0.5225 V) for reference;
- dc_ls: operating points, driving high, the pad into 50 ohm to half the rail, vls swept 0.4 V to
  vdd in 5 mV steps on rails 0.40, 0.5225, 0.55, 0.5775 and 0.75 V; pull-up (vreg - v_pad) /
  i_pad as in the header's low-swing sweep;
- gload: the header's load-on-g deck (a 200 ps ramp on g into one data inverter with o through
  800 ohm to vdd/2, with and without one gu stage and its xdu), charge / vdd on g's rise.
The reference runs check the decks against the header's low-swing edge figures (tt, 0.55 V): gu
after g 92.8 / 106.6 ps here (g rising / falling) against 93.5 / 108.4 ps there, vls down to
1.550 V against 1.546 V; the gload deck gives 25.64 fF for the data inverter and 1.30 / 1.61 fF
for the gu stage (full swing / low swing), as in the header.

**1. Cost.** CPU seconds, schematic, runs paired two at a time (the pair's letter in brackets):

| deck | corner | before (896) | rail legs (1 310) | lean (1 048) |
|---|---|---|---|---|
| half_rl, bench CPU (`signoff sim signoff/tx_sst_half.toml half_rl --corner C --schematic`) | tt | 33 (B), 39 (C) | 50 (A), 53 (C) | 34 (A), 34 (B) |
| half_rl | ss | 39 (E) | 63 (F) | 41 (E), 46 (F) |
| tran_fs, ngspice CPU (1 634 / 1 622 / 1 638 time points at tt / ss / ff, each variant) | tt | 10.24 (B), 11.12 (C), 10.85 (D) | 14.79 (A), 14.92 (C) | 11.83 (A), 12.24 (B), 12.41 (D) |
| tran_fs | ss | 10.85 (G) | 16.76 (H) | 13.49 (G) |
| tran_fs | ff | 11.81 (I) | 19.23 (J) | 15.37 (I) |

(In the pairs H and J the rail legs ran beside a lean copy with the 2.52 / 0.84 um gu inverter of
item 3: 14.16 and 14.50 s.) Within a pair: lean against before 1.03 and 1.05 (half_rl, tt and
ss), 1.20, 1.14, 1.24 and 1.30 (tran_fs: tt twice, ss, ff); rail legs against before 1.36
(half_rl, tt) and 1.34 (tran_fs, tt); lean against rail legs 0.68 and 0.73 (half_rl), 0.80
(tran_fs, tt) and 0.84 / 0.75 for the larger gu inverter (ss / ff). The transient's cost roughly
follows the device count (lean +17 % of MOSFETs for 1.14 to 1.30, rail legs +46 % for 1.34 at
tt); half_rl's DC sweep
costs the rail legs more than their count and the lean half about nothing (likely the rail legs'
node su, which floats between off devices in the full-swing mode where the lean leg has no
floating rail node; not separated). The full-swing figures: half_rl gives the lean half the
rail legs' codes, impedances and return loss to 0.01 dB (tt: lean 19.39 / 18.685 dB, rail legs
19.389 / 18.685; ss: lean 21.137 / 20.139 dB), both 0.3 to 0.4 dB under the before-half's (tt
19.704 / 19.071, ss 21.41 / 20.468), and 257.39 fF at the pad at tt against the rail legs' 257.42
(before 240.44; ss 173.86 against 173.87 and 161.97); in tran_fs at tt the
pad's 0.9 V crossings lag the before-half's by 6.2 / 5.6 ps (rise / fall, mean of 17 edges) on the
lean half and 6.4 / 4.3 ps on the rail legs.
Not run: the lane, model, short, rl, idle and deemph benches and a clean-clone CI with the lean
half; whether it fits the 120 minutes is therefore not shown. By the device count the lane deck
(3 598 MOSFETs, two halves) would hold 304 more MOSFETs instead of 828 (an estimate).

**2. The gate-drive trim** (dc_ls; vls50: the vls that gives 50 ohm; slope dZ/dvls there; band:
the vls error that moves the impedance by 5 %):

| xdu (NMOS lvt, L 0.15) | corner | vls50 on 0.40 / 0.5225 / 0.55 / 0.5775 / 0.75 V | vls50 - vreg | dZ/dvls (ohm/V) | 5 % band (mV) |
|---|---|---|---|---|---|
| 6 um | tt | 1.189 / 1.311 / 1.339 / 1.366 / 1.536 | 0.786 to 0.789 | -122 to -145 | -16 / +19 to -19 / +22 |
| 6 um | ss | 1.297 / 1.422 / 1.450 / 1.479 / 1.654 | 0.897 to 0.904 | -66 to -71 | -31 / +40 to -34 / +44 |
| 6 um | ff | 1.119 / 1.237 / 1.264 / 1.290 / 1.456 | 0.706 to 0.719 | -166 to -205 | -12 / +13 to -14 / +16 |
| 8 um | tt / ss / ff | 1.146 to 1.495 / 1.229 to 1.587 / 1.082 to 1.423 | 0.745 / 0.829 to 0.837 / 0.673 to 0.682 | -150 to -170 / -85 to -96 / -194 to -236 | tightest ff 0.40 V: -10 / +11 |
| 10 um | tt / ss / ff | 1.120 to 1.470 / 1.189 to 1.548 / 1.062 to 1.404 | 0.720 / 0.789 to 0.798 / 0.654 to 0.662 | -161 to -200 / -101 to -115 / -211 to -258 | tightest ff 0.40 V: -9 / +10 |
| 4 um | ss | 1.437 to 1.621 on 0.40 to 0.5775 V; 0.75 V not reached (54.61 ohm at vdd) | | | |
| 3 um | ss | 1.601 on 0.40 V; 0.5225 V and above not reached (50.62 ohm at vdd) | | | |

(4 and 3 um reach 50 ohm at tt on every rail, vls50 up to 1.614 and 1.698 V; ff was not run for
them.)

vls50 follows the rail almost one for one (xdu's source rides on o), so the spread that the code
must cover is the rail's (0.35 V) plus the corners' (about 0.2 V). With the xdu of ls-legs (6 um)
vls50 spans 1.119 V (ff, 0.40 V) to 1.654 V (ss, 0.75 V): at ss on the highest rail it is 56 mV
under vdd (1.71 V), which no source on vdd can make with margin; on tx_ldo's highest rail at ss
(0.707 to 0.711 V, the header) it would be about 1.61 V (vreg + 0.904 V, an estimate from the
table, not simulated). 8 um leaves 123 mV and 10 um 162 mV at ss on 0.75 V; 4 um and 3 um do not
reach 50 ohm at ss. A 6-bit code over the range with five codes of margin at each end (the
present trim's margin):
- vls itself as the code's output, 6 um: 1.068 to 1.704 V, 10.1 mV a code: 1.24 to 1.46 ohm a code
  at tt, 0.67 to 0.72 at ss, 1.67 to 2.07 at ff, so the nearest code is within 0.7 to 2.1 % of 50
  ohm (8 um: 9.5 mV a code, up to 2.25 ohm at ff; 10 um: 9.2 mV, up to 2.37 ohm), against the
  2.6 % that the present rail trim holds; but its top is 6 mV under vdd at ss;
- vls = vreg + an offset set by the code (the source referred to the rail), 6 um: offset 0.687 to
  0.923 V, 3.74 mV a code: 0.25 to 0.77 ohm a code (within 0.8 % of 50 ohm). The highest level
  needed is the same (vreg + 0.90 V at ss): referring the source to the rail makes the step finer,
  not the headroom larger.
The impedance stands on a gate that is only a few hundred mV above threshold, so a vls error of
12 to 16 mV (ff, 6 um) moves it by 5 %: the same slope that makes the step also makes the source's
error an impedance error. The gate held at a fixed vls also makes the lean pull-up less linear
across the swing (a scratch deck rinc: operating points driving high, the pad into 50 ohm to half
the rail +- 5 mV; xdu 6 um at vls50 on the nominal rail against the rail legs at their nearest
codes 15 / 49 / 7): the large-signal impedances 49.996 / 50.001 / 49.992 ohm at tt / ss / ff and
50.092 / 50.049 / 49.621 ohm, the incremental output resistance 44.05 / 47.67 / 40.00 ohm against
49.17 / 49.34 / 48.61 ohm. At ff that alone would put a half driving high at 19.1 dB of return loss
at low frequency (an estimate from |40 - 50| / (40 + 50), not the row ls_return_loss, whose
limit is 12 dB).

**3. The edge** (tran_ls, xdu 6 um, gu inverter PMOS / NMOS in um; "gu after g": g rising / g
falling, mid-level to mid-level; pad: m's vdd/2 crossing to the pad's mid-level, rise / fall;
isolated 1 and 0: the width at the pad's mid-level of the 1 after six 0s and of the 0 after six 1s,
against a UI of 333.3 ps):

| half, gu | corner (rail, vls) | gu after g (ps) | pad rise / fall (ps) | 20-80 % rise / fall (ps) | isolated 1 / 0 (ps) | crowbar (pC) |
|---|---|---|---|---|---|---|
| rail legs, 0.84 / 0.42 | tt (0.55, vls from vdd) | 92.8 / 106.6 | 211.1 / 191.9 | 72.9 / 91.8 | 299.8 / 336.0 | 0.86 to 0.97 |
| lean, 0.84 / 0.42 | tt (0.55, 1.3386) | 72.7 / 137.4 | 243.0 / 159.0 | 157.0 / 64.5 | 233.3 / 399.2 | 0.37 to 0.46 |
| lean, 1.68 / 0.84 | tt | 54.1 / 111.0 | 227.0 / 158.3 | 98.6 / 49.3 | 251.5 / 387.1 | 0.34 to 0.35 |
| lean, 2.52 / 0.84 | tt | 57.4 / 99.4 | 217.2 / 164.2 | 76.9 / 50.9 | 266.9 / 370.9 | 0.37 to 0.38 |
| rail legs, 0.84 / 0.42 | ss (0.5225, vls from vdd) | 130.4 / 132.5 | 274.1 / 230.9 | 115.6 / 116.1 | 242.7 / 312.0 | 0.99 to 1.33 |
| lean, 0.84 / 0.42 | ss (0.5225, 1.4223) | 113.7 / 146.8 | 292.0 / 207.7 | 150.0 / 89.7 | 203.1 / 357.2 | 0.60 to 0.85 |
| lean, 1.68 / 0.84 | ss | 80.0 / 118.1 | 268.7 / 201.9 | 101.0 / 62.8 | 228.9 / 345.1 | 0.51 to 0.56 |
| lean, 2.52 / 0.84 | ss | 84.7 / 105.0 | 255.5 / 209.6 | 82.3 / 65.7 | 247.9 / 322.4 | 0.57 to 0.60 |
| lean, 3.36 / 1.26 | ss | 70.4 / 101.5 | 252.6 / 206.7 | 76.5 / 54.9 | 244.0 / 319.2 | 0.47 to 0.48 |
| lean, xdu 8 um, 2.52 / 1.26 | ss (0.5225, 1.3548) | 71.6 / 128.0 | 274.4 / 200.5 | 111.8 / 53.3 | 217.2 / 347.9 | 0.45 to 0.50 |
| lean, 0.84 / 0.42 | ff (0.5775, 1.2903) | 48.6 / 121.2 | 207.4 / 120.8 | 144.0 / 56.7 | 238.3 / 415.6 | 0.27 to 0.29 |
| lean, 1.68 / 0.84 | ff | 36.3 / 98.0 | 194.0 / 120.9 | 88.6 / 46.1 | 252.9 / 403.4 | 0.24 to 0.25 |
| lean, 2.52 / 0.84 | ff | 38.8 / 87.1 | 184.6 / 125.4 | 66.6 / 47.0 | 267.0 / 389.7 | 0.27 to 0.28 |

Crowbar here: over one UI from 20 ps before g's rising vdd/2 crossing (a falling pad), the rail's
charge less the termination's share, the integral of i_rail - max(0, (v_pad - vreg / 2) / 50 ohm)
(another measure than the header's, so its 0.64 to 0.74 pC is not comparable; the rail legs'
rows are the comparison). Every settled level is the same within 0.5 mV (ss: 0.3919 / 0.1306 V).
The load on g in the full-swing mode (gload, tt; ss in brackets): the gu stage adds 1.30 (1.24) fF
at 0.84 / 0.42 um, 2.63 (2.53) fF at 1.68 / 0.84, 3.46 (3.31) fF at 2.52 / 0.84, 3.99 (3.83) fF at
2.52 / 1.26 and 4.81 (4.61) fF at 3.36 / 1.26, against the data inverter's 25.64 (25.25) fF: 5.1,
10.3, 13.5, 15.6 and 18.8 %. tran_fs on a lean copy with the 2.52 / 0.84 um gu inverter: the pad's
crossings lag the before-half's by 9.2 / 9.3 ps (rise / fall), 3 ps more than with the minimum
inverter, the two edges alike (13.45 CPU s, run beside the xdu 8 um row).
What it shows: on the schematic at ss a gu inverter of 2.52 / 0.84 um on vls = 1.42 V carries the
isolated 1 as wide as the rail legs do (247.9 against 242.7 ps) with half their crowbar; the
minimum inverter on the lean supply is slower than on ls-legs (203.1 ps), because vls (1.29 to
1.42 V on the nominal rails) is lower than the vdd it replaces, a stiff supply but not a stronger
one. In every lean row the pull-up's edge reaches the pad 46 to 87 ps after the pull-down's would
(rise minus fall delay), against 19 to 43 ps on the rail legs: the isolated 0 is 75 to 177 ps
wider than the isolated 1 (36 and 69 ps on the rail legs). The pull-up waits for gu (one stage
after g), and xdu reaches its impedance only near gu's top (vls50 is vreg + 0.7 to 0.9 V); the
lean fall is earlier than the rail legs' (159 against 192 ps at tt), likely because the xdu that
is driven less lets go sooner (not separated). That
offset has no knob in this leg yet (a delayed pull-down in the low-swing mode, or an earlier gu
path, would be one); it was not taken further. Not run: the extracted layout (the lean leg is
not drawn), so the ss failure on the layout (the failure note 'ls_driver: at ss on the extracted
rail legs an isolated bit does not reach the pads') is neither reproduced nor cleared here.

**4. What a per-half vls source must give** (a requirement for a block not built; figures from
tran_ls and dc_ls above, xdu 6 um, gu inverter 2.52 / 0.84 um):
- Range: 1.12 to 1.65 V as a plain level, or vreg + 0.69 to 0.92 V referred to the rail, 6-bit,
  monotonic; 0 V in the full-swing mode (a vls above 0 with g low would turn xdu on against the
  keeper and pull the pad to the off rail), and the same level on the replica's rail leg, since
  the calibration finds the code there.
- Charge: the 32 gu inverters draw 0.31 to 0.39 pC from vls on each rising pad (0.25 to 0.29 pC with
  the minimum inverter, 0.36 to 0.44 pC at 3.36 / 1.26 um), peaks 3.2 to 3.3 mA (3.9 mA at 3.36 /
  1.26 um, 1.5 to 1.6 mA with the minimum inverter); gu discharges to vss on a falling pad. The
  mean is data-dependent: 0.19 to 0.26 mA on the 40-bit pattern (8 rising edges), up to about 0.6
  mA on 1010 (1.5 G rising edges a second times 0.39 pC).
- Sag: the 5 % band above is -12 mV at ff (-16 mV at tt, -31 mV at ss), the whole impedance
  budget; with a third of it left to the source (the rest to the code's step, mismatch and the
  comparator's offset) vls must hold within about 4 mV through an edge and between patterns.
  The edge's charge then comes from local capacitance: C >= 0.39 pC / 4 mV, about 100 pF a half
  (30 pF for the whole 12 mV), and the source's output resistance at low frequency under about
  4 mV / 0.6 mA = 7 ohm, so that a change of pattern between calibration and data does not move
  the impedance (estimates from the charges above).
- Checked in two scratch runs (tran_ls at ff, the tightest band, rail 0.5775 V, gu 2.52 / 0.84 um):
  vls from its ideal level through a bench resistor of 7 ohm, with 50 kit MIMs of 30 x 30 um
  (sky130_fd_pr__cap_mim_m3_1, 45 000 um2, about 100 pF nominal, not measured at ff) on the vls
  pin: vls sags by up to 5.1 mV and the pull-up impedance read from the pad's level in each 1 bit
  (against the ideal-source run, 0.40 ns + 0.5 UI and + 0.9 UI after the source's change; the pad
  crosses 0.31 to 0.37 ns after it) moves by up to 0.81
  ohm (1.6 %); through 100 ohm with the same capacitors, 18.7 mV and 3.46 ohm (6.9 %). The edges
  did not move (the isolated 1 266.4 and 266.1 ps against 267.0 ps). That much capacitance is
  about the area of the half itself (41 590 um2 as drawn on ls-legs).
Feasibility: the cost is the lean leg's case (the half's transient +14 to 30 % over the half
before the rail devices, half_rl +3 to 5 %, against +34 to 36 % for the rail legs at tt);
the trim range is reached at every corner and rail with 6 um and more, the step is as fine as the
present trim's or finer, but at ss on the 0.75 V rail the source has 56 mV of headroom under vdd
(about 95 mV on tx_ldo's highest rail at ss, an estimate; 123 and 162 mV with xdu 8 and 10 um,
whose gates take more charge and whose isolated 1 is narrower, 217.2 ps at 8 um); the source is a
precision block (4 mV, 100 pF or more a half, under 7 ohm, 0 V in full swing) that is not
designed; and the pull-up's late edge against the pull-down is a new offset of 46 to 87 ps. None
of the lean leg is in the design files.

## Measured since: the lane at tt with and without the rail legs, side by side

The two trees run at the same time, each alone in its own worktree and run folder, two ngspice
processes each, nothing else heavy on the machine: main at 1fb929c (the lane in two segments of
128 compared bits, the model stage's cheaper decks) and the branch ls-next at e70c6df (ls-legs
with main at 1fb929c merged into it: the rail legs, their layout, tx_ldo wired into the lane top,
off), each after its own `make extract`, by `GOSTEADY_SLOT_DIR=DIR LANE_JOBS=2
GOSTEADY_MODEL_JOBS=1 nice -n 10 /usr/bin/time -v signoff sim signoff/tx.toml lane --corner tt -j 1
--out DIR` (schematic, with the four drawn blocks extracted):

| | main (1fb929c) | rail legs (e70c6df) | ratio |
|---|---|---|---|
| whole bench, CPU (user + system) | 1 195 s | 1 569 s | 1.31 |
| whole bench, wall | 608 s | 770 s | 1.27 |
| a segment's analysis (8 570 time points in both) | 537 to 538 s | 659 to 666 s | 1.23 |
| a segment's largest ngspice program size | 625 MB | 802 MB | 1.28 |
| eye height / width | 407.58 mV / 0.8594 UI | 406.47 mV / 0.875 UI | |
| energy | 15.049 pJ/bit | 15.204 pJ/bit (driver 12.003 against 11.848) | |
| cm_tone at tt | 3.495 mV | 3.108 mV | |

Every lane row at tt is met on both (but the stretch row energy_stretch, which gates nothing).
So on the present decks the rail legs cost the lane 1.31 times its CPU at tt, where the estimate
above took 1.45 from a segment of 64 bits without the model stage. The legs still do not merge:
on the extracted half the bench ls_driver stops at ss (the isolated bit, above), and a bench that
stops fails the sign-off whatever its pending rows say; and the whole CI with the legs has not
been run.

The whole CI on main at 1b0b906, with these decks (`bash .ci/run` on a clean clone, exit 0, this
8-core machine, nothing else heavy beside it), took 43.6 minutes and 13 423 CPU s (README, the CI
section), against 58.8 minutes and 15 355 CPU s at 316dfd5; the estimate of about 130 minutes
above was made from the run at 93ad9a0 on the decks of then, and is not remade here. What holds
the legs back now is, first, the two failures on their extracted layout (the bench ls_driver
stops at ss on the isolated bit, and ls_energy is 6.711 pJ/bit at tt against 6), and then a
clean-clone CI with them, which has not been run.
