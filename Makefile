# =============================================================================
# Makefile : jardq build, benches and tests
# =============================================================================
CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/model

LEAVES = term bias rx_af d2c deskew sampler demux4 dqs_gate dly_coarse dly_fine clkbuf clkdiv
NETLISTS = $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist test lane

all: netlist

# Leaf netlists
netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/ports.txt scripts/netlist.py
	$(PYTHON) scripts/netlist.py build/netlist $*

# Tests
test:
	$(PYTHON) -m pytest -q tests

# Lane
lane: netlist
	$(PYTHON) bench/lane.py --corner $(CORNER)
