# The idle bench placed its post pins from latencies of an earlier run

**Seen.** The latencies from tx_logic's pins to the legs that place the idle bench's post pins,
and the logic bench's count of the data's latency (POST_AFTER_D_LD), were figures stored in
txlane/pipeline.py: measured once at 517c604 on five-bit codes, before the 3 Gb/s path was
drawn, by a design sweep that no sign-off run repeats. The timing check compared the bench with
the same stored figures, so a change of the blocks, the codes or the corner could not show up.

**Cause.** The lane's latency is a property of the circuit at each corner and code, but it was
treated as a constant of the design and copied from one run into later ones.

**Fix.** The idle bench runs the latency deck (benches/idle/latency.py, the transistor lane with
post launched by kit flops, cut to five halves) in its own run at its corner, places its post
pins from that measurement, and fails when the RTL's IDLE_POST_DELAY_LD breaks the delay rule
there or when the data's bit does not start in the UI that the serializer's construction gives
for the logic bench. txlane/pipeline.py keeps only the rule and the arithmetic; the logic bench's
count is derived from the construction and checked by every idle run.
