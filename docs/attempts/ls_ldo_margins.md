# tx_ldo: the regulator's design aims still missed (open)

These are design aims for tx_ldo, not rows of the specification: the rows that the rail bears on
(ls_rail_ripple, ls_rail_settle, ls_return_loss, ls_energy, ls_swing*) are measured by the bench
ls_driver with the real legs. Figures: benches/blocks/ldo/ldo_bench.py (block bench, schematic,
design-time headers), the runs listed in the cell's header.

- Phase margin with the legs off, aim 60 degrees: met now (60.6 to 69.0 degrees over codes 0 / 3
  / 7 and the corners) with a bleed of vreg / 14 kohm (it was vreg / 17 kohm, 57.6 at ss, code 3),
  at the cost of the quiescent-current aim below.
  Tried before: a smaller lag capacitor (a higher zero) for a faster start-up took this margin down
  to 34 to 39 degrees (9.1 -> 5.5 pF before the mid-band gain was doubled); a smaller decoupling
  capacitor (1 nF -> 0.4 nF) raised it by 1 to 3 degrees but the load step's excursion grew from
  14.9 to 19.2 mV (tt, code 3). Doubling the series resistor (17 -> 34 kohm) with half the
  capacitor raised it by 9 to 10 degrees. A bias cut by a further 12 % (to keep the current) took
  ss, code 0 back to 59.3 degrees and the start-up at ss, code 7 to 347 ns.
- Quiescent current, aim 150 uA: 155 uA at ff, code 7, legs off (129 to 155 at ff; 103 to 125 tt,
  85 to 104 ss). The bleed (vreg / 14 kohm, up to 62 uA) is the largest part; the bias comes from
  a resistor, so it rises 25 % from tt to ff. The 5 uA over the aim cost 0.003 pJ/bit at 3 Gb/s.
- Load step (idle to PRBS plus the pads' charge), aim 15 mV peak-to-peak: 15.5 mV (tt, code 7),
  18.4 (ss, code 7), 15.0 (ss, code 3); 9.5 to 14.0 elsewhere; the limit of the row is 30.
  The excursion is about the open-loop follower's (the pass device's Vgs change for the step)
  over 1 + the mid-band gain; a larger mid-band gain moves the loaded crossing up toward the
  buffer's and the amplifier output's poles (the loaded phase margin fell from 100-120 to 61-79
  degrees when the gain was doubled; with the 0.34 pF at vref they are 71 to 90).
- Rail against its 1.8 V nominal: -6.0 to -3.7 % at ss, +4.2 to +6.0 % at ff, because the
  reference is a divider of vdd (within -1.03 to +1.32 % of the nominal scaled by vdd / 1.8 V);
  for the same reason vreg / vdd is -10.3 dB (the divider's ratio at code 3) up to about 1 MHz.
  Not tried: a reference independent of vdd (a bandgap on the kit's bipolar devices).
- Start-up overshoot (no aim was set): the rail peaks 0.1 to 0.2 V above its final level in the
  first 100 ns after en (0.83 V at ff, code 7); a 0.5 pF soft-start capacitor at vref held it to
  0.55 to 0.70 V (code 3) but the start-up took up to 333 ns (ss, code 7); 0.34 pF was kept (at
  most 289 ns, ss, code 7).
