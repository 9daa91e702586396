# The leg's tri-state select at the AOI22's sizes: the pads' falls 16 to 38 ps late

Seen: the first tri-state select of tx_sst_half_leg (two tri-state inverters on m and p, enable
devices next to g, NMOS 1.68 um and PMOS 4 um as in the AOI22 it replaced, data inverter as
before) in the scratch proxy of benches/leg_edges (`signoff sim CONFIG leg_edges --corner C
--schematic` on a scratch configuration naming a scratch copy of the schematic, the bench with
`--bits 40 --select-bits 32`, both halves schematic): pad_dly_diff_ps +26.0 / +37.8 / +15.7 at tt
/ ss / ff, the pads' slopes 14.0 / 10.3 mV/ps (rise / fall) at tt. With the data NMOS a regular-
threshold 7.5 um in place of the lvt 6 um (tried so that both paths pass through devices of one
flavour), +34.6 / +44.4 / +27.3 ps.
Cause: the AOI22's pull-up to g held the p branch's PMOS in parallel with its post PMOS whenever
p was 0, so g rose faster than one series pair on average (the 38 ps of pattern dependence); that
faster rise had been setting the pads' falls early. The tri-state inverter's g rises through one
series pair always, so the falls came late. The regular data NMOS turns on later in g's rise and
adds gate load: later still.
Fix: the data NMOS stays lvt 6 um (the impedance table is unchanged), and the select's NMOS is
narrowed (input and enable alike), which slows g's fall (the pads' rise) and moves every corner
the same way: 1.2 um gave -35.3 / -55.0 / -27.2 ps, 1.5 um +11.2 / +14.5 / +3.1 ps, 1.44 um +3.9 /
+1.8 / -1.7 ps (the drawn size).
