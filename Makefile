# =============================================================================
# Makefile : jardq build, benches and tests
# =============================================================================
CORNER ?= tt
VENV   ?= .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/model
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LEAVES   = term bias rx_af d2c d2c_dqs deskew sampler demux4 dqs_gate dly_coarse dly_fine clkbuf clkdiv
NETLISTS = $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist test lane train wake dqs_delay rx_offset front_budget signoff

all: netlist

# ------------------------------------------------------------------ set-up ----
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------- netlists ----
netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/ports.txt design/xschemrc scripts/netlist.py $(wildcard design/symbols/*.sym)
	$(PYTHON) scripts/netlist.py build/netlist $*

$(NETLISTS): | $(VENV)/.installed

# ------------------------------------------------------------------- tests ----
test: $(VENV)/.installed netlist
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------- benches ----
lane: $(VENV)/.installed netlist logic-build
	$(PYTHON) bench/lane.py --corner $(CORNER) --plot doc/lane_eye_$(CORNER).png

train: $(VENV)/.installed netlist logic-build
	$(PYTHON) bench/lane.py --model-only --corner $(CORNER) --work build/train/$(CORNER)
	$(PYTHON) tb/plot_trace.py build/train/$(CORNER)/trace.csv doc/training_trace_$(CORNER).png
	cat build/train/$(CORNER)/codes.txt

wake: $(VENV)/.installed netlist
	$(PYTHON) bench/wake.py --corner $(CORNER)

dqs_delay: $(VENV)/.installed netlist
	$(PYTHON) bench/dqs_delay.py --corner $(CORNER)

rx_offset: $(VENV)/.installed netlist
	$(PYTHON) bench/rx_offset.py --corner $(CORNER)

front_budget: $(VENV)/.installed netlist
	$(PYTHON) bench/front_budget.py --corner $(CORNER)

# ----------------------------------------------------------------- signoff ----
signoff: $(VENV)/.installed netlist
	signoff run signoff/jardq.toml

# ------------------------------------------------------- logic and model ----
include $(sort $(wildcard mk/*.mk))
