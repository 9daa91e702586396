# Replica: the divider's bottom switch sat in a model bin that never converges at ff and 0 C

**Seen.** In the clean-clone runs at 1d1e176 and 8b4da21 the model bench at ff took 25 to 28
minutes, most of it two replica DC decks of the drift condition vdd_lo (ff, 1.7955 V, 0 C):
1 070 s and 124 000 Newton iterations for the diagonal deck, against about 110 s for the deck of
the corner itself (1.89 V, 0 C). A cut of that deck to its first two sweeps (10 points) showed
dynamic gmin stepping at every point (3 873 iterations, 387 a point), even in a sweep of 0.1 mV
steps; the same sweeps at 1.89 V, or at 1.7955 V and 5 C or more, converged directly (about 45
a point). No analysis option changed it: itl1 and itl2 up to 1 000 (the direct Newton step never
converged), gmin, rshunt, abstol, vntol, reltol from 1e-4 to 1e-2, pivtol, pivrel, gminfactor, a
.nodeset on the comparator's latch (which gmin stepping had left at its metastable point,
q = qb = 0.83 V); without the kit's hsa set-up 6 of the 10 points still failed.

**Cause.** Found by cutting copies of the replica's netlist part by part, with every node kept
determinate: the gmin stepping went away only when the divider's bottom switch xdsn
(sky130_fd_pr__nfet_01v8, w = 8 um, l = 0.15 um, m = 2; gate at vdd, 1.8 mV and 49 uA across
it) was replaced (by 10 ohm, by l = 0.5 um, or by narrow fingers). Its sizes fall in the kit's
bin nshort_model.8 (l 0.15 to 0.18 um, w 7 um and more). One such device alone, gate at vdd and
37 kohm from vdd to its drain, reproduces it: at ff and 0 to 5 C, with vgs from 1.4 to 1.89 V,
Newton's method does not converge even from a solution 0.1 mV away (not within 5 000
iterations); at 27 C, at vgs 1.2 V, at l = 0.5 um or w = 1 um it converges in a few. In a local
copy of the model card, changing that bin's mobility temperature exponent ute (-9.5) to -1.5
made it converge; at 0 C the exponent multiplies u0 by about 2.4, and the device's on-resistance
then has a minimum near vgs = 1.75 to 1.8 V, where its gm changes sign. Which term of the model
flags the non-convergence was not pinned down. No other sky130_fd_pr__nfet_01v8 of circuits/ or
of the four extracted layouts has fingers of 7 um or more (the widest, 2.7 um, in the extractions).

**Fix.** xdsn is eight fingers of 2 um (w = 2 um, m = 8, the same 16 um), in the w 1 to 3 um bin.
Its on-resistance at ff is 38.5 / 41.9 / 51.3 ohm at 0 / 27 / 100 C (35.1 / 42.3 / 55.7 ohm
before), against arms of 20.4 kohm, and ref/vdd moved by 1.7e-5 (tt), 5.4e-5 (ss) and 5.1e-5 (ff)
at the corners, by at most 6.2e-5 at 0 and 100 C (operating points of tx_replica, en = 1, codes
0, 422 ohm at rext). The replica's operating point at ff and 0 C, which needed gmin stepping with
the old switch, now converges directly; the two-sweep cut of the vdd_lo deck took 439
iterations, and the whole vdd_lo diagonal deck 94 s (scratch runs, one thread).
