# =============================================================================
# Makefile    Build, main job and tests of KEDRING
# =============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
CORNER    ?= tt
JOBS      ?= $(shell nproc)

STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# ngspice outside signoff, with the kit's start-up file and its OSDI models
KIT_NGSPICE := env SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice

# Yosys's abc hangs where TMPDIR is long and TERM is unset.
export TMPDIR := /tmp

.PHONY: all stage test pytest signoff sim clean

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

all: build/pmc/pmc.spice build/startup/ic.inc build/wakeup/ic.inc

build/pmc/pmc.json: rtl/pmc.sv scripts/pmc.tcl
	mkdir -p build/pmc
	LIBERTY=$(LIBERTY) OUT=build/pmc yosys -q -l build/pmc/yosys.log -c scripts/pmc.tcl

build/pmc/pmc.spice: build/pmc/pmc.json scripts/pmc_spice.py
	$(PYTHON) scripts/pmc_spice.py $< $(KIT_SPICE) $@

# Every inner node of the stage, for the start-up bench
build/startup/ic.inc: build/pmc/pmc.spice $(wildcard spice/*.spice) scripts/inner_nodes.py
	mkdir -p build/startup
	$(PYTHON) scripts/inner_nodes.py kedring xdut $@ spice/kedring.spice $(KIT_SPICE)

# Bootstrap capacitors of the stage empty, for the wake-up bench
build/wakeup/ic.inc: build/pmc/pmc.spice $(wildcard spice/*.spice) scripts/inner_nodes.py
	mkdir -p build/wakeup
	$(PYTHON) scripts/inner_nodes.py kedring xdut $@ spice/kedring.spice $(KIT_SPICE) \
		--match '^xdut\.xmdac\.x[^.]*\.(top|bottom)$$' --value 0

# -----------------------------------------------------------------------------
# Main job: the stage testbench at one corner
# -----------------------------------------------------------------------------

stage: all
	signoff sim signoff/kedring.toml stage --corner $(CORNER)

# One bench at one corner while designing: make sim BENCH=wakeup CORNER=ss_cold
sim: all
	signoff sim signoff/kedring.toml $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo; echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: pytest signoff

# Design runs too long for CI, each recorded in doc/
include $(wildcard design/*.mk)

clean:
	rm -rf build
