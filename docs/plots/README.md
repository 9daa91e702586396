# Plots (generated files)

- channel_loss.png: written by benches/channels/fit.py (the channel fit; `make channels` checks
  the netlists it writes), from the fitted models of the short and long channels.
- eye_long_tt.png: written by `make lane` (benches/lane/lane.py), from the transistor lane at tt
  (schematic): the far-end eye over the compared bits and the eye height at each phase. The one
  committed is from `make lane` on 2026-12-19 (the plot's title gives the preset and the bits).
- drift_tt.png: written by model/plots.py (`make drift-plot`, or by hand on a finished model
  bench's folder), from the model's drift runs at tt: tx_logic in Icarus against the model's
  replica, codes and the model's impedance against word clocks through the 1 ms ramps and the
  5 % supply steps. The one committed was drawn on 2026-12-19 from the model folder of the
  sign-off run that the README's results name (model and RTL).
- layout_tx_sst_half.png: written by layout/plot_layout.py (`make layout-plot`), from the GDS that
  layout/tx_sst_half.py draws (build/layout/tx_sst_half.gds, `make layout`): the whole block, one
  output of the driver, 322.7 x 84.0 um, with its main layers.
