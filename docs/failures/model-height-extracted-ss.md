# The model reads the lane's eye too high at ss on the drawn driver (open)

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

Cause: not found. Fix: none yet; the row stays on signoff/pending with its figure.
