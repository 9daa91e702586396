# Lane segments: a driver held at one level biases the first bits; high-impedance pads slow the operating point

Seen: the lane bench sends its PRBS as independent segments run in parallel. A segment that starts
with the driver enabled from t = 0 begins from the operating point, where the driver has held one
level since minus infinity. On the channel alone (benches/lane/settling.py, ideal 50 ohm source,
long preset) three such segments of 96 bits with a 16-bit prefix gave an eye of 357.9 mV and
0.750 UI where the whole sequence gives 366.9 mV and 0.828 UI; a 32-bit prefix still gave 0.781 UI.
Cause: the long channel's skin-effect tail. 8.2 % of a step is still to come 16 UI after it arrives,
5.0 % after 32 UI and 2.9 % after 64 UI, so a level held from minus infinity shifts every bit of the
segment by a slowly decaying offset of tens of mV, which a PRBS history (balanced) does not.
Fix: each segment starts idle. en is low at the operating point (the pads high-impedance at the
common mode, 0 V differential, as a long balanced sequence leaves the channel) and rises just
before word 0 reaches the driver. The same check then gives 371.6 mV and 0.828 UI with a 16-bit
prefix. (Superseded: raising en with the data left the driver turning on over the compared bits,
docs/failures/lane-driver-turn-on.md. en is now high from the operating point, and the operating
point's hold of the pads at the common mode, below, gives the channel its idle start.)

Seen next: with en low, the lane's operating point took about 1 650 Newton iterations and 226 s
(dynamic gmin stepping), against about 240 iterations and 48 s.
Cause: the high-impedance pads (and the far end behind the channel) have no DC path but the off
legs' leakage.
Fix: `.ic` pins txp, txn, rxp and rxn at vdd / 2 for the operating point only; the driver keeps
that common mode when en rises.

Seen while building it (design runs outside the sign-off tool): ngspice took 261 s to expand the
lane's subcircuits and 71 s to parse them, and expansion grew with the square of the device count
(one tx_sst_half 15.7 s, two 65 s).
Cause: those runs lacked the sign-off tool's start-up file (`set ng_nomodcheck`,
`set ngbehavior=hsa`, which `signoff sim` and `signoff run` give every bench through
SPICE_USERINIT_DIR). With it, one half takes 2.0 s and two 4.2 s.
Fix: design runs of the lane use the same start-up file.
