# gosteady-sst-tx: the lane's build, benches and tests.
#   make test     set up, build from source, run the tests and the whole sign-off (CI runs this)
#   make lane     the transistor lane at typical: bits, errors, eye, energy, model agreement, eye plot
#   make model    the model bench at typical: drift, million-bit runs and error-rate estimates
#   make replica  the calibration search on transistors at typical
#   make layout   the layout and LEF of every drawn block, build/layout/BLOCK.gds and .lef (layout/BLOCK.py)
#   make extract  their extracted netlists for the benches, build/layout/BLOCK.extracted.spice
SHELL := /bin/bash
PY ?= python3.11
VENV := .venv
VPY := $(VENV)/bin/python
# Pinned: the channel fit (benches/channels/fit.py --check) regenerates the committed netlists
# text for text, and another scipy or numpy can land on another equally good fit.
PACKAGES := numpy==2.4.6 scipy==1.17.1 scikit-rf==2.3.0 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0
CORNER ?= tt

.PHONY: all venv build channels behavioural test pytest layout extract layout-plot signoff lane model replica drift-plot presets headers clean corners mismatch lane-skew

all: build

$(VPY): pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet $(PACKAGES)
	touch $(VPY)

venv: $(VPY)

# Everything built from source: the channel netlists are regenerated from their fit and compared
# with the committed ones; the behavioural bring-up models likewise.
build: venv channels behavioural

channels: venv
	$(VPY) benches/channels/fit.py --check

behavioural: venv
	$(VPY) benches/behavioural/make_behavioural.py --check

pytest: venv
	$(VPY) -m pytest

# The drawn blocks: one klayout.db script each (layout/BLOCK.py), run with the Python that has the
# klayout module ($$PYTHON_EXE on this machine), writing the block's GDS and its LEF abstract. A
# block is drawn when it has its extraction configuration, layout/extract/BLOCK.toml. GDS, LEF and
# extraction output are built, never committed.
KLAYOUT_PY = $(or $(PYTHON_EXE),$(error PYTHON_EXE is not set: it names the Python with the klayout module))
DRAWN := $(sort $(basename $(notdir $(wildcard layout/extract/*.toml))))
LAYOUT_GDS := build/layout/tx_sst_half.gds
layout:
	mkdir -p build/layout
	@set -e; for b in $(DRAWN); do \
	  echo "$(KLAYOUT_PY) layout/$$b.py build/layout/$$b.gds build/layout/$$b.lef"; \
	  $(KLAYOUT_PY) layout/$$b.py build/layout/$$b.gds build/layout/$$b.lef; done

# The netlists that the benches simulate: Magic's capacitance-only extraction of each layout
# (signoff extract on layout/extract/BLOCK.toml, which names no netlist of the project's) with its
# parallel fingers merged into one instance each (layout/merge_parallel.py: the same circuit; for
# tx_sst_half 896 instances instead of 3 040), build/layout/BLOCK.extracted.spice.
EXTRACTED := build/layout/tx_sst_half.extracted.spice
extract: layout venv
	@set -e; for b in $(DRAWN); do \
	  rm -rf build/layout/magic/$$b build/layout/$$b.extracted.spice; \
	  echo "signoff extract layout/extract/$$b.toml $$b --to build/layout/magic/$$b"; \
	  signoff extract layout/extract/$$b.toml $$b --to build/layout/magic/$$b; \
	  $(VPY) layout/merge_parallel.py build/layout/magic/$$b/$$b.spice build/layout/$$b.extracted.spice; done

# docs/plots/layout_tx_sst_half.png and docs/plots/layout_path.png (the 3 Gb/s path's three
# drawn blocks side by side) from their GDS (layout/plot_layout.py).
PATH_BLOCKS := tx_clkbuf tx_mux4to1 tx_predrv
layout-plot: layout
	$(KLAYOUT_PY) layout/plot_layout.py docs/plots/layout_tx_sst_half.png $(LAYOUT_GDS)
	$(KLAYOUT_PY) layout/plot_layout.py docs/plots/layout_path.png $(PATH_BLOCKS:%=build/layout/%.gds)

# The project's sign-off: signoff run, whole, on each configuration in signoff/. The drawn blocks'
# own configurations (a few minutes each) run first, side by side, each into its log under
# build/signoff-logs/, printed whole when it ends; then the lane's, which prints as it runs. They
# do not overlap the lane's: its transients hold 1.5 to 2.2 GB each, and beside the blocks' benches
# the machine ran out of memory (docs/failures/signoff-memory-blocks-beside-lane.md). The exit
# status is non-zero when any of them is.
BLOCK_CONFIGS := $(filter-out signoff/tx.toml,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
signoff: venv
	signoff lock
	@set -o pipefail; status=0; mkdir -p build/signoff-logs; pids=""; \
	for cfg in $(BLOCK_CONFIGS); do \
	  log=build/signoff-logs/$$(basename $$cfg .toml).log; rm -f $$log.rc; \
	  ( signoff run $$cfg > $$log 2>&1; echo $$? > $$log.rc ) & pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for cfg in $(BLOCK_CONFIGS); do \
	  log=build/signoff-logs/$$(basename $$cfg .toml).log; \
	  echo "== signoff run $$cfg"; cat $$log; \
	  [ "$$(cat $$log.rc 2>/dev/null)" = 0 ] || { echo "make signoff: $$cfg exited $$(cat $$log.rc 2>/dev/null || echo without a status)"; status=1; }; \
	done; \
	echo "== signoff run signoff/tx.toml"; signoff run signoff/tx.toml || status=1; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

test: build pytest extract signoff

# signoff sim exits non-zero while any row of its bench is unmet, or unmeasured; these targets
# fail only when the bench itself did not finish (no result file from this run).
# make lane: the model stage and the whole transistor lane at $(CORNER) (two segments of PRBS7
# at once), with the eye plot docs/plots/eye_long_$(CORNER).png.
LANE_RESULT := build/signoff/tx.sim.lane/spec/lane/$(CORNER)/lane_result.json
lane: venv
	rm -f $(LANE_RESULT)
	@status=0; LANE_PLOT=$(CURDIR)/docs/plots/eye_long_$(CORNER).png \
	  signoff sim signoff/tx.toml lane --corner $(CORNER) || status=$$?; \
	if [ ! -s $(LANE_RESULT) ]; then echo "make lane: the lane bench did not finish (signoff sim exit $$status)"; exit 1; fi; \
	echo "make lane: the lane bench finished; signoff sim exit $$status (non-zero while rows of the bench are open)"

# make model: the model bench at $(CORNER): block simulations, the model, tx_logic on the model,
# the drift runs and the million-bit runs.
MODEL_RESULT := build/signoff/tx.sim.model/spec/model/$(CORNER)/model_result.json
model: venv
	rm -f $(MODEL_RESULT)
	@status=0; signoff sim signoff/tx.toml model --corner $(CORNER) || status=$$?; \
	if [ ! -s $(MODEL_RESULT) ]; then echo "make model: the model bench did not finish (signoff sim exit $$status)"; exit 1; fi; \
	echo "make model: the model bench finished; signoff sim exit $$status (non-zero while rows of the bench are open)"

replica: venv
	signoff sim signoff/tx.toml replica --corner $(CORNER)

# Longer runs on the model, results recorded in docs/ (not part of make test):
# make drift-plot   the model bench at $(CORNER), then docs/plots/drift_$(CORNER).png (code and
#                   impedance against word clocks in the drift runs)
# make presets      the model bench at ss, then the PRBS31 sweep of every post setting 0..15 on
#                   both channels at 3 Gb/s, and on the long channel at 1.5 Gb/s (each bit
#                   twice) (docs/presets.md gives the last ones)
MODEL_DIR := build/signoff/tx.sim.model/spec/model/$(CORNER)/model
drift-plot: model
	$(VPY) -m model.plots $(MODEL_DIR)/drift_traces.json $(MODEL_DIR)/dc/tables_drift.json $(MODEL_DIR)/../cells.spice docs/plots/drift_$(CORNER).png

presets: venv
	$(MAKE) model CORNER=ss
	$(VPY) -m model.preset_sweep build/signoff/tx.sim.model/spec/model/ss/model ss
	$(VPY) -m model.preset_sweep build/signoff/tx.sim.model/spec/model/ss/model ss --gen1

# Sweeps on the model beyond the sign-off, results recorded in docs/sweeps.md (not part of make
# test; sweeps/corners.toml includes signoff/tx.toml unchanged and adds the corners sf and fs):
# make corners    the model bench at sf and at fs (1.8 V, 27 C), one after the other
# make lane-skew  the transistor lane at sf and fs with the slow corner's environment (below)
# make mismatch   the model bench at tt (signoff/tx.toml) with MISMATCH_SAMPLES mismatch samples (and the plain
#                 tt run that the bench's rows ask for), SWEEP_JOBS bench runs at once
# Each run is recorded by sweeps/sim.sh in build/sweeps/RUN.log and RUN.run.json; the table
# script (scripts/sweep_table.py) writes its section of docs/sweeps.md, failed runs too, and
# exits non-zero when a run did not finish. Both use the extracted tx_sst_half (make extract).
MISMATCH_SAMPLES ?= 5
SWEEP_JOBS ?= 3
corners: venv
	@test -s $(EXTRACTED) || { echo "make corners: $(EXTRACTED) is missing (make extract)"; exit 1; }
	sweeps/sim.sh corner_sf sweeps/corners.toml model --corner sf -j 1
	sweeps/sim.sh corner_fs sweeps/corners.toml model --corner fs -j 1
	$(VPY) scripts/sweep_table.py corners docs/sweeps.md build/sweeps/corner_sf build/sweeps/corner_fs

mismatch: venv
	@test -s $(EXTRACTED) || { echo "make mismatch: $(EXTRACTED) is missing (make extract)"; exit 1; }
	sweeps/sim.sh mismatch_tt signoff/tx.toml model --corner tt --samples $(MISMATCH_SAMPLES) -j $(SWEEP_JOBS)
	$(VPY) scripts/sweep_table.py mismatch docs/sweeps.md build/sweeps/mismatch_tt

# make lane-skew: the transistor lane bench (benches/lane/lane.py --bench lane: the model stage at
# the corner, then the lane's two segments, LANE_JOBS at once) at the corners of
# sweeps/lane_skew.toml, which includes signoff/tx.toml unchanged and adds sf_hot and fs_hot (the
# kit's sf and fs sections at 1.71 V, 100 C, high resistors and capacitors), one after the other;
# each run recorded by sweeps/sim.sh, then the lane_skew section of docs/sweeps.md (eye, cm_tone_mv
# and every other lane.* figure against its rows). Not part of make test: each corner costs about an
# hour on LANE_JOBS cores.
LANE_JOBS ?= 2
lane-skew: venv
	@test -s $(EXTRACTED) || { echo "make lane-skew: $(EXTRACTED) is missing (make extract)"; exit 1; }
	LANE_JOBS=$(LANE_JOBS) sweeps/sim.sh lane_sf_hot sweeps/lane_skew.toml lane --corner sf_hot -j 1
	LANE_JOBS=$(LANE_JOBS) sweeps/sim.sh lane_fs_hot sweeps/lane_skew.toml lane --corner fs_hot -j 1
	$(VPY) scripts/sweep_table.py lane_skew docs/sweeps.md build/sweeps/lane_sf_hot build/sweeps/lane_fs_hot

# make convergence: the lane deck's convergence check (benches/lane/convergence.py; not part of
# make test or make signoff): one lane segment at tt through signoff sim, as the reference (TMAX
# 2.5 ps, reltol 1e-4) and at the lane deck's own TMAX and reltol, side by side (two ngspice
# threads; the reference runs about an hour), each in its own folder under build/convergence/; then
# the far end and the pads at the eye centres against the reference (docs/convergence.md).
.PHONY: convergence
convergence: venv
	@test -s $(EXTRACTED) || { echo "make convergence: $(EXTRACTED) is missing (make extract)"; exit 1; }
	$(VPY) benches/lane/convergence.py run --out build/convergence

# make convergence-driver: the same check on the model's driver transient (model/
# drivertran_convergence.py; not part of make test or make signoff): the model bench at tt (about
# 20 minutes), then its transient's part 0 rerun as the reference (TMAX 2.5 ps, reltol 1e-4) and at
# model/drivertran.py's own step, side by side (about 10 minutes), under build/convergence-driver/.
.PHONY: convergence-driver
convergence-driver: venv
	@test -s $(EXTRACTED) || { echo "make convergence-driver: $(EXTRACTED) is missing (make extract)"; exit 1; }
	rm -rf build/convergence-driver
	@status=0; signoff sim signoff/tx.toml model --corner tt --out build/convergence-driver/stage || status=$$?; \
	part=build/convergence-driver/stage/spec/model/tt/model/tran/part0; \
	if [ ! -s $$part/tran.dat ]; then echo "make convergence-driver: the model bench left no transient (signoff sim exit $$status)"; exit 1; fi
	$(VPY) model/drivertran_convergence.py --part build/convergence-driver/stage/spec/model/tt/model/tran/part0 --out build/convergence-driver/runs

# Design-time model headers for the block benches in benches/blocks (not used by sign-off).
headers:
	scripts/dev_headers.sh build/hdr

clean:
	rm -rf build
