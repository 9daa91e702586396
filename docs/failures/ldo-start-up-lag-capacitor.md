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
Fix: the lag capacitor is made of 28 equal MIM units. With en = 0, 12 units sit on z, held at vss;
9 units are held at vdd, and 1 / 2 / 4 units at vdd or vss as the code bits s0 / s1 / s2 are 1 or 0;
at en's rise transmission gates join them all to z, which starts at (9 + s) / 28 x vdd, near its
operating point at every code (about 0.52 + 0.07 s V at tt with the idle load). A first version
with one split (2 : 3, z from 0.4 vdd whatever the code) settled in 86 / 312 / 83 ns at code 3
(tt / ss / ff) but 868 ns at ss, code 7. The series resistor went up to 34 kohm (the mid-band gain
to about 6) and the capacitor down to 9.1 pF (the same zero, a smaller charge). The 1 pF vref
filter came out; a 0.34 pF one stays as a soft start (without any, the rail overshot to 0.75 V at
ss, code 3, in the first 50 ns: the input pair's tail kicks vref up as it turns on, and the pass
device charges the decoupling faster than the loop turns round). The figures now are in the
cell's header (every code 0 / 3 / 7 and corner within 2 % in at most 289 ns).
