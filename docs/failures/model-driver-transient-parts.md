# The driver transient's two parts did not give the one deck's lookup

**Seen.** The model's driver transient (model/drivertran.py) sent its pattern, a 17-bit cycle
four times over, as two decks run side by side, each from its own operating point, on the
claim that every segment followed the same eight bits or more as in the one deck of 79 bits that
sends the cycle four times over, "so that the parts' lookup is the one record's". The one deck,
run in the model bench at tt (`signoff sim signoff/tx.toml model --corner tt` on the model code
of ee3a073, and again at 7c45991 with the same record; schematic with the four drawn blocks
extracted), against the two parts of the same command's run at 316dfd5 at the same codes (20 /
18; `scripts/compare_model_stages.py` on the runs at 316dfd5 and 7c45991): the first part's
pads were the one deck's to 0.000 mV over its 34 segments (the same deck up to its end), but the
second part's were 17.7 mV rms and 53 mV at most off the one deck's over the 34 segments that
the lookup reads, and the pooled lookup 4.7 mV rms (20.5 mV at most) off, its level 0.9196
against 0.9156.

**Cause.** The pads' waveform depends on more than the eight or ten bits before it: the second
part's first segments followed its own operating point about 20 UI before, where the one deck
has the pattern's own bits. The pads of the one deck also still move with the length of its
lead: a scratch deck with 34 more lead bits (model/drivertran.py deck() on part_bits(0,
parts=1, lead=42), the cycle twice more before the pattern; run alone with ngspice) lay
14.7 mV rms from it over the one deck's last 29 bits and moved the lookup's level to 0.9109.
The cause of that slow settling from the operating point was not traced.

**Fix.** The stage runs the one deck (drivertran.PARTS = 1): the pattern the two parts had stood in
for, at 0.80 of their simulated time. The model's figures before and after are in docs/model.md,
section "Cost"; their eye heights moved by 0.3 to 0.4 %. Not fixed: the lookup's dependence on the
deck's lead.
