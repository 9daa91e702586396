# Sweeps on the model

Longer runs than the sign-off makes, recorded here with their failures: the model bench at the
skewed process corners sf and fs, and at typical with mismatch samples. They are not a sign-off:
`make corners` and `make mismatch` run them (not part of `make test`), and scripts/sweep_table.py
writes each section from the run's own record (build/sweeps/, not committed).

<!-- sweep_table:corners:begin -->
## Process corners sf and fs (model)

`make corners`: the model bench (benches/lane/lane.py --bench model, as signoff/tx.toml configures bench model) at the skewed process corners of sweeps/corners.toml, which includes signoff/tx.toml unchanged and adds them. Every figure below comes from the model (the lane's bit-by-bit model with tx_logic in Icarus), whose tables and step responses come from block simulations at the run's corner of tx_sst_half extracted from its layout (capacitance only) and of the other cells' schematics with estimated wire loads, as signoff/tx.toml configures them: "model, with tx_sst_half extracted".

Corner sf: the kit's sf section, fast nMOS and slow pMOS: nfet_01v8 +8.0 % and pfet_01v8 -13.3 % of saturation current on tt (sweeps/device_skew.sh); 1.8 V, 27 C, nominal resistors and capacitors.
- `signoff sim sweeps/corners.toml model --corner sf -j 1 --out build/sweeps/corner_sf` (sweeps/sim.sh corner_sf), commit 8f4b2fd; tracked files differing from it when the run started: Makefile, docs/datasheet.md; untracked files: not recorded; 2026-12-19T14:25:52Z to 2026-12-19T14:39:42Z, 830 s wall; signoff sim exit status 0 (non-zero while a row of the bench is missed or a run failed).
  - nominal: the bench printed 819 s wall, 544 s CPU of its simulations.

Corner fs: the kit's fs section, slow nMOS and fast pMOS: nfet_01v8 -8.0 % and pfet_01v8 +13.0 % of saturation current on tt (sweeps/device_skew.sh); 1.8 V, 27 C, nominal resistors and capacitors.
- `signoff sim sweeps/corners.toml model --corner fs -j 1 --out build/sweeps/corner_fs` (sweeps/sim.sh corner_fs), commit 135151c; tracked files differing from it when the run started: docs/datasheet.md; untracked files: scripts/plot_datasheet.py, tests/test_plots.py; 2026-12-19T14:39:43Z to 2026-12-19T14:46:44Z, 421 s wall; signoff sim exit status 0 (non-zero while a row of the bench is missed or a run failed).
  - nominal: the bench printed 411 s wall, 437 s CPU of its simulations.

Limits: the specification's rows on each figure. "MISSED" marks a binding row that a figure misses; a stretch row gates nothing. signoff sim's verdict is its own judgement of the row at that corner; it says "on the schematic" because the bench holds cells simulated from their schematics (every cell but tx_sst_half).

| Row | Figure | Limit | sf | sf: judged | sf: signoff sim | fs | fs: judged | fs: signoff sim |
|---|---|---|---|---|---|---|---|---|
| drift_supply_restore | model.supply_restore_clocks | <= 2000 word clocks | 819 | met | met on the schematic | 0 | met | met on the schematic |
| drift_supply_hold | model.supply_code_span | <= 1 code steps | 1 | met | met on the schematic | 1 | met | met on the schematic |
| drift_temp_restore | model.temp_restore_clocks | <= 2000 word clocks | 753 | met | met on the schematic | 702 | met | met on the schematic |
| drift_temp_hold | model.temp_code_span | <= 1 code steps | 0 | met | met on the schematic | 0 | met | met on the schematic |
| model_long_bits | model.long_bits | >= 1000000 bits | 1000000 | met | met on the schematic | 1000000 | met | met on the schematic |
| model_long_errors | model.long_errors | <= 0 bits | 0 | met | met on the schematic | 0 | met | met on the schematic |
| model_short_bits | model.short_bits | >= 1000000 bits | 1000000 | met | met on the schematic | 1000000 | met | met on the schematic |
| model_short_errors | model.short_errors | <= 0 bits | 0 | met | met on the schematic | 0 | met | met on the schematic |
| model_long_ber | model.long_ber_log10 | <= -12 (stretch) log10 | -9846 | met (stretch) | met on the schematic | -7839 | met (stretch) | met on the schematic |
| model_short_ber | model.short_ber_log10 | <= -12 (stretch) log10 | -1.884e+04 | met (stretch) | met on the schematic | -1.424e+04 | met (stretch) | met on the schematic |
| model_short_height | model.short_eye_height_mv | >= 60 (stretch) mV | 1016 | met (stretch) | met on the schematic | 1016 | met (stretch) | met on the schematic |

Beside the rows (not a row's figure): the codes that tx_logic settles at on the model, the model's impedance at those codes, and the noiseless PRBS31 eyes of the million-bit runs (eye height at the best delay, width the open span of delays).

| Corner | pu | pd | Zout pu (ohm) | Zout pd (ohm) | long eye (mV / UI) | short eye (mV / UI) |
|---|---|---|---|---|---|---|
| sf | 14 | 7 | 50.29 | 52.21 | 350.6 / 0.781 | 1015.6 / 0.938 |
| fs | 7 | 9 | 50.66 | 51.55 | 357.2 / 0.719 | 1015.7 / 0.844 |

Missed binding rows: none.
Failed runs: none.
<!-- sweep_table:corners:end -->

<!-- sweep_table:mismatch:begin -->
(not run yet)
<!-- sweep_table:mismatch:end -->
