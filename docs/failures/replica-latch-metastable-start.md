# The replica bench's operating points held the comparator's SR latch at its metastable point

**Seen.** In the replica bench's corner run at tt (`signoff sim signoff/tx.toml replica --corner
tt` at 73bf06a; schematic of tx_replica, tx_sst_half extracted), every operating point of the
search's and the replay's decks had the comparator's SR latch (the two cross-coupled NAND gates,
xrep.q and xrep.qb) at q = qb = 0.840 V and cmp_out at 1.009 V: the printed "Initial Transient
Solution" of every decision of the search, and the replay's operating points (scratch copies of
that run's search deck, one `op` each at the 29 decisions' starting inputs, with cmp_out written
out). There the latch's gates and cmp_out's inverter draw current through both of their devices:
the replica's supply current at the en = 0 point was 136.9 uA (0.040 uA with the latch at a logic
level), and the bench's printed supply currents at the codes found (the replay's operating
points, en = 1, cal_pd 0 and 1) were 2.3077 and 2.2898 mA against 2.1709 and 2.1529 mA with the
latch at a logic level. In the mismatch samples the draw breaks the latch's symmetry and their
points had it at a logic level; in the corner run each decision's transient first regenerated
the latch from the metastable point.

**Cause.** The decks' operating points take ngspice's gmin stepping from the start (`.options
noopiter`, docs/failures/replica-decision-cost.md): with the conductance to ground large at its
first steps, the latch has one solution, the symmetric one, and the stepping follows it down to
the end. The check of that change compared the replica's analog nodes (rext, pdn, ref, the
comparator's inputs), which agree within 1 nV whatever the latch does, and no node of the latch.
A `.nodeset` does not help there: the direct Newton iteration honours it (on the sparse solver a
nodeset picks either state), gmin stepping does not. On KLU the direct iteration, where it
converges, lands on one state or the other by chance (25 of the 29 points at cmp_out = 1.8 V).

**Fix.** The search's and the replay's decks hold qb at 0 V (`.ic v(xrep.qb)=0`, q = 1,
cmp_out = 1) through every transient's operating point; ngspice releases it when the transient
starts. The replay's operating points (each decision's reference and the supply currents at the
codes found) are taken as the start of a transient of one 20 ps step, where the hold applies
(an `op` command ignores `.ic`). The driver's deck is on the sparse solver with the direct
iteration, which found the latch at cmp_out = 1.8 V in the tt corner run and in sample 1 (scratch
runs of those decks with cmp_out written out), and is left as it was. The bench's figures before
and after, and the replica's supply currents, are in the docstring of benches/replica/replica.py.
