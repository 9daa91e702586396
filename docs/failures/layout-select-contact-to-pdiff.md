# Layout: the select's PMOS-side poly contacts too close to the p diffusion

Seen: `signoff run signoff/tx_sst_half.toml --only drawn`, Magic: 256 of 'poly contact spacing
to P-diffusion < 0.235um (licon.9 + psdm.5a)' on the first drawing of the leg's tri-state select
(two enable-gate contacts of each leg and the post inverter's second gate contact, at 0.3 um
under the PMOS strip).
Cause: a poly licon needs 0.235 um to a p diffusion (0.19 of licon.9 plus the psdm enclosure),
and the licon's edge was 0.215 um from it.
Fix: the row (y_t in leg_cell()) at 0.35 um under the PMOS strip: 0.265 um from licon to diffusion.
