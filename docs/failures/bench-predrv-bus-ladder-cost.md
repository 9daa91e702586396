# Bench: predrv_load's bus networks cost CPU that two reductions did not win back

Seen: with the m, p and pad buses of both extracted tx_sst_half as the drawn resistor networks
(layout/busres.py, about 100 nodes a bus after series nodes are merged), the tt deck's ngspice
run took 46.5 CPU s against 43.9 s for the same deck with each bus as one node (a 12 ns window,
the two run side by side on this machine; 1 310 time points in both). The whole bench on the
first cut of the deck (every shared capacitance spread over the 32 taps: 2 848 capacitors a
half) took 306 s at tt and 287 s at ss against 187 and 190 s before the networks; most of that
was the machine's load, not the deck: run side by side, the deck before the networks took 219.1
s and the deck with them 233.2 s, and later 230.3 s against 270.9 s (full tt runs, 5 353 time
points each).
Tried: merging the series nodes and lumping the shared capacitances under 1 fF (2 848 to 397
capacitors a half): 306 to 288 s at tt, within the load's scatter. The networks reduced to the
pin and the 32 taps (Kron reduction, 33 nodes and 528 resistors a bus): 57.26 against 57.01 CPU s
for the merged networks side by side (12 ns window). The buses' capacitances to the trim-gate
nets put on one tap (so that no trim net joins all 32 taps): 65.38 against 65.39 s.
Cause (inferred from the trials above, not profiled): the rows that the networks add to the
matrix, about 600 for the two halves, not the fill between them.
Not fixed: the bench costs about 6 % more CPU than before the networks (the rest of the
difference between runs is the machine's load), which the bench aim (no more CPU than before)
does not allow: it stays unmet, written down here.
