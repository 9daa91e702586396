# Model: the DC tables cost two minutes a corner

Seen: the first DC decks of one tx_sst_half and of tx_replica (320 and 200 DC sweeps of three
points at five conditions) took 105 s and 30 s of analysis at tt, and the deck of two halves took
66 s to load before any analysis.
Cause: every `dc` command in ngspice starts from no solution (about 0.12 s on a half, four points
of a sweep); and without `set ngbehavior=hsa` the kit's subcircuit expansion grows with the square
of the instances.
Fix: nested DC sweeps (the data level inside code bit 0 for the half, the resistor's return
source inside code bit 0 for the replica): 16 commands a condition for the half; every run folder
gets the start-up file that the sign-off tool writes (`set ngbehavior=hsa`, `set ng_nomodcheck`),
which also makes the devices drawn with nf > 1 the sign-off's (docs/failures on benches run by
hand). The half's tables then took about 55 s at tt.
