# Lane segments: the compared bits were sent while the driver was still turning on

**Seen.** The model read the lane's far-end eye at ss 22.63 % high on the extracted driver (341.48
mV against 278.46 mV, limit 20 %), and the lane's eye stood 31 / 53 / 24 mV lower at tt / ss / ff
than on the schematic driver, where the model's own figures moved by 1 / 21 / 3 mV. The lane
bench held en low from the operating point and raised it through a kit inverter just before word
0 reached the driver, then skipped the 16 bits of the prefix word and compared the next 96.

**Cause.** With en low every trim unit of both tx_sst_half is off. When en rises, the trim and
base gate nets (ptb, ntb, pt0..pt4, nt0..nt4) must swing, and each carries the trim gates of all 32
legs from a small decode gate or the en buffer (nt4 alone is 16 units of 0.53 / 1.2 um a leg,
about 3 pF with its wire). At ss they take about 27 ns to come within 4 % of their levels, while
the compared bits start about 5 ns after en. The turn-on check that the lane bench now makes
(benches/lane/lane.py, turn_on: each net's mean over the first compared word against its mean
over all the compared bits, within 1 % of vdd) shows it on that bench at ss
(`signoff sim signoff/tx.toml lane --corner ss` at commit 2d27703, its records read again with
the check as committed): ntb of both halves at 0.50 V over the first compared word against 1.42 V
over the compared bits, -53.5 % of vdd, in each of the three segments; nt4 44 % of vdd below its
level. So most compared bits were sent by a driver whose trim networks were partly off, and the
bench's eye, not the drawn driver, was what fell. The settling check of the bench's start
(benches/lane/settling.py) used an ideal 50 ohm source, which has no trim gates; the model's
block transient holds en high from its operating point.

**Fix.** en is high from the operating point, so the trim and base gate nets sit at their DC
levels from t = 0, and the operating point still holds the pads and the far end at the common mode
(.ic, which binds the operating point only), so the channel starts at rest with the driver on.
The segments, their prefix word and the bits compared are unchanged. The turn-on check stays in
the bench and fails it when a conducting gate net has not settled (the nets that hold their units
off at the lane's codes do not move with en, but the data kicks them: 0.93 % of vdd on xhn.pt0 in
one segment at ss, so the check holds ptb, ntb and the conducting pt_k and nt_k alone).

With the fix (`signoff run signoff/tx.toml --release` at commit 6c9c660), every segment settled,
the largest departure over all gate nets 0.41 / 0.93 / 0.37 % of vdd at tt / ss / ff. The lane's
eye: 392.5 / 347.9 / 416.8 mV and 0.859 / 0.828 / 0.859 UI; the model on the same bits 400.8 /
341.5 / 423.0 mV, height errors 2.09 / 1.85 / 1.50 % (limit 20 %), width errors 5.45 / 3.77 / 3.64
%. Energy over the compared bits 15.72 / 14.27 / 17.58 pJ/bit: more than before (15.45 / 14.09 /
17.33), since every trim unit now conducts from the first compared bit. The model's own figures
did not move: its block transient already held en high from its operating point.
