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
