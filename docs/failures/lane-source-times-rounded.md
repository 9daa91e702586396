# Lane deck: source times printed with six digits cost most of its time steps

**Seen.** On a copy of the sign-off run's tt lane segment (107.5 UI, 3 598 kit MOSFETs) the
transient took 714 s of analysis for 6 529 time points, and 62 % of its steps were under 1 ps,
although nothing in the lane switches faster than about 20 ps.

**Cause.** benches/lane/lane.py wrote its PULSE and PWL times with six digits (`{t:.6e}`). Edges
that coincide by design, one clock phase's fall and the next one's rise, a data change and the
clock edge it waits for, the comparator clock's edge and a phase's, then landed 0.3 to 10 fs apart.
ngspice keeps a breakpoint at every corner of a source and cuts its step at each one, so it took a
step of about 0.02 fs between each such pair and grew its step again from there. The data-path,
mux_windows, mux16 and clock block benches printed their times the same way (the clock benches
in picoseconds with two or three decimals).

**Fix.** Every source time of these benches is a whole number of 1/9 ps ticks (txlane/timegrid.py:
a UI is 3 000 ticks, the 40 ps edges 360), printed with 17 digits, so that two corners with the
same count of ticks are the same number in the deck; a time off the grid is refused, and a time
that a bench does not set on the grid by design (a searched offset, a delay given on the command
line) is taken to its nearest tick on purpose (benches/blocks/gridtimes.py). With the times in
full the same segment took 2 533 points and 296 s at the same TMAX of 20 ps. The lane deck's TMAX
and reltol were then chosen by the convergence check (docs/convergence.md), not by speed.
