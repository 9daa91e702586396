# Lane: the first transistor deck ran at about 40 s per ns

Seen: the first whole transistor lane deck (all seven cells, 16 kit flops as data sources, 44
kit inverters for the static levels, every node saved) grew to 3.8 GB and had not reached
12 ns of its 128 ns after 5 minutes; 6 ns took 434 to 465 s with or without KLU.
Cause: three things together. ngspice kept every node of about 3 300 transistors at every
time point (no .save); the bench's own sources (dfxtp_1 flops and one inverter per static net)
added about 470 transistors to the 2 850 of the lane; and a 5 ps largest step forced about 300
time points per ns wherever nothing switched. ngspice's rusage then showed about 20 ms a Newton
iteration and 3.3 iterations a time point, in proportion to the transistor count (a lone
tx_sst_half with static inputs: 3 us a transistor an iteration).
Fix: the deck saves the five vectors that the bench reads; data bits come from PWL sources
through one kit inv_2 each, launched at fixed times that the divider's .ic state makes right;
the static levels share two kit inverters; KLU; a 20 ps largest step. The 20-word tt lane
(`signoff sim signoff/tx.toml lane --corner tt`) then took 25 minutes of one core: 22 400 time
points over 117 ns, about 4.3 CPU s a bit (the cells alone set that: 2 849 transistors in the
lane top, 1 644 of them in the two tx_sst_half). About 1 CPU s a bit would need roughly a
quarter of the transistors; the 24-device leg (5-bit binary trims on both sides, tap select)
is the place to look in the next cut.
