# The first circuit fault on a model row stopped the bench at ff instead of failing its row

**Seen.** A planted slip in tx_replica's divider, the lower arm's third segment ending on the
arm's bottom node (three segments against four, ref near 3/7 of the supply), aimed at
drift_supply_restore: on a patched copy of ce481b8, `GOSTEADY_MODEL_JOBS=1 signoff sim
signoff/tx.toml model --corner C -j 1` gave 8000 word clocks against 2000 at tt (ref 0.772 V,
codes 5 / 15, zout_pu 64.04 ohm) and at ss (ref 0.734 V, codes 16 / 48, 65.29 ohm); at ff (ref
0.810 V) tx_logic raised cal_unreachable and cal_timeout, the bench stopped there, and no row had
a figure ("not measured").

**Cause.** At ff even pull-up code 0 is stronger than the reference then asks for: its
impedance is 60.86 ohm there (the corner's half table of that run), and a reference at 3/7 of the
supply asks for about 4/3 of 50 ohm. A fault that makes the bench stop shows nothing about the
row it is aimed at.

**Fix.** The slip chosen is one that the calibration can still follow at every corner: one
lower-arm segment 37.5 um long instead of 87.5 um (a one-digit slip), ref about 46 % of the
supply, a pull-up that settles between the row's 55 ohm and ff's code 0
(tests/faults/circuit_replica_divider_segment.patch; docs/model.md, section "The circuit fault
on a model row", gives what it measured at each corner).
