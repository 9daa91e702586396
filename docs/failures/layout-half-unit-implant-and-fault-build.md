# Layout: the half trim units' implant gap, and strip E under a shortened strip D

Seen (1): the first drc of tx_sst_half with the half-weight trim units (`signoff run
signoff/tx_sst_half.toml --only drawn`): KLayout: 32 of nsdm.1 (spacing 0.38 um), one a leg,
between the NMOS base strip C and the NMOS half unit nt0 drawn 0.3 um above it.
Cause: each strip got its own nsdm, 0.125 um around its diffusion; 0.3 um between the
diffusions (above difftap's 0.27) leaves 0.05 um between the implants. Their lvtn, 0.18 um
around each, already overlapped.
Fix: one nsdm box over the gap between the two strips (leg_cell()).

Seen (2): with the planted fault circuit_msb_trim_unit applied to a copy (pt5 drawn as one
finger instead of sixteen), the layout script stopped: "the PMOS half unit runs into strip E".
Cause: strip E (the PMOS base) is top-aligned with strip D (pt1..pt5); with D 15 fingers short,
E came down onto the PMOS half unit pt0, placed at a fixed height above the vdd stacks. The
fault's build (`make extract`) would then fail instead of drawing the slip for the lane's rows
to catch.
Fix: the half unit is placed first; E keeps its top alignment with D when there is room and is
lifted above the half unit in steps of two S/D pitches when there is not, and the sp line is
drawn from D's foot up to E's top. As drawn the geometry is unchanged (XOR empty); with the
fault the copy draws and passes drc and lvs.
