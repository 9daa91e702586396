# Sweeps on the model and the lane

Longer runs than the sign-off makes, recorded here with their failures: the model bench at the
skewed process corners sf and fs, and at typical with mismatch samples; the transistor lane at the
skewed process corners with the slow corner's supply, temperature and passives. They are not a
sign-off: `make corners`, `make mismatch` and `make lane-skew` run them (not part of `make test`),
and scripts/sweep_table.py writes each section from the run's own record (build/sweeps/, not
committed).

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
## Mismatch of the whole driver at tt (model)

`make mismatch`: the model bench at tt (1.8 V, 27 C) with 5 mismatch samples: signoff sim runs the bench once a sample, each with its own fixed seed (the kit's mismatch models in every block simulation of that run), and once without mismatch ("nominal") for the bench's rows, which have no samples. Every simulation of a sample gets that sample's seed; the bench's decks hold different circuits, and nothing here shows that two decks draw the same mismatch for the same device. The model's comparator keeps its stated offset (one sigma, positive) and noise in every run. Every figure below comes from the model (the lane's bit-by-bit model with tx_logic in Icarus), whose tables and step responses come from block simulations at the run's corner of tx_sst_half extracted from its layout (capacitance only) and of the other cells' schematics with estimated wire loads, as signoff/tx.toml configures them: "model, with tx_sst_half extracted".

- `signoff sim signoff/tx.toml model --corner tt --samples 5 -j 1 --out build/sweeps/mismatch_tt` (sweeps/sim.sh mismatch_tt), commit 135151c; tracked files differing from it when the run started: docs/datasheet.md; untracked files: docs/plots/training_tt.png, docs/sweeps.md, scripts/plot_datasheet.py, tests/test_plots.py; 2026-12-19T14:52:12Z to 2026-12-19T15:45:48Z, 3216 s wall; signoff sim exit status 0 (non-zero while a row of the bench is missed or a run failed).
  - nominal: the bench printed 503 s wall, 541 s CPU of its simulations.
  - sample 1: the bench printed 492 s wall, 525 s CPU of its simulations.
  - sample 2: the bench printed 464 s wall, 483 s CPU of its simulations.
  - sample 3: the bench printed 674 s wall, 518 s CPU of its simulations.
  - sample 4: the bench printed 525 s wall, 537 s CPU of its simulations.
  - sample 5: the bench printed 545 s wall, 577 s CPU of its simulations.

| Quantity | Row: limit | nominal | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 | spread of the 5 samples that finished (of 5) |
|---|---|---|---|---|---|---|---|---|
| code pu | (not a row's figure) | 9 | 9 | 9 | 10 | 10 | 10 | 9 to 10, mean 9.6, sigma 0.548 |
| code pd | (not a row's figure) | 8 | 8 | 8 | 9 | 8 | 9 | 8 to 9, mean 8.4, sigma 0.548 |
| model Zout pu at the codes (ohm) | (not a row's figure) | 51.2 | 51.32 | 51.16 | 50.03 | 50.17 | 50.2 | 50.03 to 51.32, mean 50.58, sigma 0.612 |
| model Zout pd at the codes (ohm) | (not a row's figure) | 51.78 | 51.84 | 51.8 | 50.22 | 51.92 | 50.36 | 50.22 to 51.92, mean 51.23, sigma 0.858 |
| supply step: restored after (word clocks) | drift_supply_restore: <= 2000 | 307 | 287 | 287 | 282 | 292 | 282 | 282 to 292, mean 286, sigma 4.18 |
| supply step: code span (steps) | drift_supply_hold: <= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 in every sample |
| temperature ramp: longest run off (word clocks) | drift_temp_restore: <= 2000 | 629 | 600 | 713 | 718 | 446 | 437 | 437 to 718, mean 582.8, sigma 137 |
| temperature ramp: code span (steps) | drift_temp_hold: <= 1 | 0 | 1 | 1 | 0 | 0 | 0 | 0 to 1, mean 0.4, sigma 0.548 |
| PRBS31 long: bits | model_long_bits: >= 1000000 | 1000000 | 1000000 | 1000000 | 1000000 | 1000000 | 1000000 | 1000000 in every sample |
| PRBS31 long: errors | model_long_errors: <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 in every sample |
| PRBS31 short: bits | model_short_bits: >= 1000000 | 1000000 | 1000000 | 1000000 | 1000000 | 1000000 | 1000000 | 1000000 in every sample |
| PRBS31 short: errors | model_short_errors: <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 in every sample |
| long eye height, noiseless (mV) | (not a row's figure) | 355.5 | 354.6 | 356.6 | 362.3 | 358.5 | 361.4 | 354.6 to 362.3, mean 358.7, sigma 3.21 |
| long eye width, noiseless (UI) | (not a row's figure) | 0.75 | 0.75 | 0.7812 | 0.75 | 0.75 | 0.75 | 0.75 to 0.7812, mean 0.7562, sigma 0.014 |
| short eye height, noiseless (mV) | model_short_height: >= 60 (stretch) | 1012 | 1010 | 1014 | 1023 | 1016 | 1022 | 1010 to 1023, mean 1017, sigma 5.5 |
| short eye width, noiseless (UI) | (not a row's figure) | 0.9062 | 0.875 | 0.9062 | 0.9062 | 0.875 | 0.875 | 0.875 to 0.9062, mean 0.8875, sigma 0.0171 |
| long BER estimate (log10) | model_long_ber: <= -12 (stretch) | -6832 | -6615 | -1.036e+04 | -6935 | -6327 | -6181 | -1.036e+04 to -6181, mean -7284, sigma 1.75e+03 |
| short BER estimate (log10) | model_short_ber: <= -12 (stretch) | -1.657e+04 | -1.559e+04 | -1.786e+04 | -1.706e+04 | -1.572e+04 | -1.599e+04 | -1.786e+04 to -1.559e+04, mean -1.644e+04, sigma 984 |

Each figure is judged against the specification's rows on it (MISSED: a binding row missed; a stretch row gates nothing). signoff sim judges the rows on the nominal run alone, since they have no samples; it printed:
- drift_supply_restore: met on the schematic: 307 word clocks (at most 2000) at tt
- drift_supply_hold: met on the schematic: 1 code steps (at most 1) at tt
- drift_temp_restore: met on the schematic: 629 word clocks (at most 2000) at tt
- drift_temp_hold: met on the schematic: 0 code steps (at most 1) at tt
- model_long_bits: met on the schematic: 1000000 bits (at least 1000000) at tt
- model_long_errors: met on the schematic: 0 bits (at most 0) at tt
- model_short_bits: met on the schematic: 1000000 bits (at least 1000000) at tt
- model_short_errors: met on the schematic: 0 bits (at most 0) at tt
- model_long_ber: met on the schematic: -6832 log10 (at most -12) at tt
- model_short_ber: met on the schematic: -16570 log10 (at most -12) at tt
- model_short_height: met on the schematic: 1012 mV (at least 60) at tt

Missed binding rows: none.
Failed runs: none.
<!-- sweep_table:mismatch:end -->

<!-- sweep_table:lane_skew:begin -->
(not run yet: `make lane-skew` takes two lane runs of about an hour each)
<!-- sweep_table:lane_skew:end -->
