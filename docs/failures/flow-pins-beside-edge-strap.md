# The pins beside the power grid's edge strap: met3 spacing markers that the router could not clear

**Seen.** `signoff sim signoff/tx.toml flow` on the logic repaired for a bad comparator (2 926
cells, about 8 % more than before, so a larger die at the same CORE_UTILIZATION of 40 %): the
detailed route went from 1 721 markers to 23 in four passes and then sat at 19 to 21 for seven
more (the run was stopped after 34 minutes of detailed routing). Every marker was a met3 spacing
between VDD and a pin's net (d[7], d[8], d[10], user_word[2], user_word[10], user_word[24],
post[2], ...), all at x 218.58 to 219.29 um (5_route_drc.rpt of that run).

**Cause.** The die is 220.05 um wide and the core ends at 218.96 um: the flow's default
CORE_MARGIN of 1 um. sky130hd's power grid puts a met4 strap at the core's right edge (x 217.70 to
219.30 um, read from the run's 4_cts.odb), whose via stacks down to the met1 rails have met3 pads
in the last micrometre before the die edge, where the right edge's met3 pins are. The router
cannot take a pin's wire past a pad at the met3 spacing.

**Fix.** flow/config.mk sets CORE_MARGIN = 4 (um): the edge strap and its pads sit three
micrometres inside the pins, with room for the pins' wires to pass between the pads.
