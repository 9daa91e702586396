# tx_ldo: a divider node and the mirror node shared a name

Seen (tx_ldo while first sized, scratch deck under build/, schematic): the regulator sat at up to
1.1 V with no load; the operating point showed the input pair's tail current in xi1 but none in
the mirror diode xm1.
Cause: the divider's intermediate nodes were written d1..d35 and the mirror's diode node was d1
too, so xi1's drain was tied to the divider one unit above vss.
Fix: the divider's nodes are rd1..rd35. The loop bench and the dc bench now show the currents
and the rail as designed.
