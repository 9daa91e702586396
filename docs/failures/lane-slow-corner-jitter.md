# Lane at ss: 5 errors, the eye shut

Seen: `signoff run signoff/tx.toml` (schematic, long channel, post 8 of 32): at ss (1.71 V,
100 C, slow devices, high resistors) 5 errors in 288 bits, 18.6 mV of eye height about a
threshold a few mV off zero and no error-free phase; tt and ff carried every bit (257 and
318 mV, 0.64 and 0.75 UI). At the near end the ss differential output crossed zero with a
spread of 0.07 UI rms on its rising edges (tt: 0.018 UI).
Cause: the legs' AOI22 select gates (NMOS 0.84 um, PMOS 2 um, two in series) drive the data
inverter's 22 um of gate. Their edges took 172 to 186 ps (20-80 %) at tt already; at ss they
did not settle within a UI, so where each data inverter switched depended on the bits before.
The probe of the clock buffers, both 4:1 muxes, both predrivers and both halves into the
termination (no channel) gave at ss 0.101 UI rms (34 ps) of spread on the pads' rising
crossings and 41 ps of duty-cycle distortion, while the predriver outputs had 2 ps rms.
Fix: the AOI22 is twice as wide (NMOS 1.68 um, PMOS 4 um), and tx_predrv is scaled up by about
1.6 to drive the doubled load. The same probe at ss: 0.023 UI rms (8 ps) of spread and 25 ps
of duty-cycle distortion (12 ps of it from the 4:1 mux's output, whose four-high NMOS stack
falls late at ss).
With the change, the lane bench (benches/lane/lane.py, run with the sign-off headers of tt, ss
and ff and these cells) carries all 288 compared bits without error at every corner: eye height
323.8, 254.6 and 341.1 mV, eye width 0.77, 0.61 and 0.77 UI at tt, ss and ff. The energy per bit
at tt rose from 13.8 to 15.0 pJ (the larger gates and predrivers).
(The sign-off run's figures in the README differ from these by about 1 %: signoff's netlist
holds the same devices in another order, and ngspice's steps then fall elsewhere.)
