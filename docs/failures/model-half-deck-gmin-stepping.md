# The model's half deck fell back to gmin stepping at nearly every point

**Seen.** In the model bench at tt (`signoff sim signoff/tx.toml model --corner tt` at 316dfd5),
the DC decks of one tx_sst_half (model/dctables.py half_deck, 32 nested sweeps of four points a
condition) took 34.9 to 37.9 s of analysis each at the corner and its supply and 100 C
conditions, 20 249 to 20 338 Newton iterations for 128 points, and their logs held 126
"Starting dynamic gmin stepping" notes each: the Newton step from the last point failed at 126 of
the 128 points. The replica decks of the same run, a circuit as large, took 14 s with no gmin
stepping. The half decks were 29 % of the CPU of the bench's ngspice runs, and every bench that
takes the model's codes runs one of them at its corner.

**Cause.** The same as the replica decks' of docs/failures/ci-time-six-bit-tables.md: the half
deck ran on KLU (`.options klu`), and with KLU and the kit's `ngbehavior=hsa` the Newton step from
the last converged point fails on these decks; ngspice's own sparse solver does not. That note had
kept KLU for the half deck on a measurement of the whole-model-file decks of that time (48 s either
way), which was not repeated when the decks changed.

**Fix.** The half deck runs on ngspice's own sparse solver, as the replica decks do: the tt
corner's deck in 2 816 iterations and 12.2 s (no gmin stepping), every v(pad) within 8e-10 V and
every i(vterm) within 2.2e-9 of its value of the KLU deck's (scratch copies of the run's decks with
the `.options klu` line removed, corner and supply +5 %); the whole bench's tables before and
after in docs/model.md, section "Cost".

At the other corners (scratch half decks written by model/dctables.py half_deck on copies of the
tt run's header with the kit's ss or ff sections, resistors and capacitors, supply and
temperature; one condition each, the corner's own): at ss 12.7 s on the sparse solver (no gmin
stepping) against 36.5 s on KLU (126 gmin steppings); at ff 30.8 s against 21.1 s, both with 38
gmin steppings, so at ff the sparse solver is 1.46 times as dear. There the from-scratch point of
each sweep falls back to gmin stepping on either solver (also with itl1 = 400 or itl2 = 200,
which only added iterations). The two solvers' levels agree within 1.3e-10 V at ss and 1e-12 V
at ff. The sparse solver stays for every corner, one deck for all.
