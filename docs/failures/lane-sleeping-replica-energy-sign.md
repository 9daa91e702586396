# The lane's energy refused the sleeping replica's supply

Seen: in the clean-clone run at 97dd179 the lane bench failed at tt with "mean power drawn is
-8.63881e-08 W: not positive; check the convention" (ss and ff passed). Since the replica sleeps
between the watchdog's checks, the lane deck runs it asleep (rep_en low), and vddr then carries
only its leakage (about 0.09 uW at tt) and the net charge that the data's coupling moves through
the replica's capacitances over a window: tens of nW of either sign (over the last 70 % of each
tt segment's record, read again from that run's records: +19 to +83 nW).

Cause: every supply's energy went through one check that its mean power is positive, written to
catch a wrong sign convention on a supply that draws milliwatts.

Fix: benches/lane/lane.py takes a sleeping supply (ASLEEP_SUPPLIES, vddr) with its sign, within
ASLEEP_MAX_W = 20 uW of zero (1/200 of what the replica draws awake while deciding), and fails if
it is further (the replica not asleep); every other supply keeps the positive-power check. Tests
for both signs and for an awake replica (tests/test_lane.py).
