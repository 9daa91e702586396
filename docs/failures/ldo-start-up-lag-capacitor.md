# tx_ldo: start-up held back by the lag network's capacitor and by a reference filter

Seen (tx_ldo at 7260624, `python3 benches/blocks/ldo/ldo_bench.py start tt`, schematic): from en
rising with the idle load (100 ohm) at code 3, vreg reached 0.50 V within 50 ns, fell back to
0.44 V and crept up to its final 0.5485 V, within 2 % only after 1128 ns (the row allows 1000).
Cause: the error amplifier's output oa drives a series 17 kohm and 14.5 pF to vss (the lag network
that gives the loop its DC gain while the rail's pole stays dominant). With en low that capacitor
sat at 0 V; it must reach oa's operating point (about 0.72 V) through the resistor, and until it
does the fast loop holds vreg below its target by (oa - z) / (gm x 17 kohm): a tail of about one
resistor-capacitor time constant (0.25 us) per e-fold. A 1 pF filter at vref, added against the
input pair's charge kick, slowed the reference itself (its tap resistance, about 45 kohm plus the
select tree, into about 2 pF with the pair's gate).
Fix: the lag capacitor is split 2 : 3 (C_za, C_zb). With en = 0, C_za is held at vdd and C_zb
(with z) at vss; at en's rise a transmission gate joins them, so z starts at 0.4 vdd (0.72 V at
tt), near its operating point at the nominal code. The series resistor went up to 34 kohm (the
mid-band gain to about 6) and the capacitor down to 9.1 pF (the same zero, a smaller charge).
The vref filter came out (the kick settles within the first 100 ns). Start-up at code 3 is now
86 / 312 / 83 ns at tt / ss / ff (the figures in the cell's header name their runs).
