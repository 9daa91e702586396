# leg_edges: the select deck's first stream read the pads' intersymbol interference as p's pull

Seen: the first select deck of benches/leg_edges (every leg on the main tap, the main stream
PRBS7, the post stream PRBS7 61 bits on and half a UI late, 24 bits) gave sel_dep_rise_ps -28.2
at ss on the tri-state select with a regular 7.5 um data NMOS (schematic proxy; its g cannot see
p), against -6.9 ps at tt.
Cause: at ss the pads do not settle within a UI, so each edge's delay depends on the bits before
it; over 24 bits the main stream's history is not spread evenly between the two levels of p, and
the grouping by p's level picked up that difference.
Fix: the select deck's main stream is 1100 repeated (every edge with the same history); the same
leg (NMOS 1.44 um) then gives -0.35 / -0.97 / -1.86 ps at ss / tt / ff over 32 bits.
