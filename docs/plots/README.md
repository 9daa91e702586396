# Plots (generated files)

- channel_loss.png: written by benches/channels/fit.py (the channel fit; `make channels` checks
  the netlists it writes), from the fitted models of the short and long channels.
- eye_long_tt.png: written by `make lane` (benches/lane/lane.py through txlane/plots.py), from the
  transistor lane at tt (schematic): the far-end eye and the eye height at each phase. The last
  one committed is from `make lane` on 2026-12-19: 288 bits, 0 errors, 320 mV, 0.75 UI.
