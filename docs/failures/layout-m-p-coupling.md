# Layout: m and p buses coupled to each other

Seen: the first clean extraction (`signoff extract signoff/tx_sst_half.toml`, capacitance only)
gave 86.3 fF of wiring on m and 98.1 fF on p, 36.8 fF of it between the two and 29.1 fF between
p and the pt0 trim-gate bus; the schematic's estimate had been 30 fF each.
Cause: the two metal2 buses ran 0.18 um apart along the 32 legs (about 300 um), and p 0.235 um
from pt0. m and p carry the main and the post drive, so their coupling loads both predrivers
twice over when they switch apart.
Fix: the AOI22's NMOS moved 1 um down, so that m and p sit 1.1 um apart and p 0.9 um from pt0:
75.1 fF on m and 78.8 fF on p, 20.0 fF between them (the rest is the legs' gate stubs and
contacts and the buses' capacitance to the supplies). Still about 2.5 times the earlier estimate.
