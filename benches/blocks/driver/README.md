# Block benches: tx_sst_half and tx_predrv (plain ngspice decks)

Three decks against circuits/tx_sst_half.spice (ports m p pu0..pu5 pd0..pd5 post0..post31 en pad
vdd vss; codes are six bits, 0..63, bit 0 the trim's half unit, txlane/codes.py), circuits/tx_predrv.spice (tran_driver.sp only) and the design-time header
build/hdr/tt.spice (written by scripts/dev_headers.sh). The circuit includes are relative to this
folder, which ngspice resolves against the deck's own folder, so run each deck from a run folder
outside the repository (ngspice writes its side files, such as bsim4v5.out, into the current
folder). The header line is a path relative to the deck (`.include ../../../build/hdr/tt.spice`, written by `make headers`); for ss or
ff, change the corner on that line before the run and back afterwards.

    REPO=$(pwd)   # from the repository root; RUN: a run folder outside the repository
    mkdir -p "$RUN" && cd "$RUN"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
    ngspice -b "$REPO"/benches/blocks/driver/zout_code.sp   > zout_code.log
    ngspice -b "$REPO"/benches/blocks/driver/tran_driver.sp > tran_driver.log
    ngspice -b "$REPO"/benches/blocks/driver/leak_cpad.sp   > leak_cpad.log

The .spiceinit is the one the Python block benches write (clk_mux/).

Three more: `pad_rl.sp` (a plain deck like the three above, but its header line names ss; for tt
or ff run a copy whose header and `.param cpu cpd` lines are edited, e.g. with sed, in the run
folder), and two Python scripts that write their own decks into `--run`:

    python3 benches/blocks/driver/deemph_dc.py CORNER [--pu CODE] [--pd CODE] [--half FILE] [--run DIR]
    python3 benches/blocks/driver/trim_bounce.py CORNER [--pu CODE] [--pd CODE] [--post K] [--bits N]
        [--stiff] [--half FILE] [--run DIR] [--compare FILE.npz]

- `zout_code.sp` (operating points, about 90 s): one half, all legs on the main tap, pad into 50 ohm
  to vdd/2, pu = pd = code 0..63. Prints a table: codes, zpu and zpd of the half (ohm), and of one
  separate leg zlpu / zlpd (pad condition, 1600 ohm to vdd/2), zrpu / zrpd (replica condition,
  1600 ohm to vss or vdd) and lin_pu / lin_pd = (z_replica / z_pad - 1) in %.
- `tran_driver.sp` (transient of 10.7 ns, about 10 min): two tx_predrv and two tx_sst_half wired
  as in the lane, 100 ohm differential load, 3 Gb/s PWL data through kit inverters, cpu = 20,
  cpd = 18 (the five-bit 10 / 9 of the earlier runs, doubled), npost = 0. Prints `RESULT` lines: pad levels, pad 20-80 % edges (isolated and
  alternating), delay a -> differential zero crossing, main predriver y/yb skew and edges, leg
  gate (xhp.xleg0.g) edges, static power, energy per transition and per bit.
- `leak_cpad.sp` (operating points and AC, about 20 s): part A, en = 0 with all trim inputs high,
  m = p high then low, pad forced to 0, vdd/2 and vdd: `LEAK` lines with ipad (positive from the
  pad into the forcing source) and isup (drawn from vdd). Part B, en = 1, cpu = 20, cpd = 18, pad
  through 50 ohm to vdd/2: tables of c_pad = Im(Y)/(2 pi f) and r_pad = 1/Re(Y) at 0.5 to 2.5 GHz,
  driving high (in2 = 1) and low (in2 = 0).

- `pad_rl.sp` (ac, about 5 s): two halves at codes cpu / cpd, all legs on the main tap, driving
  high and then low, each pad biased through 50 ohm to vdd/2 with 200 fF of pad; the second half
  has 1 nF from each trim and base gate net to ground (a diagnostic that holds them). Prints
  c_pad (driver alone), r_pad and the single-ended return loss with the pad from 10 MHz to
  1.5 GHz for both halves.
- `deemph_dc.py` (operating points, about 1 min): both halves into 100 ohm as wired in the lane,
  post settings 0..15; v_first (every leg driving the same way), v_steady (32 - k main legs
  against k post legs), the de-emphasis in dB against the nominal, the first setting at or above
  6 dB and the largest step up to it; at setting 8, the split of one main and one post leg's drop
  between trim network, data transistor and resistor, and how much more resistive the fighting
  side is than without the fight. Codes default to the sign-off run's five-bit codes (tt 10/8,
  ss 25/25, ff 3/2) doubled: tt 20/16, ss 50/50, ff 6/4 (old code k is about new code 2k).
- `trim_bounce.py` (transient, about 10 min at ss): two tx_predrv and two tx_sst_half as in the
  lane into the long channel and its termination, PRBS7 (160 bits) through kit inverters, post 8;
  prints how far every trim and base gate net of both halves (and a leg's sp / sn) moves from its
  level after the first 10 ns, the near-end eye at its best phase and the far-end eye
  (txlane.measure.compare_bits); `--stiff` puts 1 nF on each of those nets (the diagnostic
  reference); `--compare` gives the differences of the near-end and far-end samples against the
  waveform file (.npz) of another run.

These are design decks: no pass/fail check, no pytest cases, not part of a signoff configuration.
A code outside 0..63 stops each of them with an error: the plain decks check their `.param cpu
cpd` in the .control block (non-zero exit), the Python scripts their `--pu` / `--pd` (exit 2).

## Runs at six-bit codes (2026-12-20)

Schematic, ngspice-45, build/hdr/tt.spice (`make headers`), the decks as committed at b8e465e on
circuits/tx_sst_half.spice and circuits/tx_predrv.spice of 7fda77f (the trim with its half unit),
run folder build/scratch/driver_tt of the worktree with the .spiceinit above, one ngspice at a
time; each exited 0. At tt only.

`ngspice -b benches/blocks/driver/zout_code.sp` (all 64 codes; 92 CPU s; ohm for z, % for lin; leg
figures are one leg of 32):

| code | zpu | zpd | zlpu | zrpu | lin_pu | zlpd | zrpd | lin_pd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 75.69 | 83.59 | 2422.0 | 2957.7 | 22.12 | 2674.9 | 3246.8 | 21.38 |
| 1 | 72.63 | 79.10 | 2324.3 | 2787.3 | 19.92 | 2531.2 | 3009.7 | 18.90 |
| 16 | 52.44 | 51.78 | 1678.1 | 1803.3 | 7.47 | 1657.1 | 1757.5 | 6.06 |
| 18 | 51.20 | 50.29 | 1638.4 | 1750.8 | 6.86 | 1609.2 | 1697.3 | 5.48 |
| 19 | 50.62 | 49.61 | 1619.7 | 1726.4 | 6.59 | 1587.5 | 1670.3 | 5.21 |
| 20 | 50.11 | 48.99 | 1603.5 | 1705.3 | 6.35 | 1567.5 | 1645.6 | 4.98 |
| 21 | 49.59 | 48.39 | 1587.0 | 1684.0 | 6.11 | 1548.6 | 1622.3 | 4.76 |
| 22 | 49.14 | 47.84 | 1572.6 | 1665.5 | 5.91 | 1531.0 | 1600.9 | 4.56 |
| 32 | 45.60 | 43.76 | 1459.3 | 1523.6 | 4.41 | 1400.2 | 1444.5 | 3.17 |
| 62 | 40.65 | 38.28 | 1300.8 | 1335.2 | 2.65 | 1224.9 | 1244.8 | 1.62 |
| 63 | 40.55 | 38.17 | 1297.5 | 1331.5 | 2.62 | 1221.6 | 1241.0 | 1.59 |

Every even code 2k gives the five-bit code k's figures of the table below to the printed digits
(the half unit is off there; codes 0, 16, 18, 20, 22, 32, 62 against 0, 8, 9, 10, 11, 16, 31).
50 ohm falls between codes 20 and 21 for the pull-up and between 18 and 19 for the pull-down. One
code step there is 0.51 to 0.52 ohm of the pull-up (codes 19 -> 20 -> 21) and 0.63 to 0.68 ohm of
the pull-down (18 -> 19 -> 20), about half of the five-bit step (0.97 and 1.30 ohm at 10 -> 11 and
9 -> 10). In the half's conductance the half unit's step (code 2k -> 2k + 1) is 0.527 to 0.534
of the unit step (2k -> 2k + 2) for the pull-up and 0.507 to 0.519 for the pull-down over all the
codes, so that in ohm the pull-up's steps come in near pairs (0.584, 0.506, 0.517, 0.449 ohm for
18 -> 19 -> 20 -> 21 -> 22) and the pull-down's fall more evenly. The largest step is the first, 0 -> 1: 3.05 ohm (pull-up), 4.49 ohm
(pull-down); the smallest the last, 62 -> 63: 0.10 / 0.11 ohm. The full table is in the run's
zout_code.log. Not run at ss or ff.

`ngspice -b benches/blocks/driver/tran_driver.sp` (cpu = 20, cpd = 18, npost = 0; 931 CPU s):

| figure | value |
| --- | --- |
| txp high / txn low in the static window | 1.34988 / 0.450436 V |
| pad 20-80 % rise / fall, isolated | 31.17 / 26.26 ps |
| pad 20-80 % rise / fall, alternating | 30.60 / 26.34 ps |
| delay a -> differential zero crossing, rise / fall | 321.3 / 318.5 ps |
| main predriver y/yb skew, rise / fall | 2.27 / -3.57 ps |
| main predriver y 20-80 % rise / fall | 45.86 / 43.21 ps |
| leg 0 gate (AOI22 output) 20-80 % rise / fall | 108.7 / 101.3 ps |
| static power (vdd, both halves and predrivers) | 16.25 mW |
| energy per transition (both streams, both halves) | 7.152 pJ |
| energy per bit: static / dynamic / total | 5.416 / 3.576 / 8.992 pJ |

This is also the first run of this deck with tx_predrv's present yb path (transmission gate NMOS
1.5 um, i3b's PMOS 13 um): the skew and the predriver's edges moved with that, not with the codes.

`ngspice -b benches/blocks/driver/leak_cpad.sp` (20 CPU s). Part A (en = 0, pu = pd = 63, A):

| m = p | pad | ipad | isup |
| --- | --- | --- | --- |
| high | 0 | 2.151e-07 | 2.294e-07 |
| high | vdd/2 | 1.426e-07 | 1.572e-07 |
| high | vdd | -3.06e-10 | 1.431e-08 |
| low | 0 | 2.490e-08 | 2.789e-08 |
| low | vdd/2 | 2.23e-09 | 6.63e-09 |
| low | vdd | -2.33e-09 | 2.98e-09 |

Part B (en = 1, cpu = 20, cpd = 18):

| f (GHz) | c_pad high (fF) | r_pad high (ohm) | c_pad low (fF) | r_pad low (ohm) |
| --- | --- | --- | --- | --- |
| 0.5 | 279.2 | 51.63 | 306.2 | 51.37 |
| 1.0 | 255.9 | 51.07 | 285.4 | 50.89 |
| 1.5 | 241.7 | 50.32 | 275.0 | 50.22 |
| 2.0 | 227.8 | 49.46 | 265.6 | 49.39 |
| 2.5 | 214.2 | 48.56 | 256.0 | 48.45 |

`python3 benches/blocks/driver/deemph_dc.py tt --run ...` (its default codes at tt, 20 / 16; 71 CPU
s): every figure as in the five-bit run at codes 10 / 8 below to the printed digits (v_first
891.56 mV; setting 8 5.771 dB; first setting at or above 6 dB 9; largest step up to it 1.140 dB,
8 -> 9; at setting 8 the post legs' pull-down +9.47 %, the main legs' pull-up +2.40 % more
resistive than without the fight).

`ngspice -b` on a copy of pad_rl.sp with the tt header and `.param cpu=20 cpd=16` (9 CPU s):
driver's own c_pad at 10 MHz / 0.11 GHz / 0.73 GHz (the grid points) and the worst single-ended
return loss from 10 MHz to 1.5 GHz with 200 fF of pad, driving high / low:

| corner | c_pad high, as drawn | c_pad high, nets held | worst RL as drawn | worst RL nets held |
| --- | --- | --- | --- | --- |
| tt | 664 / 458 / 265 fF | 313 / 313 / 305 fF | 19.67 / 18.58 dB | 18.84 / 17.20 dB |

(driving low, as drawn: 1211 / 578 / 307 fF). The worst return loss is at 1.5 GHz in each case.

`python3 benches/blocks/driver/trim_bounce.py tt --run ...` (its defaults at tt: codes 20 / 16, the
long preset's post 11, 160 bits, nets as drawn; 354 CPU s). No five-bit run at tt stands beside
it (the five-bit runs below are at ss, post 8), and no `--stiff` reference was run:

| figure | value |
| --- | --- |
| largest movement, nets of conducting units (ptb, pt2, pt4, ntb, nt4, both halves) | 67.2 to 88.4 mV |
| largest movement, nets of units that are off (pt0, pt1, pt3, pt5, nt0..nt3, nt5) | 2.1 to 19.0 mV |
| a main leg's sp / sn | 218.8 / 194.2 mV |
| far-end eye height / width (128 bits, no error) | 403.1 mV / 0.859 UI |
| near-end eye height at its best phase | 571.7 mV |

No deck was run at ss or ff at six-bit codes.

## Runs at five-bit codes (before the trim's half unit), 2026-12-18 and 2026-12-19

This section and the next were taken with the five-bit trim (codes 0..31, no half unit, ports
pu0..pu4, pd0..pd4): old code k is about new code 2k. Schematic simulations at tt only (ngspice-45, build/hdr/tt.spice), 2026-12-18, with the commands
above in a run folder outside the repository, one ngspice at a time; each exited 0. Not run at ss or ff.

`zout_code.sp` (ohm for z, % for lin; leg figures are one leg of 32):

| code | zpu | zpd | zlpu | zrpu | lin_pu | zlpd | zrpd | lin_pd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 75.69 | 83.59 | 2422.0 | 2957.7 | 22.12 | 2674.9 | 3246.8 | 21.38 |
| 8 | 52.44 | 51.78 | 1678.1 | 1803.3 | 7.47 | 1657.1 | 1757.5 | 6.06 |
| 9 | 51.20 | 50.29 | 1638.4 | 1750.8 | 6.86 | 1609.2 | 1697.3 | 5.48 |
| 10 | 50.11 | 48.99 | 1603.5 | 1705.3 | 6.35 | 1567.5 | 1645.6 | 4.98 |
| 11 | 49.14 | 47.84 | 1572.6 | 1665.5 | 5.91 | 1531.0 | 1600.9 | 4.56 |
| 16 | 45.60 | 43.76 | 1459.3 | 1523.6 | 4.41 | 1400.2 | 1444.5 | 3.17 |
| 31 | 40.65 | 38.28 | 1300.8 | 1335.2 | 2.65 | 1224.9 | 1244.8 | 1.62 |

50 ohm falls between codes 10 and 11 for the pull-up and between 9 and 10 for the pull-down.
The full 32-row table is in the run's zout_code.log.

`tran_driver.sp` (cpu = 10, cpd = 9, npost = 0; with tx_predrv's first yb path, before its
transmission gate NMOS went from 2 to 1.5 um and i3b's PMOS from 15 to 13 um: not rerun since),
rerun on 2026-12-19 after the legs' AOI22 was
doubled and tx_predrv scaled up (the first run, on 2026-12-18, had the first-cut cells: leg gate
edges 186 / 172 ps, pad edges 49 / 45 ps, delay 398 / 434 ps, 7.525 pJ a bit):

| figure | value |
| --- | --- |
| txp high / txn low in the static window | 1.34989 / 0.450466 V |
| pad 20-80 % rise / fall, isolated | 31.25 / 26.30 ps |
| pad 20-80 % rise / fall, alternating | 30.63 / 26.39 ps |
| delay a -> differential zero crossing, rise / fall | 320.3 / 324.7 ps |
| main predriver y/yb skew, rise / fall | 16.12 / -3.44 ps |
| main predriver y 20-80 % rise / fall | 49.33 / 46.07 ps |
| leg 0 gate (AOI22 output) 20-80 % rise / fall | 108.7 / 101.6 ps |
| static power (vdd, both halves and predrivers) | 16.26 mW |
| energy per transition (both streams, both halves) | 7.238 pJ |
| energy per bit: static / dynamic / total | 5.420 / 3.619 / 9.039 pJ |

The zout_code.sp and leak_cpad.sp figures above and below were the same in the rerun (the AOI22
carries no static current).

`leak_cpad.sp` part A (en = 0, A):

| m = p | pad | ipad | isup |
| --- | --- | --- | --- |
| high | 0 | 2.146e-07 | 2.276e-07 |
| high | vdd/2 | 1.423e-07 | 1.554e-07 |
| high | vdd | -3.01e-10 | 1.299e-08 |
| low | 0 | 2.483e-08 | 2.740e-08 |
| low | vdd/2 | 2.26e-09 | 6.20e-09 |
| low | vdd | -2.27e-09 | 2.57e-09 |

Part B (en = 1, cpu = 10, cpd = 9):

| f (GHz) | c_pad high (fF) | r_pad high (ohm) | c_pad low (fF) | r_pad low (ohm) |
| --- | --- | --- | --- | --- |
| 0.5 | 284.5 | 51.54 | 305.5 | 51.35 |
| 1.0 | 251.2 | 50.79 | 282.2 | 50.83 |
| 1.5 | 226.9 | 49.93 | 269.8 | 50.14 |
| 2.0 | 206.4 | 49.11 | 259.1 | 49.34 |
| 2.5 | 189.7 | 48.37 | 249.1 | 48.45 |

c_pad falls with frequency (about 285 to 190 fF driving high), so the pad side is not a single
capacitor: the leg resistors sit between the pad and the devices' capacitance.

## Runs of 2026-12-19 (five-bit codes): de-emphasis, trim-net movement, return loss

Schematic, ngspice-45, build/hdr headers, run folders outside the repository, one or two
ngspice at a time.

`python3 benches/blocks/driver/deemph_dc.py tt|ss|ff` (codes 10/8, 25/25, 3/2), dB:

| setting | nominal | tt | ss | ff |
| --- | --- | --- | --- | --- |
| 1 | 0.561 | 0.520 | 0.535 | 0.509 |
| 4 | 2.499 | 2.353 | 2.406 | 2.310 |
| 7 | 4.998 | 4.770 | 4.853 | 4.702 |
| 8 | 6.021 | 5.771 | 5.862 | 5.696 |
| 9 | 7.180 | 6.911 | 7.010 | 6.830 |
| step 8 -> 9 (the largest up to the first setting at or above 6 dB, 9) | 1.159 | 1.140 | 1.147 | 1.134 |
| v_first (differential) | | 891.56 mV | 844.96 mV | 920.06 mV |
| setting 8: post legs' pull-down / main legs' pull-up, more resistive than without the fight | | +9.47 / +2.40 % | +6.11 / +1.68 % | +13.62 / +2.88 % |

tx_sst_half's header gives the whole table, the cause and a trial leg with more of its resistance
in the res_high_po (weighed and not taken).

`python3 benches/blocks/driver/trim_bounce.py ss --post 8` and `... ss --post 8 --stiff` (codes 25/25,
post 8, 160 bits; 128 far-end bits compared):

| figure | nets as drawn | nets held (1 nF each) |
| --- | --- | --- |
| largest movement, nets of conducting units (ptb, pt0, pt3, pt4, ntb, nt0, nt3, nt4, both halves) | 41.3 to 55.1 mV | under 0.14 mV |
| largest movement, nets of units that are off (pt1, pt2, nt1, nt2) | 2.3 to 13.9 mV | under 0.01 mV |
| a main leg's sp / sn | 139.3 / 129.9 mV | 140.8 / 132.3 mV |
| far-end eye height / width | 312.5 mV / 0.797 UI | 309.8 mV / 0.781 UI |
| far-end samples, largest / rms difference between the two | 2.4 / 1.2 mV | |
| near-end samples, largest / rms difference | 8.6 / 5.1 mV (as drawn about 4 mV larger) | |

`ngspice -b pad_rl.sp` at ss (codes 25/25), and copies at tt (10/8) and ff (3/2): driver's own
c_pad driving high at 10 MHz / 0.1 GHz / 0.73 GHz, and the worst single-ended return loss from
10 MHz to 1.5 GHz with 200 fF of pad, driving high / low:

| corner | c_pad as drawn | c_pad nets held | worst RL as drawn | worst RL nets held |
| --- | --- | --- | --- | --- |
| tt | 663 / 456 / 264 fF | 311 / 311 / 304 fF | 19.69 / 18.61 dB | 18.86 / 17.23 dB |
| ss | 681 / 273 / 187 fF | 235 / 235 / 227 fF | 21.08 / 19.96 dB | 20.26 / 18.60 dB |
| ff | 757 / 605 / 370 fF | 407 / 407 / 399 fF | 17.99 / 16.79 dB | 17.22 / 15.50 dB |

The worst return loss is at 1.5 GHz in every case. Holding the nets (decoupling or stiffer
decode gates) would remove the low-frequency excess of c_pad but cost 0.8 to 1.4 dB of return
loss at the top of the band and no eye, so the nets stay as drawn (tx_sst_half's header).
These are one half, single-ended; the differential return loss of the specification's row is the
return-loss bench's (not run here).
