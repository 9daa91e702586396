# tx_ldo: 48 uA through the bias resistor with en = 0

Seen (tx_ldo before 7260624, `python3 benches/blocks/ldo/ldo_bench.py dc tt`, schematic): with
en = 0 the block drew 43 to 52 uA from vdd (ss to ff) instead of leakage.
Cause: the off state pulled the bias PMOS diode's node pb to vdd (so the tail and buffer current
sources turn off) and the NMOS diode's node bx to vss (for the bleed mirror) at the same time;
the bias resistor between them then carried vdd / 37.7 kohm.
Fix: only one end of the resistor is held (pb at vdd); the branch's other end opens at its
series switch. The bleed later became a resistor from vreg with its own switch, and the NMOS
diode went. With en = 0 the vdd current is now 8.5 nA (tt), 63 nA (ss), 21 nA (ff) (at 4b5d693).
