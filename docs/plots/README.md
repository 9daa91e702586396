# Plots (generated files)

- channel_loss.png: written by benches/channels/fit.py (the channel fit; `make channels` checks
  the netlists it writes), from the fitted models of the short and long channels.
- eye_long_ss.png and eye_long_tt.png: written by `make lane` (benches/lane/lane.py eye_plot),
  from the transistor lane: the far-end eye over the compared bits and the eye height at each
  phase. The ones committed were drawn by scripts/plot_datasheet.py (`lane`, which calls the same
  eye_plot on the segment records of a finished lane folder):
  - eye_long_ss.png from the lane folder at ss of `signoff run signoff/tx.toml` inside a
    clean-clone `bash .ci/run` at 97dd179, 2026-12-22 (schematic with tx_sst_half, tx_clkbuf,
    tx_mux4to1 and tx_predrv extracted from their layouts, capacitance only; that run was stopped
    after its lane bench at tt had failed, docs/datasheet.md "The run"): long channel, post 11/32,
    codes pu 48 pd 51, 256 bits in 4 segments, eye height 311.68 mV, width 0.8125 UI, 0 errors (the
    bench's own figures, which the script checks), drawn with `.venv/bin/python
    scripts/plot_datasheet.py lane build/signoff/tx/spec/lane/ss docs/plots/eye_long_ss.png --run
    "the clean-clone sign-off run at 97dd179, stopped after the lane at tt (schematic, tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv extracted)"`.
  - eye_long_tt.png from the lane folder at tt of the clean-clone `bash .ci/run` at 484a55a (main
    after the run at 97dd179: the lane bench's check of the sleeping replica's supply changed,
    the circuits the same), read while that run went on, since the run at 97dd179 printed no lane
    figure at tt: codes pu 20 pd 18, 256 bits, eye height 405.83 mV, width 0.8594 UI, 0 errors,
    drawn with the same command on that folder and `--run "the clean-clone run of .ci/run at
    484a55a, read while it went on (schematic, tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv
    extracted)"`.
- drift_tt.png: written by model/plots.py (`make drift-plot`, or `model/plots.py` run on a finished model
  bench's folder), from the model's drift runs at tt: tx_logic in Icarus against the model's
  replica, codes and the model's impedance against word clocks through the 1 ms ramps and the
  5 % supply steps; its title names the netlist that the model's DC tables came from. The one
  committed was drawn from the model folder at tt of `signoff run signoff/tx.toml` inside the
  clean-clone `bash .ci/run` at 97dd179 (model and RTL, the four drawn blocks extracted; the model
  bench finished in that stopped run; the title names the netlist, not the run), with
  `.venv/bin/python -m model.plots build/signoff/tx/spec/model/tt/model/drift_traces.json
  build/signoff/tx/spec/model/tt/model/dc/tables_drift.json build/signoff/tx/spec/model/tt/cells.spice
  docs/plots/drift_tt.png`.
- comwake_tt.png: written by benches/idle/plot_comwake.py from a finished idle bench folder,
  which it only reads (idle.dat and idle_result.json; it measures the figures again and refuses a
  record whose figures differ from the bench's): both pads, and the differential and the common
  mode with the gap's window shaded, around the end of a COMWAKE burst, its gap and the next
  burst. The one committed is older: it was not redrawn, since the idle bench of the clean-clone run at
  97dd179 was stopped before its end. It was drawn from the idle bench's tt folder of `signoff run
  signoff/tx.toml` inside a clean-clone `bash .ci/run` at 93ad9a0 (tx_predrv and tx_sst_half
  extracted, the AOI22 tap select and the half's met3 buses; codes pu 20 pd 18 from tx_logic on the model; the COMWAKE captured from tx_logic in
  Icarus, bursts at post 0), with `.venv/bin/python benches/idle/plot_comwake.py
  build/signoff/tx/spec/idle/tt docs/plots/comwake_tt.png --run "signoff run signoff/tx.toml in a
  clean-clone .ci/run at 93ad9a0, idle bench, tt"`.
- layout_tx_sst_half.png: written by layout/plot_layout.py (`make layout-plot`), from the GDS that
  layout/tx_sst_half.py draws (build/layout/tx_sst_half.gds, `make layout`): the whole block, one
  output of the driver, 322.7 x 86.5 um (six trim bits, the tri-state tap select), with the
  layers that plot_layout.py shows: wells, diffusion and taps, poly and the poly-resistor layers,
  met1, met2 and met3 (li, met4 and met5 are not drawn, so the half's met4 bus strips and bars and
  its met5 pins do not show). Drawn with `PYTHON_EXE=/opt/eda/bin/python3 make layout-plot` at
  97dd179, after `make layout`.
- layout_path.png: written by layout/plot_layout.py (`make layout-plot`), from the GDS that
  layout/tx_clkbuf.py, layout/tx_mux4to1.py and layout/tx_predrv.py draw: the 3 Gb/s path's three
  drawn blocks side by side at one scale, left to right tx_clkbuf (31.7 x 9.7 um), tx_mux4to1
  (23.3 x 15.8 um) and tx_predrv (23.1 x 29.5 um), with the same layers (met1 to met3), by the
  same command at 97dd179.
- scripts/plot_datasheet.py draws the plots below from the folders of finished bench runs, which
  it only reads (its docstring gives each plot's source files; a plot whose figures differ from
  the run's own figures is refused). Each plot's title names the run and what it simulated. The
  ones committed come from `signoff run signoff/tx.toml` inside the clean-clone `bash .ci/run` at
  97dd179, 2026-12-22 (every bench with the four drawn blocks extracted from their layouts,
  capacitance only; the run was stopped after its lane bench at tt had failed, but its model and
  short benches had finished), drawn with `.venv/bin/python scripts/plot_datasheet.py PLOT
  RUN/build/signoff/tx/spec/BENCH/tt OUT --run "the clean-clone sign-off run at 97dd179, stopped after the lane at tt (schematic, tx_sst_half, tx_clkbuf, tx_mux4to1 and tx_predrv extracted)"` (RUN: that run's clean clone; model-eyes and
  short also take `--work DIR`, where the stage is rebuilt, the channels' AC and step analyses
  repeated by ngspice on the channel netlists alone).
- training_tt.png (`training`, model bench folder; model and RTL): the power-up calibration:
  tx_logic in Icarus on the model's replica and comparator, the replica's codes (rpu, rpd) and
  the driver's held codes (pu, pd) against word clocks from the release of the reset, the searches
  shaded, cal_done marked; the driver's codes follow the settled codes one step every four word
  clocks. In the plot cal_done rises at word clock 263 (2.805 us after the release), with pu 20
  pd 18 (rpu 20, rpd 18 at cal_done).
- eye_model_long_tt.png, eye_model_short_tt.png (`model-eyes`, model bench folder; model): the
  model's far-end eyes as densities, PRBS31 through each channel with its preset (long post
  11/32, short post 5/32), 1 000 000 bits after 1 500, noise and jitter zero, the stage rebuilt by
  model/bench.py load_stage() from the run's DC tables, power-up run and block transient (the
  channels' AC and step runs repeated). At tt: long 376.92 mV high, 0.8438 UI wide; short 1031.47
  mV high, 0.9062 UI wide; no errors.
- bathtub_long_tt.png (`model-eyes`; model): the model's error-rate estimate (model/link.py
  ber_estimate, Gaussian tails: an estimate, not a count) against sampling phase, one sample
  (1/32 UI) a point, over 1.5 UI around the best delay, long channel at tt, with the noise the
  model states (the driver's thermal noise at the pads, 0.048 mV rms differential) and the
  jitter it assumes (1 ps rms on the transmit edges). log10 BER at the best delay -1.37e+04;
  below 1e-12 over 0.812 UI.
- eye_short_tt.png (`short`, short bench folder): the far-end eye of the transistor driver
  (schematic with the four drawn blocks extracted) through the short channel with the short preset, 127
  PRBS7 bits from short.dat, beside the model's eye for the same bits (model_waveform on the
  stage rebuilt from the bench's model folder, noise and jitter zero). At tt: transistors 1050.55
  mV high, 0.8125 UI wide; model 1057.54 mV, 0.9375 UI; no errors.
- ldo_start_ss.png, ldo_step_ss.png (benches/blocks/ldo/ldo_bench.py `start ss` and `step ss`,
  the block bench of tx_ldo alone, schematic, resistive loads for the legs): the rail's start-up
  from en rising with the idle load (100 ohm) at code 3, and its step from the idle load to the
  PRBS load (200 ohm) with 0.15 pC pulses at 1.5 GHz for the pads' charge, at ss.
