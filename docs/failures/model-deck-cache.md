# Benches took the model stage's decks from each other through a cache

**Seen.** At e130a86 the model stage's decks went through a deck cache in the checkout
(build/deck-cache, docs/failures/ci-time-lane-waves.md item 4): a deck whose lines, included
files, start-up file and ngspice version matched one that any bench had run before got that
run's tables and log copied into its folder instead of a run of its own. In a clean-clone CI run
57 bench decks were such copies: at tt the model and lane benches took the short bench's, at ss
and ff the model, deemph, idle and rl benches took the lane bench's. No log said which, and the
cache outlived the run.

**Cause.** The cache was built to cut CI time, against the project's rule that benches share no
results and write no cache: a bench's figures then rested on another bench's run, and a later
run in the same checkout on a run of an earlier one.

**Fix.** The cache is gone (model/decks.py runs every deck itself): each bench runs its own
decks in its own run folder, and nothing outlives a run. The model stage was made cheaper
instead, by its own decks (docs/model.md, section "Cost"): the driver transient's source times
are printed at full precision on the grid of txlane/timegrid.py (with six digits, corners that
coincide by design lay up to 10 fs apart, and 57 % of the transient's steps were under 1 ps),
and it saves only the vectors that the stage reads.
