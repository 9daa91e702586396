# Layout: the first upper-metal straps of tx_sst_half's buses loaded the predrivers and the pad

Seen: the first cut of the doubled buses (layout/busres.py: m and p each with a 1.8 / 2.0 um
met4 strip, 1.0 um from the vss and vdd met4 bars; the pad bus with a 12 um met4 bar, y 16 to
28 um) took the extracted wiring (Magic, capacitance only, `signoff extract
layout/extract/tx_sst_half.toml tx_sst_half`) from 75.1 / 78.8 fF to 143.6 / 158.4 fF on m / p
and from 65.0 to 200.3 fF on pad (125.2 fF of it to vss). A 0.6 um strip still gave 123.3 fF on
m: most of what a strip adds is its edges and the via stacks, not its width.
Cause: a strip along the 32 legs is about 300 um of edge on each side, over the legs' metal and
near the supply bars, and the met5 pin stripes cross it.
Fix: 1.0 um strips (m 35.9 to 36.9 um, p 40.6 to 41.6 um, 3.7 um apart and 1.6 um or more from
the supply bars) and a 10 um pad bar (18 to 28 um): 129.4 / 139.8 fF on m / p, 179.6 fF on pad,
with the far leg's gate 18.3 ohm from the pin (2.2 ps behind the near leg in predrv_load) and the
pad 0.21 ohm from its pin at the worst leg. The pad's extra capacitance costs return loss: the
extracted half_rl is 14.83 dB at ff (was 16.04 dB), against the limit of 12 dB.
