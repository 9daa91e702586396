# The replica bench's decisions cost their operating points and a word clock they did not need

**Seen.** `signoff sim signoff/tx.toml replica --corner tt --samples 0` at 5fbf61f (schematic of
tx_replica, tx_sst_half extracted): 29 decisions of tx_logic's search in 78 s, the continuous
replay in 113 s (33 operating points, then 5 789 time points), the driver's deck in 19 s. The
search's ngspice log showed "Starting dynamic gmin stepping" at every decision; one decision's
transient (scratch copy of that deck, rusage) was 638 Newton iterations for 121 time points, of
which 171 went to its operating point: 100 of the direct Newton iteration, which failed, then 71
of gmin stepping. 19 of the 121 points lay more than 1.7 ns after the cmp_clk edge (the transient
ran one word clock, 10.7 ns, past it, and the slowest resolution was 0.66 ns at tt and 1.04 ns at
ss), 14 in the 1 ns before the inputs changed, 43 in the 21 ns wait at TMAX 0.5 ns.

**Cause.** The direct Newton iteration of the operating point fails on this deck under KLU with
the kit's `ngbehavior=hsa`, as it did on the replica's DC tables (ci-time-six-bit-tables.md), so
every decision paid for 100 wasted iterations. The read time had been taken from the logic (its
synchronizer takes cmp_out one word clock after the edge) although nothing reaches the comparator
after it has resolved until cmp_clk falls.

**Fix.** `.options noopiter` in the search's and the replay's decks (gmin stepping from the start:
70 iterations, the same point: the driver's deck, on the sparse solver with the direct iteration,
finds the replica there within 1 uV, which the bench checks); each decision read 2.5 ns after its
edge, with cmp_out held at its logic level over the last 0.5 ns, and simulated again to the
logic's read time only when it has not resolved by then; a 0.25 ns lead; TMAX 1 ns in the
decisions (a tt search's inputs at the edges within 0.75 uV of 0.5 ns). Tried and not taken:
`.options bypass=1` (62 against 83 CPU s for the tt search, but a decision's input moved by up to
9.4 uV) and TMAX 1 ns or 2 ns in the replay (replica_ref_shift 2.5 and 4.7 uV off at tt). The
figures before and after are in the docstring of benches/replica/replica.py.
