# On six-bit codes the clean-clone run ran past the CI's two hours

**Seen.** `bash .ci/run` on a clean clone at 1d1e176 (this 8-core machine, 24 GB): the four block
configurations took 21 minutes (14 at 8ab734f), and 112 minutes after the start the lane's spec
check had not finished (52 minutes at 8ab734f): the model benches at the three corners started
45 minutes into it and ran more than 36 minutes each (15 before), the idle benches more than 20
(10 before). At 22:09 the spec stage held 23.7 of the 24 GB (five lane segments of 2.3 GB, five
model transients of 1.4 GB, the short bench); a swap file was added to this machine for
that run; no swap was used from 22:20 on. The CI of that commit stopped at its 7 200 s in the
lane's spec check.

**Cause.** The replica decks of the model DC tables (model/dctables.py) took 450 to 860 s each in
that run, against 50 to 140 s for the half decks of the same conditions, and every model stage
(the model bench, and the corner tables of the lane, deemph, rl, idle and short benches) runs
two of them for each condition. Their logs showed about 150 Newton iterations a point and a
dynamic gmin stepping at nearly every point of every sweep. A scratch copy of the tt diagonal
deck cut to 8 sweeps (64 points) showed why: with `.options klu` and the kit's `ngbehavior=hsa`
the Newton step from the last converged point failed at every point, even in a sweep of 0.1 mV
steps (10 points, 10 gmin steppings), whatever itl2 (up to 1 000), abstol, vntol, pivtol or
rshunt = 1e12 was set to; without hsa it failed once in 10, and with ngspice's own sparse solver
never. The six-bit tables had made it four times worse, not caused it: 64 codes where there were
32, and each diagonal block swept for both sides of cal_pd.

**Fix.** The replica decks run on ngspice's sparse solver (no `.options klu`; the half deck, the
transients and the lane keep KLU, which is twice as fast as the sparse solver on a lane segment:
4 ns of the tt segment took 57.6 s of analysis with KLU, 119.4 s without). On the whole tt corner
decks of the lane bench (scratch runs of the CI's decks without KLU, one process each): replica
diagonal 105 s (18 308 iterations, 76 526 with KLU), shift 84 s (14 711, 69 802), every level the
same within 2e-12 V; the half deck took 48 s either way (its levels within 2.7e-9 V) and keeps
KLU. `signoff sim signoff/tx.toml model --corner tt` then took 691 s
wall and 1 672 s of CPU (2 720 s and 3 947 s in the CI run at 1d1e176) and printed the same 15
figures, digit for digit.

**Still too slow after that fix.** A clean-clone run at 59c4e43 (the fix above and the memory
pools of docs/failures/lane-segments-memory.md) was stopped 60 minutes in: its drawn
blocks' stage took 20 minutes (the predriver's bench at ss 797 s wall), and 40 minutes into the
lane's spec check only the lane, short and replica benches had run (the lane at ss 1 814 s wall;
the replica bench's 33 runs, 330 to 623 s of CPU each at the corners), the model, idle, rl, deemph,
flow and logic benches had just started. Estimated from what ran, the whole run would have taken
about 115 minutes on this machine, which shares its cores (12.5 % of their time stolen, read by
`top` during the run).

**Further fixes,** each checked against the runs before it:
- The cal_pd = 1 replica sweeps take code bit 0 alone at vrx = 0 (model/dctables.py sweep_rows):
  pdn the same within 1e-13 V, the tt shift deck in 46 s instead of 84 s; the corner tables at tt
  the same within 1e-9 in every entry.
- The replica bench's search and continuous replay on KLU (benches/replica/comparator.py):
  1.57 times faster on six decisions of a tt sample, the comparator's input at the clock edge the
  same within 0.43 uV; `signoff sim signoff/tx.toml replica --corner tt --samples 0` gave the same
  codes, impedances and ref_shift_mv (0.1938 mV) as the CI run's replica bench at tt, in 246 s of
  search.
- The predriver's bench deck on KLU (benches/predrv_load/predrv_load.py): the same 5 353 time
  points and 17 848 iterations at ss, every node within 5e-11 V, 426 s against 797 s.
- `signoff sim signoff/tx.toml model --corner tt` with the DC changes: 480 s wall, 1 172 s of CPU
  (691 s and 1 672 s with the first fix alone), the same 15 figures.
