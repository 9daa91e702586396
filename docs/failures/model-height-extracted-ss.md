# The model read the lane's eye too high at ss on the drawn driver (closed: the lane bench's start)

Seen: `signoff run signoff/tx.toml` inside `bash .ci/run` at 8cff041 and again at 49cdbbd, with
tx_sst_half extracted from its layout: model_height_agreement 9.57 / 22.63 / 7.78 % at tt / ss /
ff (limit 20 %). At ss the lane's far-end eye is 278.46 mV and the model's, on the same bits,
341.48 mV. On the schematic driver (the run at 7b8ed8c) they were 331.3 and 362.1 mV (9.30 %):
the drawn driver cost the lane 53 mV and the model 21 mV (31 and 1 mV at tt).

Read so far: the model's block transient (model/drivertran.py) and its small-signal impedance
come from the same extracted block, and its own check against that transient at ss is 16.4 mV
rms, 53 mV at most at the far end (model_stage.json, block_check), with edge delays of 19.8 ps
rms across the four mux windows. The block transient runs every leg on the main tap, while the
lane runs 11 of 32 on the post tap, whose legs' drawn o, sp and sn nodes switch against the
main legs; the model composes de-emphasis from the main-tap segments and DC weights. Whether
that is the part it misses was not simulated.

Cause: the lane bench, not the model or the drawn driver. Each segment raised en with the data,
and at ss the trim and base gate nets of both halves took about 27 ns to come within 4 % of their
levels, so most of the compared bits were sent by a driver partly off
(docs/failures/lane-driver-turn-on.md). The model's block transient holds en high from its
operating point, so the model did not share the loss. The drawn driver's gate nets also carry
their extracted wire, which slows the turn-on further; how much of the gap between the schematic
and the extracted runs that explains was not separated.

Fix: the lane bench starts each segment with the driver on. In `signoff run signoff/tx.toml
--release` at commit 6c9c660 the lane's eye at ss is 347.9 mV against the model's 341.5 mV on the
same bits: model_height_agreement 2.09 / 1.85 / 1.50 % at tt / ss / ff, and the row has left
signoff/pending.
