# Layout of tx_mux4to1: implant gaps between the slices, device strips against the rails

Seen: the first drawn tx_mux4to1 (`signoff run signoff/tx_mux4to1.toml --only drawn`): KLayout 8
of nsdm.1 and 4 of psdm.1 (0.38 um), between a slice's NAND3 and the next slice's NAND4 stack
(and PMOS) and between the NAND4 stack and the NAND3 in one slice; KLayout m1.2 and Magic
met1.2 (0.14 um) between each NAND4 stack's vss strip and the n_i line beside it. Later, with
the NAND4 NMOS at 2.7 um, met1.2 again between the stacks' y strips and the vss rail.
Cause: each device strip got its own implant 0.125 um around it, and same-type strips of
neighbouring gates lie 0.3 to 0.5 um apart, leaving 0.05 to 0.27 um between implants; and the
S/D metal1 strips of layout/draw.py's mos() can end up to 0.055 um outside the diffusion (their
mcon row is centred on the width), which the first rail and line positions, set from the
diffusion edges, did not allow for.
Fix: one nsdm box over the whole NMOS row and one psdm box over the PMOS row; the n_i line
0.1 um further from the stack (X_NL 2.45 um); the taps and rails placed 0.5 um from the rows'
diffusions instead of 0.3 um, which leaves 0.25 um from the rails to the strips' ends.
