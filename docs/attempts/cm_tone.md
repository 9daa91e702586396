# cm_tone: attempts on the predriver at the pads' common-mode tone (open)

Row: cm_tone, lane.cm_tone_mv, at most 5 mV at every corner: the 3 GHz line of (V_P + V_N) / 2 at
the pads with PRBS7 (txlane.common_mode). The lane's figures in the clean-clone sign-off run at
386a53f: 9.917 mV at ss, 3.058 mV at tt, 4.785 mV at ff (tx_sst_half extracted, tx_predrv
schematic). Aim of this work: the predriver alone, measured on the driver without the lane (the
proxy below), under about 3.5 mV at ss, tt and ff with predrv_edge (at most 80 ps) still met.

## The proxy

benches/predrv_load/predrv_load.py, figure cm_tone_mv (no row in signoff/tx_predrv.toml): the
main and the post tx_predrv, their inputs from copies of tx_mux4to1's output stage, both
tx_sst_half (extracted layout) as circuits/tx_lane.spice wires them at the codes of the lane's
sign-off run, the long preset (11 of 32 legs on the post tap), 200 fF at each pad and a 100 ohm
differential termination; the 3 GHz amplitude computed by txlane.common_mode.common_mode_tones,
the lane bench's code. It prints beside it pad_dly_diff_ps: the mean delay of the pads' falling
mid-level crossings minus that of their rising ones, after the predriver input's crossing (at
every transition one pad rises and the other falls: a difference is a common-mode glitch of the
same sign at every transition, the 3 GHz line), and the pads' slopes at those crossings. The
proxy has no channel, so its common mode sees only the driver's impedance and the pads: it reads
higher than the lane (at tt about 6 mV where the lane has 3.1 mV).

Design runs (all below): scratch copies of circuits/tx_predrv.spice with the sizes changed (not
kept), each through a scratch copy of signoff/tx_predrv.toml naming it as the schematic and
running the bench with `--bits 40` (40 bits in the window after 8 of prefix), `signoff sim
CONFIG predrv_load --corner C --schematic`, the bench as at 888e34d (the pads' slopes below by
reading the same records again with the bench's code of c1d4960); tx_predrv schematic (fingers
as before c1d4960), tx_sst_half extracted. Sizes are total widths in um (NMOS / PMOS),
L = 0.15; base = the drawn sizes: i3 6 / 15, i3b 6 / 13, i4 and i4b 16 / 42. A 40-bit window is
not the whole period: against the whole-period figures of the drawn layout below, base's 40-bit
tones differ by up to 4.5 mV (ff 8.1 against 3.66 mV), so the table compares runs at one corner
and the fits are rough.

| run | change from base | corner | pad_dly_diff_ps | cm_tone_mv | edge_ps |
|---|---|---|---|---|---|
| base | - | tt | -8.22 | 6.04 | 58.96 |
| base | - | ss | -16.47 | 14.28 | 71.22 |
| base | - | ff | -3.34 | 8.13 | 50.97 |
| v1 | i3 7 / 12, i3b 7 / 10 | tt | +24.63 | 40.84 | 62.00 |
| v2 | i3 6.3 / 14.1, i3b 6.3 / 12.1 | tt | +1.99 | 13.85 | 59.82 |
| v4 | i4, i4b PMOS 48 | tt | +8.45 | 20.40 | 53.90 |
| v6 | i4, i4b PMOS 48; i3 5.6 / 16, i3b 5.6 / 14 | tt | -3.92 | 8.14 | 53.89 |
| v6 | same | ss | -12.42 | 12.19 | 68.10 |
| v6 | same | ff | +1.97 | 13.88 | 45.43 |
| v7 | i4, i4b PMOS 48; i3 5.4 / 16.8, i3b 5.4 / 14.8 | tt | -12.51 | 6.44 | 53.92 |
| v7 | same | ss | -22.78 | 21.23 | 68.38 |
| v8 | v6 with the i3 and i3b NMOS lvt, 4.4 um | tt | -8.91 | 6.16 | 54.14 |
| v8 | same | ss | -22.11 | 19.93 | 68.52 |
| v9 | v6 with i4, i4b NMOS 12 | ss | +33.05 | 45.68 | 84.29 |
| v10 | i4, i4b 13 / 52; i3 4.5 / 19.3, i3b 4.5 / 17.3 | tt | -9.62 | 5.77 | 63.68 |
| v10 | same | ss | -19.00 | 20.03 | 82.21 |

## Attempt 1: the predriver's fall against its rise (timing)

Tried: a stronger i3 NMOS and weaker i3 PMOS (v1, v2; and the other way in v6, v7) move the
falling outputs of both y and yb against their rising ones, which moves pad_dly_diff_ps by about
33 ps at tt for 1 um of NMOS and 3 um of PMOS (v1), linearly (v2: 0.3 of that step, +10.2 ps).
Result: the tone is not least where the pads' crossings line up. At tt, tone^2 = k^2 (x - x0)^2
+ q^2 through base, v2 and v1 (x = pad_dly_diff_ps) gives k = 1.23 mV/ps, x0 = -8.1 ps and
q = 6.0 mV: the drawn sizes already sit at the best timing at tt (-8.2 ps), and the 6 mV left
does not depend on the timing. At ss the same sizes sit 8 to 10 ps earlier than the best timing
there (base, v6 and v7 give x0 between -6 and -9 ps and q between 9.6 and 11.4 mV for k from 1.1
to 1.3 mV/ps), and at ff a few ps later (base -3.3 ps, 8.1 mV; v6 +2.0 ps, 13.9 mV): the spread
between the corners is the legs', the same sizes move all three corners together, so one corner
gains what another loses (v6 against base: ss 14.3 -> 12.2 mV, ff 8.1 -> 13.9 mV).

## Attempt 2: the pads' edge shapes through the predriver's slews

Seen: the mean common mode around a transition (conditional average of the records, a scratch
script, not kept) is a doublet at tt (v6: +24 mV 30 ps before the differential crossing, -45 mV
30 ps after) and a dip at ss: each pad falls later and faster than the other rises. The pads'
slopes at their crossings: rising 8.70, falling 11.66 mV/ps at tt (v6); 5.24 and 9.45 mV/ps at ss
(v6; base 5.11 and 9.44). Slopes that differ leave a line that no timing cancels: the 3 GHz content
of a slower edge is smaller. That is the q above.
Tried: a faster rise of y and yb (i4 PMOS 48, v4, v6, v7: y's rise 59.8 -> 53.7 ps at tt), with
the timing re-centred by i3 (v6, v7): q at tt 6.0 -> 5.4 mV (fit through v4, v6, v7: x0 = -9.4
ps, k = 1.10 mV/ps). A slower fall as well (v10: i4 NMOS 13, PMOS 52, i3 re-centred): 5.77 mV at
tt at x = -9.6 ps, and at ss y's and yb's falls take 78.5 and 82.2 ps, past predrv_edge's 80 ps,
while the pads' slopes at ss stay 5.33 / 9.77 mV/ps. v9 (i4 NMOS 12 alone) at ss: 84.3 ps.
Result: the legs' AOI22 and data inverter set the pads' edges; the predriver's slew moves them
little within the 80 ps that predrv_edge allows.

## Attempt 3: a corner-tracking asymmetry (lvt NMOS in the rising path)

Tried: the spread between the corners looked like the legs' pull-down (lvt data NMOS) gaining on
their pull-up (regular devices) at ss; an lvt NMOS in the rising path of y and yb (i3 and i3b,
v8) would make the predriver's rise gain in the same way and cancel it.
Result: the other way: against v6 the lvt NMOS moved pad_dly_diff_ps by -5.0 ps at tt and -9.7 ps
at ss (the pads' falls earlier still at ss). Dropped.

## Where it stands

The drawn sizes (base) are kept: among the runs above they give the smallest largest tone over
the corners that were run on each (tt 6.0, ss 14.3, ff 8.1 mV, 40 bits). On the drawn layout,
over the whole PRBS7 period (`signoff run signoff/tx_predrv.toml -j 2` at 213125a, extracted
tx_predrv and tx_sst_half, 127 bits): cm_tone_mv 7.28 at tt, 13.60 at ss and 3.66 at ff, the pads'
falls 5.4, 7.4 and 9.9 ps before their rises, their slopes 8.79 / 11.95 (tt), 5.38 / 9.30 (ss)
and 11.57 / 15.49 mV/ps (ff), rising / falling. Missed at tt and ss against the aim of 3.5 mV.
What is left is the legs' rise against their fall: at ss the pads rise at about 0.58 of the slope
at which they fall. A change of tx_sst_half (its pull-up faster, or its pull-down slower, at ss
most of all) is what the row needs; it is not made here.

One trial on the legs, for the size of that lever (scratch copies of the bench and of
circuits/tx_sst_half.spice, not kept; both halves the schematic, not the extracted layout, in
both runs; drawn tx_predrv sizes, schematic; ss, 40 bits): as drawn, pad_dly_diff_ps -8.54,
slopes 6.33 / 11.83 mV/ps, cm_tone_mv 10.75; with the leg's four AOI22 PMOS at 2.8 um instead of
4 um, pad_dly_diff_ps +111.6, slopes 9.42 / 8.55 mV/ps, cm_tone_mv 95.4. The AOI22's pull-up
sets the pads' fall in time and in slope alike: a smaller one evens the slopes but delays the
falls by far more than the predriver can take back, so a leg change has to keep the fall's timing
(with the data inverter, the AOI22's NMOS, or both) while it evens the slopes.

## The lane's figure on four segments

The lane bench now sends four segments of 64 compared bits a corner where it sent three of 96
(docs/failures/ci-time-lane-waves.md), and cm_tone is the largest over the segments: the
clean-clone run at 3c6e50d gave 3.224 / 7.927 / 1.008 mV at tt / ss / ff (3.167 / 7.552 / 0.854 mV
on three segments at 8b4da21). The row's best figure at ss stays 7.35 mV (8ab734f, three
segments); no attempt on the legs was made since.

## The lane's figure on the converged deck

The lane deck now steps at TMAX 7.5 ps with its source times on one 1/9 ps grid, 0.607 mV from a
converged run at the far end's eye centres (docs/convergence.md), where the deck of the runs above
stepped at 20 ps with its times printed to six digits (4.3 mV off at tt). The clean-clone sign-off
run at 93ad9a0 gave cm_tone 3.261 / 8.113 / 1.001 mV at tt / ss / ff (the segment whose largest is
ss: 8.113 mV; the other three 7.858, 6.582 and 6.395 mV). No attempt on the legs was made since:
the figure is the same circuit measured on a converged deck, and the row stays pending.

## Attempts on the legs: a tri-state tap select (tx_sst_half_leg)

The leg's AOI22 select is replaced by two tri-state inverters on g (NOT m enabled by postb, NOT
p enabled by post, the enable devices next to g): g's edge no longer depends on the unselected
stream, and the pads' rise (g falling through the select's NMOS, then the data PMOS) is timed
against their fall (g rising through the select's PMOS, then the data NMOS) by the select's NMOS
width alone (circuits/tx_sst_half.spice, its header). Measured with benches/leg_edges (the same
proxy as above: both predrivers extracted, both halves, 200 fF and 100 ohm, PRBS7; codes near
50 ohm at each corner, 20/18, 55/57, 7/7; the whole period), `signoff sim
signoff/tx_sst_half.toml leg_edges --corner C`, tx_sst_half extracted at each width:

| select NMOS | corner | pad_dly_diff_ps | slope ratio (rise / fall) | cm_tone_mv | sel_dep_ps |
|---|---|---|---|---|---|
| 1.44 um (d201b65) | tt | +8.38 | 1.142 | 17.92 | +0.96 |
| 1.44 um | ss | +10.55 | 0.890 | 15.03 | +2.15 |
| 1.44 um | ff | -0.24 | 1.127 | 7.92 | -1.22 |
| 1.37 um (e30f109) | tt | -2.76 | 1.001 | 4.59 | +0.89 |
| 1.37 um | ss | -11.43 | 0.730 | 13.59 | +2.05 |
| 1.37 um | ff | -7.49 | 0.996 | 2.76 | -1.28 |
| 1.40 um (abdc32a, drawn) | tt | +2.18 | 1.067 | 10.01 | +0.92 |
| 1.40 um | ss | -1.34 | 0.795 | 10.57 | +2.09 |
| 1.40 um | ff | -4.32 | 1.060 | 2.30 | -1.25 |

(The AOI22 leg in the same proxy, benches/predrv_load at 213125a: 7.28 / 13.60 / 3.66 mV, its
main legs' edges moved 38 ps by the post stream.)

### Attempt 4: the tri-state select at the AOI22's sizes, then narrowed

Tried: the tri-state select at NMOS 1.68 / PMOS 4 um, and narrower NMOS (scratch proxy,
schematic, 40 bits: docs/failures/leg-select-tristate-first-sizes.md), then the drawn layout at
1.44, 1.37 and 1.40 um (the table). Result: the select's pull of the unselected stream is gone
(0.9 to 2.1 ps against 38 ps), and at tt and ff the tone follows the pads' timing and slopes:
1.37 um gives 4.59 mV at tt and 2.76 mV at ff with slope ratio 1.00 at both, the least of any
run. At ss it does not: the same width puts the falls 11.4 ps early with the rises' slope 0.73 of
the falls', and widening the NMOS until the ss edges line up (1.40 um, -1.3 ps) leaves the slope
ratio at 0.80 and 10.6 mV, while tt moves to +2.2 ps and 10.0 mV. Why: at ss (1.71 V, 100 C, slow
devices) the select's series NMOS pair loses more against its PMOS pair than at tt and ff, and
the data PMOS (regular threshold) turns on later in g's fall than the lvt data NMOS does in g's
rise; one width cannot time and shape the ss edges together.
The lane at ss with the drawn 1.40 um (`signoff sim signoff/tx.toml lane --corner ss --out
build/signoff/lane-ss` at 20ea068, the circuits of abdc32a; tx_sst_half and the 3 Gb/s path
extracted; four segments of 64 compared bits, codes 48 / 51 from tx_logic on the model):
cm_tone_mv 6.196 (segments 6.105 / 5.098 / 6.196 / 5.039 mV) against 8.113 mV on the AOI22 leg in
the clean-clone run at 93ad9a0; the eye 332.59 mV and 0.7969 UI against 348.27 mV and 0.8125 UI there (15.7 mV
less; not analysed: the pads' rise at ss is slower than their fall, slope ratio 0.80 in the
proxy, which may be the cause), 0 bit errors. At tt (`--corner tt`, the same commit): 4.684 mV
(segments 4.474 / 4.207 / 4.684 / 4.002) against 3.261 mV, eye 408.06 mV and 0.875 UI against
401.67 mV and 0.8906 UI: met, though higher than on the AOI22 leg. At ff: 1.827 mV (segments 1.714
/ 1.805 / 1.827 / 1.648) against 1.001 mV, eye 424.18 mV and 0.8281 UI against 427.52 mV and
0.8438 UI: met.

## Where it stands (tri-state leg)

The row is still missed at ss: 6.196 mV on the drawn 1.40 um (best figure at ss), down from 8.113
mV. What is left is the ss corner's edge shape: at ss the pads rise at 0.80 of the slope at which
they fall while their mid-level crossings line up (-1.3 ps in the proxy), and no width of the
select's NMOS both times and shapes the ss edges. Next levers, not tried: a select whose NMOS
tracks its PMOS across corners (an NMOS pair whose gate drive or width moves with the corner,
e.g. a wider enable device with the input device kept at 1.40 um), or a data PMOS that turns on
earlier in g's fall at ss (lower threshold), which asks for a new data-stage layout.

### Attempt 5: a regular-threshold data NMOS (corner tracking)

Tried (scratch proxy, schematic, 40 bits, the select at the AOI22's sizes): the data NMOS a
regular 7.5 um in place of the lvt 6 um, so that both paths pass through regular devices.
Result: +34.6 / +44.4 / +27.3 ps at tt / ss / ff against +26.0 / +37.8 / +15.7 ps with the lvt
6 um: the spread between ss and ff shrinks by 5 ps only, and a regular NMOS as strong as the lvt
one would take the pull-down's trim range at ss (50 ohm at code 57 of 63 now) past code 63.
Dropped; the data inverter is unchanged.

## The lane on the drawn block: the tri-state leg with the half's buses

The half's buses were redrawn beside the leg (met4 straps on m and p, a met4 bar and met5 pin on
the pad bus, met4 bars and met5 pins on the supplies: the paragraph Buses of tx_sst_half's
header), which brings the far legs within 2.4 ps of the near ones and every bus under 0.25 ohm,
and adds 114.6 fF of extracted capacitance on each pad. The lane at ss on that block, with the
resized tx_predrv and the clock complements made in tx_div4 and tx_mux16to4 (`signoff sim
signoff/tx.toml lane --corner ss --out build/signoff/lane-ss` on the circuits of c5e13ae; tx_sst_half,
tx_predrv, tx_clkbuf and tx_mux4to1 extracted, the rest schematic): cm_tone_mv 6.623, eye 311.68
mV and 0.8125 UI, 0 bit errors, 13.496 pJ/bit. No new attempt was made on the legs with this
block: the row stays open at ss, its best figure 6.196 mV (tri-state leg before the buses).
