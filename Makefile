# -----------------------------------------------------------------------------
# Makefile            Benches, tests and sign-off of the ALDEP read path
# -----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/aldep.toml
CORNER  ?= tt

export PYTHONPATH := $(CURDIR)/model:$(PYTHONPATH)

.PHONY: all deps test unit signoff lane bench logic flow rtl-lint logic-reset model-params clean

all: test

# pinned Python packages that the project imports; the benches run the
# python3 on PATH, so PYTHON must name that interpreter
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# every test: unit tests, then the whole sign-off run
test: unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
	$(SIGNOFF) run $(CONFIG)

# typical lane on transistors, printed; its progress is in the bench's own log
lane: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# one bench at one corner, e.g. make bench BENCH=driver CORNER=ss
bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the logic bench around the lane model, and its reset test alone
logic: deps
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# both tops through the stock flow side by side, then their layout pictures
PYTHON_EXE ?= python3
FLOW_WORK  := build/flow

flow: deps
	SIGNOFF_DIR=$(CURDIR)/$(FLOW_WORK) $(PYTHON) benches/flow.py
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_WORK)/dev_top/results/asap7/dev_top/base/6_final.gds doc/figures/layout_dev_top.png
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_WORK)/ctl_top/results/asap7/ctl_top/base/6_final.gds doc/figures/layout_ctl_top.png

logic-reset: deps
	$(PYTHON) tests/logic/reset.py

rtl-lint:
	iverilog -g2012 -Wall -o /dev/null -c rtl/files.f
	yosys -q -p "read_slang -D SYNTHESIS -f rtl/files.f --top ctl_top --top dev_top; hierarchy -check; proc; opt_clean; check -assert; select -assert-none t:\$$dlatch"

# lane model parameters at tt, ss and ff for the logic bench, made by the
# model bench; signoff sim ends non-zero while the drift rows stay unprinted,
# so only the copied file is checked. make -j3 model-params runs the corners
# side by side.
# Each corner runs in its own folder, since signoff holds one folder a run.
PARAMS := tt ss ff

.PHONY: $(PARAMS:%=model-params-%)

model-params: $(PARAMS:%=model-params-%)

$(PARAMS:%=model-params-%): model-params-%: deps
	rm -f build/model-params/$*/spec/model/$*/lane_model.json
	-$(SIGNOFF) sim $(CONFIG) model --corner $* --out build/model-params/$*
	cp build/model-params/$*/spec/model/$*/lane_model.json tests/cases/lane_model_$*.json

clean:
	rm -rf build

# block benches at the crossed corners, one at a time, outside CI
.PHONY: crossed
crossed: deps
	$(PYTHON) benches/crossed.py

# emphasis leg trip levels over 20 seeded sense-pair mismatch samples at tt,
# ss and ff, outside CI; each corner's seeds are kept in build/leg_mismatch
.PHONY: leg-mismatch
leg-mismatch: deps
	mkdir -p build/leg_mismatch
	for corner in tt ss ff; do \
	  LEG_SEEDS=20 $(SIGNOFF) sim $(CONFIG) leg --corner $$corner | tee build/leg_mismatch/$$corner.txt; \
	  cp build/signoff/aldep.sim.leg/spec/leg/$$corner/command.log build/leg_mismatch/$$corner.log || exit 1; \
	done

# doubled-wire study, outside CI: the benches of studies/aldep_wires.toml with
# the slicers' and emphasis legs' wire loads at 2x, at tt, ss and ff, then
# doc/wires.rst and the ss eye plot against a sign-off run of the design
# (WIRES_BASE: its spec folder, default that of make signoff; WIRES_BASE_RUN
# and WIRES_RUN name the two runs in the table). signoff sim ends non-zero
# when a doubled-wire row misses, so the table step checks that every run
# left its log.
WIRES_BENCHES  := lane_wire2 emphasis_wire2 leg_wire2 slicer_wire2 slicer_tcq_wire2 des_wire2
WIRES_JOBS     ?= $(shell nproc)
WIRES_BASE     ?= build/signoff/aldep/spec
WIRES_BASE_RUN ?= sign-off run in $(WIRES_BASE)
WIRES_RUN      ?= make wires run in build/wires/run

.PHONY: wires wires-run wires-table
wires: wires-run wires-table

wires-run: deps
	$(PYTHON) benches/wires.py decks
	-$(SIGNOFF) sim studies/aldep_wires.toml $(WIRES_BENCHES) --corner tt,ss,ff -j $(WIRES_JOBS) --out build/wires/run \
	  | tee build/wires/run.txt

wires-table: deps
	$(PYTHON) benches/wires.py table --base $(WIRES_BASE) --base-run "$(WIRES_BASE_RUN)" \
	  --doubled build/wires/run/spec --doubled-run "$(WIRES_RUN)"
	$(PYTHON) benches/plot_wires_eye.py $(WIRES_BASE)/lane/ss build/wires/run/spec/lane_wire2/ss

# length of each training step and of one retrack burst on the lane model at
# tt, ss and ff (the committed parameter files), outside CI
.PHONY: train-timing
train-timing: deps
	mkdir -p build/train-timing
	for corner in tt ss ff; do \
	  $(PYTHON) benches/train.py --params tests/cases/lane_model_$$corner.json --timeline \
	    --out build/train-timing/$$corner.json --work build/train-timing/$$corner \
	    | tee build/train-timing/$$corner.txt || exit 1; \
	done

# full vref against delay scans of a trained byte through the logic on the
# lane model at tt, ss and ff, about 100 words a point, outside CI; then the
# worst slicer's scan at tt and ss as doc/figures/scan_tt.png and scan_ss.png.
# make -j2 scan runs two corners side by side.
SCAN_CORNERS := tt ss ff

.PHONY: scan scan-plot $(SCAN_CORNERS:%=scan-%)
scan: scan-plot

$(SCAN_CORNERS:%=scan-%): scan-%: deps
	mkdir -p build/scan
	$(PYTHON) benches/scan.py --corner $* --out build/scan/$* > build/scan/$*.txt || { cat build/scan/$*.txt; exit 1; }
	cat build/scan/$*.txt

scan-plot: $(SCAN_CORNERS:%=scan-%)
	$(PYTHON) benches/plot_scan.py build/scan/tt build/scan/ss
	$(PYTHON) benches/plot_scan.py build/scan/ff --figures build/scan/ff

# transistor lane at tt on the logic's codes, outside CI: the device's
# PRBS15 of lane 0 counted by prbs_check per slicer (PRBS_BITS serial bits,
# default 1024), and four points of the 2-D scan with PRBS7 against the lane
# model's counts (SCAN_BITS a point, default 128). Each holds one ngspice run
# at a time, so both can run at once.
.PHONY: lane-prbs scan-points bathtub
lane-prbs: deps
	$(SIGNOFF) sim studies/aldep_lanechecks.toml lane_prbs --corner tt --out build/lanechecks/prbs

scan-points: deps
	$(SIGNOFF) sim studies/aldep_lanechecks.toml scan_points --corner tt --out build/lanechecks/scan

# bathtub of the ss lane model at the logic's codes, doc/figures/bathtub_ss.png
bathtub: deps
	$(PYTHON) benches/plot_bathtub.py
