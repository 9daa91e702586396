# Lean rail leg (gate-drive trim): the pull-up's edge is late against the pull-down's

**Seen.** On the scratch lean leg of the study in the note 'The low-swing mode's rail legs would
put CI past its two hours', section 'Studied since' (xdu's drain on vreg, vls a per-half level
near vreg + 0.7 to 0.9 V; schematic, ls-legs at 8e34c88, the scratch deck tran_ls), the pad's rise
follows m 46 to 87 ps later than its fall at tt, ss and ff (ss, gu inverter 2.52 / 0.84 um: 255.5
against 209.6 ps), against 19 to 43 ps on the rail legs of ls-legs in the same deck; the 1 after
six 0s is 75 to 177 ps narrower at the pad's mid-level than the 0 after six 1s (36 and 69 ps on
the rail legs). A stronger gu inverter narrows the offset (ss: 84.3 ps at 0.84 / 0.42 um, 45.9 ps
at 2.52 / 0.84 um) and costs load on g in the full-swing mode (1.30 to 3.46 fF at tt).

**Cause.** The pull-up turns on through gu, one inverter after g, on a supply lower than vdd (1.29
to 1.42 V on the nominal rails), and xdu conducts its share only near gu's top, its gate being
trimmed to a few hundred mV of overdrive; the pull-down turns on with g itself, and the lean
xdu, driven less, lets go sooner on a falling pad (not separated).

**Fix.** Not made: the lean leg is not in the design files. A design that takes it up needs a knob
for this offset (for instance the pull-down's turn-on delayed in the low-swing mode, or gu
driven from an earlier node than g) and the figures again on the extracted layout.
