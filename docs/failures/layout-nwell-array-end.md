# Layout: n-tap enclosure at the first leg

Seen: Magic: 292 of 'N-well overlap of N-tap < 0.18um (diff/tap.10)', all on leg 0's PMOS trim
strip.
Cause: each leg drew the vdd n-well from x = 0 to its pitch, so the n-wells of the 32 legs merge
into one, but at the array's left end the first leg's n-tap (0.145 um from the leg's edge) had
less than 0.18 um of n-well beside it. The legs in the middle were covered by their neighbour.
Fix: the leg's n-well runs 0.6 um past both edges of the leg (it still merges with the
neighbours' into one vdd well).
