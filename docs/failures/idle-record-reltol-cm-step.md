# Idle bench: cm_step_mv not converged at the record's reltol of 1e-4

**Seen.** The idle bench's COMWAKE record at its reltol 1e-4 and TMAX 50 ps gave cm_step_mv
0.380 mV at tt, 0.047 mV (11 %) from a run at 12.5 ps and reltol 1e-5 (0.427 mV), where the
convergence criterion of docs/convergence-driver-benches.md allows 1 % (copies of the bench's deck
at 73bf06a, section "Again at 73bf06a"); the notes had given 2.6 % from a 12.5 ps, 1e-4 run. The
runs at 1e-5 agree within 0.002 mV at 50, 100 and 12.5 ps.

**Cause.** The error of cm_step_mv at 1e-4 is the error control's (its tolerance), not the time
step's: a tighter step at the same reltol moved it little, and the reference at the same reltol
was itself off.

**Fix.** The probe and the record at reltol 1e-5 (benches/idle/idle.py RELTOL), TMAX 50 ps: every
figure within the criterion; `signoff sim signoff/tx.toml idle --corner tt` at 028b271 (schematic,
the drawn blocks extracted) gave cm_step_mv 0.425 mV, about 270 CPU s more a corner.
