# Layout: tx_predrv's gate contacts 0.2 um from the next finger's poly

Seen: KLayout poly.2 and Magic poly.2 (poly spacing 0.21 um), 52 places, at the gate contacts of
every multi-finger column of tx_predrv (first draw of layout/tx_predrv.py).
Cause: the fingers' gates were joined by a 0.2 um poly bar in the gap between the NMOS and PMOS
strips, contacted at every other gate; each contact's 0.33 um poly pad stood 0.165 um out of its
gate's 0.15 um line, 0.2 um from the neighbouring gate (pitch 0.44 um), above and below the bar.
Fix: the poly bar is as tall as the pads (0.33 um), so that pads and bar are one shape and the
gates meet it 0.29 um apart.
