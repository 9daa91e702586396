# On six-bit codes the clean-clone run takes well over the 90 minutes aimed at

**Seen.** `bash .ci/run` on a clean clone at 1d1e176 (this 8-core machine, 24 GB): the four block
configurations took 21 minutes (14 at 8ab734f), and 112 minutes after the start the lane's spec
check had not finished (52 minutes at 8ab734f): the model benches at the three corners started
45 minutes into it and ran more than 36 minutes each (15 before), the idle benches more than 20
(10 before). At 22:09 the spec stage held 23.7 of the 24 GB (five lane segments of 2.3 GB, five
model transients of 1.4 GB, the short bench); a swap file was added to this machine by hand for
that run; no swap was used from 22:20 on.

**Cause.** Every model stage builds its DC tables over the 64 codes (twice the sweeps of the
five-bit trim), and its replica decks are now swept once with cal_pd = 0 (the rext levels) and
once with cal_pd = 1 (pdn), since the replica turns off the side that cal_pd does not select:
about four times the replica sweeps. The lane, deemph, rl, idle and short benches each run such a
stage (corner tables only) before their own transients. The replica bench adds its continuous
replay at the three corners (150 to 340 s each; the 30 mismatch samples leave it out).

**Fix.** Not made in this release (nothing could be verified after the run had started): sweep
both sides of cal_pd in one replica deck, and take the codes-only tables (checks=False) over the
codes that a search from START_CODE can reach at the corner.
