# The CI of d76f372 ran past its two hours: the lane's third wave and the faults' model benches

**Seen.** `bash .ci/run` on a clean clone at 8b4da21 took 6 834 s (114 minutes) on this machine
(docs/failures/ci-time-six-bit-tables.md); the project's CI of d76f372 (the same benches, README
and comment changes after them) stopped at its 7 200 s in the faults check of the lane's
sign-off, after the spec check had printed its table. Where the 114 minutes went: 11 minutes of
set-up and the drawn blocks' sign-offs, 67 (4 039 s) in the spec check and 36 (2 132 s) in the
faults check.

**Causes.**
1. The spec check ended on the lane bench: nine segments (three corners of three segments of 96
   compared bits, about 138 UI each with the prefix and the latency) in the four slots of
   txlane/spice.py's LANE_POOL go in three waves, 4 + 4 + 1, and the last segment ran alone for
   about 18 minutes while the rest of the machine was idle. A slot holds 2.34 GB (every kit FET
   instance carries its own copy of its model bin, about 0.77 MB: 200 nfet_01v8 alone hold 175
   MB in ngspice), so a fifth slot would not fit beside the other benches.
2. The faults check ended on the trim-unit fault (circuit_msb_trim_unit), whose row
   drift_temp_restore reruns the model bench at every corner on a patched copy: 25 minutes at
   ff, where the replica DC decks of the drift condition vdd_lo fell back to gmin stepping at
   every point (docs/failures/replica-divider-switch-bin.md).

**Fixes.**
1. The lane bench sends four segments of four compared words a corner (SEGMENTS = 4,
   SEGMENT_WORDS = 4): 256 bits compared at each corner (the rows ask for at least 254, two
   PRBS7 periods), twelve segments of about 106 UI in three full waves of the four slots: about
   a quarter less on the lane's path. `signoff sim signoff/tx.toml lane --corner tt` (one corner
   alone, four segments at once, 770 s wall each): 256 bits, 0 errors, eye 398.71 mV and
   0.8906 UI, 15.772 pJ/bit, cm_tone 3.289 mV, model errors 3.03 / 3.51 %, against 398.78 mV,
   0.891 UI, 15.80 pJ/bit, 3.167 mV on 288 bits in the run at 8b4da21. On the channel alone
   (benches/lane/settling.py) four segments of 64 bits give the eye of three of 96 within 0.1 mV.
2. The trim-unit fault is caught by the replica bench's zout_pu (the driver measured at the codes
   that the search on the unchanged replica finds): `signoff sim signoff/tx.toml replica --corner
   ss --samples 0` on a patched copy gave pu code 50 and 62.04 ohm against 55, in 4 minutes.
3. The divider's bottom switch of tx_replica in a bin that converges: `signoff sim
   signoff/tx.toml model --corner ff` took 8.8 minutes wall (27.6 in the run at 8b4da21).

**Measured.** `bash .ci/run` on a clean clone at 3c6e50d (fixes 1 to 3): exit 0 in 5 496 s (92
minutes; 114 at 8b4da21): set-up and the drawn blocks 11 minutes, the spec check 3 829 s (4 039),
the faults check 992 s (2 132). The faults check gained most: the trim-unit fault's replica bench
takes about 5 minutes a corner. The spec check gained little: the lane's segments took 1 076 to
1 400 s each with every core shared (770 s in a run of that bench alone at tt, about six
simulations on the machine), so its three waves still
took most of the check, and the machine was busy throughout: the spec check is bound by the work
on the machine more than by any one bench.

4. The work was then cut where it repeated: the model, lane, deemph, rl, idle and short benches
   each build the model stage at their corner, and in that run 6 850 of the 12 800 s of those
   decks were decks that another bench had run before with the same circuit, models and
   analyses. A deck cache in the checkout ran each such deck once and copied its tables and log
   into the other benches' folders. It is gone: benches share no results and write no cache, so
   every bench runs its own decks in its own run folder again, and the model stage was made
   cheaper instead (docs/failures/model-deck-cache.md).

`bash .ci/run` on a clean clone at 96d6b7f (all four, the cache among them): exit 0 in 5 161 s
(86 minutes): the spec check 3 293 s, the faults check 1 252 s, every figure the same as at
3c6e50d (spec/values.csv the same file). Not built: running the benches off the lane's path at a higher niceness (the
replica bench's runs on a saturated machine could then be starved past the sign-off's time-out).
