# Behavioural lane: "timestep too small" from step-shaped sources

Seen: the first all-behavioural lane (benches/lane/lane.py --behavioural with every cell) stopped
at 2.67 ns with ngspice's "Timestep too small".
Cause: the bring-up models of tx_mux4to1 and tx_replica used B sources with comparisons and
the ternary operator, which jump in zero time; the solver could not step across them.
Fix: the 4:1 window is now a product of tanh steps, and the replica stand-in is a plain 400 ohm
pull-up with its comparator output held low (the lane only needs the replica's pins; the search
runs on the transistor replica).
