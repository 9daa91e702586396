# Layout: npc.2 between the poly contacts of one row

Seen: `signoff run signoff/tx_sst_half.toml --only drawn`, KLayout deck: 42 of 'npc.2 : min. npc
spacing ... 0.27um', at the AOI22's gate-contact row and along the trim decode's row.
Cause: each poly contact had its own npc square (0.1 um around the licon, 0.37 um wide); at a
gate pitch of 0.6 um two squares are only 0.23 um apart, and the kit wants npc merged below 0.27.
Fix: one npc strip over each row of poly contacts (layout/tx_sst_half.py: the AOI22 row in
leg_cell(), the decode row in decode()); the trim combs' contacts, 1.58 um or more apart, keep
their own squares.
