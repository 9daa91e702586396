# Replica: calibrated codes gave 45 and 43 ohm

Seen: the replica bench at tt (`signoff sim signoff/tx.toml replica --corner tt`, schematic)
found pu 17, pd 17 and measured zout_pu_ohm = 45.07, zout_pd_ohm = 43.16; the mismatch samples
sat at 45.0 to 45.7 and 42.5 to 43.2 ohm, all below the 45 ohm bound for the pull-down.
Cause, in two parts, found with a DC sweep of one leg over all 32 codes at tt, ss and ff:
1. tx_replica_leg was no longer a copy of tx_sst_half_leg: the two cells' sizes had been tuned
   apart (trim units 0.42 um against 0.71 um wide, another data inverter). The replica then
   calibrated a weaker leg than the driver's, and at ss its pull-down could not reach 1600 ohm
   at code 31. tests/test_circuits.py (replica leg a copy of the driver leg) failed on it.
2. The replica balances with vdd/2 across the conducting side, the driver's 50 ohm operating
   point puts vdd/4 across it, and the leg's transistors (about half of its resistance) are
   4.5 to 5.5 % less resistive at the smaller drop.
Fix: the replica leg is again a device-for-device copy of the driver leg, and the external
precision resistor is 422 ohm (E96) instead of 400: 4 x 422 ohm at vdd/2 is about 1600 ohm at
vdd/4. What this leaves: the operating-point ratio varies by about +-0.5 % over corners and codes.
