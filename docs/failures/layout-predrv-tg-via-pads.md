# Layout: the transmission gate's two via pads 0.12 um apart

Seen: KLayout m1.2 and m2.2, Magic met1.2 and met2.2 (spacing 0.14 um), ten places, on both
fingers of tx_predrv's always-on transmission gate (first draw of layout/tx_predrv.py).
Cause: in an inverter column only the drains take vias up to metal2 (every other S/D, 0.88 um
apart); the transmission gate's one finger takes both of its S/D regions up (n1 and t1), 0.44 um
apart, and their 0.32 um via pads left 0.12 um between them on metal1 and metal2.
Fix: the transmission gate's S/D regions are 0.39 um long instead of 0.29 (centres 0.54 um
apart, 0.22 um between the pads).
