# The de-emphasis bench refused the slow corner's top setting on its 0 V crossings

Seen: in the clean-clone run at 97dd179 the de-emphasis bench failed at ss: "the crossing of the
transition at bit 251 lies 0.256 UI from the common delay of 1.789 UI: more than 0.25 UI"
(txlane/deemph.py, DEEMPH_MAX_SPREAD_UI). Bit 251 is a transition at setting 15 of 32, where the
steady level a transition starts from is 1/16 of the first bit's. The drawn half's new buses add
114.6 fF of extracted capacitance at each pad, and the slower edges at ss make the 0 V crossing
move further with the level it starts from: a transition from a small steady level crosses 0 V
early in its edge, one from a first bit's level late.

Cause: the spread check, meant to catch edges whose timing is not one delay (a rise and fall far
apart), timed each edge at its 0 V crossing, which moves with the setting's levels, not with the
edge's timing.

Fix: the check times each edge at its own mid-level, halfway between the levels half a UI before
and half a UI after its 0 V crossing (_mid_crossing, _check_edge_spread), against the same 0.25 UI.
The levels are still sampled from the 0 V crossings, as the rows' definition says. Read again
from that run's ss record: mid-level spread 0.140 UI (0 V spread 0.256 UI); deemph_min_db
-0.2832, deemph_max_db 23.393, deemph_step_max_db 1.137 at ss. A test with edges of 0.99 UI (a
0 V spread of 0.261 UI that the old check refused) passes, and an edge 0.35 UI late at the top
setting still fails (tests/test_deemph.py).
