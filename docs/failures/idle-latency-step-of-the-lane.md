# The idle bench's latency deck stepped at the lane deck's TMAX

**Seen.** In a profile of the idle bench at tt (`signoff sim signoff/tx.toml idle --corner tt`
at 73bf06a) the latency deck ran at TMAX 7.5 ps: 4 143 time points, none rejected (every step at
the largest step), 242 s of analysis, 44 % of the bench's CPU. Its convergence check (docs/
convergence-driver-benches.md, section "The latency deck") had chosen 20 ps, and signoff/tx.toml
and that document still said 20 ps.

**Cause.** benches/idle/latency.py took its step from the lane deck (`TMAX = lane.TMAX`). When the
lane deck's own check moved the lane to 7.5 ps (655af40; docs/convergence.md: the far end's
samples at the eye centres within 1 mV), the latency deck followed, though its figures are edge
times at the legs' gates, whose check had passed at 20 ps.

**Fix.** The latency deck has its own TMAX, 20 ps, checked again at the present design against a
run at 5 ps and reltol 1e-4 (every latency within 2.0 ps, the rule's residue within 0.003 UI, the
logic bench's count within 0.006 UI): 1 908 time points instead of 4 143, about 40 % less CPU for
the deck. A change of the lane deck's step no longer moves it.
