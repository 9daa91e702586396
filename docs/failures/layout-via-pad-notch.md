# Layout: two via pads of one net 0.08 um apart

Seen: KLayout m1.2 and m2.2, Magic met1.2 and met2.2 (spacing 0.14 um), at every leg's o jumper.
Cause: the jumper from the data stage's output line to the res_high_po's upper head has two
vias at each end; their 0.32 um pads, 0.4 um apart, left a 0.08 um slot of the same net, which
the spacing rules count.
Fix: one met1 pad and one met2 pad over both vias of each end.
