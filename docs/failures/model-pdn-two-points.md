# Model: the pull-down pair's level off by 5.6 mV at the slow corner

Seen: the model stage at ss stopped at its own check: the pdn level computed at codes (0, 2) was
5.62 mV off the simulated 0.8656 V, 10 mV from the reference (model/bench.py pdn_check).
Cause: the pull-down's resistance against the voltage across it was taken through two points a
code (the half's operating point and the pull-down pair at pu = pd) and the pull-up's through
three rext points; at ss the weak codes are strongly non-linear, and at (0, 2) both curves were
used beyond their points.
Fix: a second pull-down pair level against a pull-up six codes away (three points a code, a
quadratic) and the rext sweep to +0.6 V (four points); the same check then passes at ss (largest
1.68 mV, at a level far from the reference).
