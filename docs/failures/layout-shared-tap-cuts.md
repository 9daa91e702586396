# Layout: two rows of cuts on one shared tap

Seen: KLayout and Magic: about 1 000 each of licon.2 and mcon.2 (spacing) and ct.1_b (mcon
longer than 0.17 um), all on the p-tap between the NMOS trim strips B and C of every leg.
Cause: strips B and C share that tap and its vss line, and each drew the tap with its own cuts,
centred on its own length (B 24.1 um, C 10.7 um), so the two rows of licons and mcons overlapped
out of step.
Fix: the shared tap is drawn once, over the longer strip's length (trim_strip(..., tap=False) for
B and C, one tapbar() in leg_cell()).
