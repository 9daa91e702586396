# tx_ldo block bench: a zero-width PULSE held the pads' charge on

Seen (benches/blocks/ldo/ldo_bench.py step, first version): the idle-to-PRBS step moved vreg by
2.3 mV where a scratch deck with the same pulses written as PWL gave 14 mV.
Cause: the rising pads' charge was a PULSE source with a pulse width of 0; ngspice takes a zero
width as the default (the stop time), so after its first rise the source stayed near 3 mA and
cancelled the 2.75 mA load step (its mean over the record was 2.9 mA, not 0.225).
Fix: the width is 1 fs (triangles of 50 ps rise and fall, 0.15 pC each; mean 0.225 mA, checked by
integrating the source's current in a copy of the deck). The stop time also sits off the pulses'
grid (150.33 ns), where ngspice had stalled with "timestep too small" at the last point.
