# babblefreeclock

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOCK_RUN := build/signoff/pll.sim.loop/spec/loop/typ
NOISE_RUN := build/signoff/pll.sim.noise/spec/noise/typ
FLOW_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: setup layout layout-plot lock test unit signoff timing tuning-plot logic model noise noise-plot crossings flow flow-plot

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# drawn bank and its extraction
layout: build/layout/bank.spice

build/layout/bank.gds: layout/bank.py
	mkdir -p build/layout
	klayout -zz -r layout/bank.py

build/layout/bank.spice: build/layout/bank.gds layout/extract.py circuits/bank.spice
	$(PYTHON) layout/extract.py

layout-plot:
	mkdir -p build/layout
	klayout -zz -rd png=doc/plots/bank_layout.png -r layout/bank.py

# typical-corner lock run and its plot
# The run takes most of an hour, so the bench's log is followed while it runs.
lock: setup layout
	$(PYTHON) benches/follow.py signoff/pll.toml loop --corner typ \
		--show start_error_ps hold_error_ps frequency_error_hz step_error_pct power_mw
	$(PYTHON) benches/plot_lock.py $(LOCK_RUN)/lock.csv doc/plots/lock_typ.png \
		$$(sed -n 's/^check_hold_ps = /--hold /p' $(LOCK_RUN)/command.log)
	@echo "lock plot: doc/plots/lock_typ.png"

# unit tests, then every configuration whole
test: unit signoff

unit: setup layout
	$(PYTHON) -m pytest -p no:cacheprovider tests

signoff: setup layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

# CPU time of the whole-loop deck at each corner (design review DR-8)
timing: setup layout
	for corner in typ slow fast; do $(SIGNOFF) sim signoff/pll.toml loop_timing --corner $$corner; done

# sequencer reset test and logic cases around the model, typical parameters
logic: setup
	$(PYTHON) tb/logic.py

# sequencer through the stock OpenROAD flow, and the routed layout's image
flow:
	$(PYTHON) flow/implement.py

flow-plot:
	klayout -zz -rd gds=$(FLOW_GDS) -rd png=doc/plots/sequencer_layout.png -r flow/plot.py

# loop dynamics and jitter at the typical corner, and the phase-noise plot
model: setup layout
	$(SIGNOFF) sim signoff/pll.toml model --corner typ

noise: setup layout
	$(SIGNOFF) sim signoff/pll.toml noise --corner typ

noise-plot:
	$(PYTHON) benches/plot_noise.py $(NOISE_RUN)/phase_noise.csv --out doc/plots/phase_noise_typ.png

# each block's shortest bench at the crossings of the corner ranges, outside CI
crossings: setup
	$(PYTHON) benches/crossings/run.py
