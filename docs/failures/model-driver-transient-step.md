# The model's driver transient was not converged at its 20 ps step

**Seen.** Part 0 of the model stage's driver transient at tt (model/drivertran.py, the deck of
`signoff sim signoff/tx.toml model --corner tt` at ce481b8) rerun at TMAX 2.5 ps and reltol 1e-4:
at the deck's own TMAX of 20 ps the far end was 3.90 mV off at the eye centres (4.75 mV over the
record), where the lane's rule allows 1 mV. The model, the lane's model agreement rows and the
short bench were built on it.

**Cause.** The step had been copied from the lane deck ("as the lane bench") and never checked
on this deck; the lane deck itself was 4.3 mV off at that step.

**Fix.** TMAX 5 ps (0.447 mV; 10 ps gave 1.86 mV, 7.5 ps 1.21 mV, 10 ps with reltol 1e-4 0.982 mV),
chosen by the same check, which `make convergence-driver` repeats (docs/convergence.md, "The
model's driver transient").
