# The de-emphasis record ended before its last measured bit

**Seen.** In the clean-clone sign-off run at 7b8ed8c, the planted fault circuit_post_select (the
leg's post branch taking m: no de-emphasis) made the de-emphasis bench report -0.11 dB at its
highest setting at tt, but at ss the bench stopped with "the record ends at 8.63333e-08 s, before
the last measured bit's centre at 8.63491e-08 s: the run is truncated". A bench that stops proves
no fault caught, so the sign-off run failed its faults check.

**Cause.** benches/deemph/deemph.py ended its transient at the launch of the pattern's last bit
plus one UI. The measurement samples v_steady 3.5 UI after the last transition reaches the pads,
and that delay (about 1.2 UI at tt) is longer at ss, and longer again with the fault's slower
driver: 0.05 UI short. The measurement refused the record, as it must.

**Fix.** The transient now runs TAIL_UI = 4 UI past the last bit's launch (about 1.5 % more
simulated time).
