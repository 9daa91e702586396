# The replica's isolation gates: a delay that never let them close, and a floating tail

**Seen.** The first cut of tx_replica's input isolation (matched transmission gates opened from
cmp_clk's rise until a delay after its fall), replayed on a five-bit bring-up search in one
continuous transient (scratch run, schematic, tt): the gates never closed within cmp_clk's
21.3 ns low phase, so the comparator's inputs kept the previous decision's levels, the input
difference ran up to 73 mV from its operating point and decision 7 answered the other way.
With a shorter delay the steady shift was -0.28 mV (tt), but the second decision of the search,
the first after the 683 ns wait of the bring-up, stood +0.72 mV (tt) and +0.94 mV (ss) above its
operating point.

**Cause.** The delay was two stages of a 0.42 / 2 um inverter into a 5 x 5 um MIM: about 20 ns
of falling delay at tt (33 ns at ss), measured afterwards in a scratch deck. The second fault:
the StrongARM's tail node was left floating in reset and crept back through the input pair in
subthreshold for tens of ns; when the isolation closed about 1.5 ns after cmp_clk's fall, inn was
still about 7 mV short of the reference, and the charge that the hold capacitor then took from
the divider moved the reference by about 1 mV, which had not recovered by the next decision
(after the long wait the first decision started from a tail settled for 683 ns, the later ones
from one settled for 20 ns).

**Fix.** One delay stage, 0.42 / 0.5 um into a 4 x 4 um MIM (falling delay 1.0 / 1.6 / 2.3 ns at
ff / tt / ss), and a fifth reset PMOS on the tail node, so that the reset state is the same after
every decision. The replay then gave at most 0.19 mV (tt) and 0.24 mV (ss) on the five-bit
search; the six-bit figures are in the cell's header.
