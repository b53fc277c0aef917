# -----------------------------------------------------------------------------
# Makefile: builds and tests the Ensteer MCML library
# -----------------------------------------------------------------------------

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
OPENROAD ?= openroad
CONFIG := signoff/ensteer.toml
# Combinational cells and the converters take ensteer/characterise.py, the latch
# ensteer/latch.py.
COMB_CELLS := mcml_buf_1 mcml_and2_1
CONVERTERS := mcml_c2m_1 mcml_m2c_1
LATCH_CELLS := mcml_dlat_1
CELLS := $(COMB_CELLS) $(LATCH_CELLS) $(CONVERTERS)
# Datasheets: ensteer/sheets, every cell kind from one pool of benches.
SHEET_CELLS := $(CELLS)
# Kit cells that the datasheets and the divider bench compare against, extracted by the same
# one call.
KIT_CELLS := sg13g2_buf_1 sg13g2_and2_1 sg13g2_dfrbp_1 sg13g2_dlhq_1
CORNERS := typ_1p20V_25C slow_1p08V_125C slow_rbcs_1p08V_125C
# The Verilog specify delays are read from this corner's Liberty.
TIMING_CORNER := typ_1p20V_25C
CELL ?= $(CELLS)
JOBS ?= $(shell nproc)

# The kit's KLayout folder holds the SG13_dev PCell library that the generators place.
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The routed block needs OpenROAD-flow-scripts: checked before anything is built.
FLOW_GOALS := all test block netcheck signoff datasheet views
ifneq ($(filter $(FLOW_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
$(error FLOW_HOME ('$(FLOW_HOME)') holds no OpenROAD-flow-scripts Makefile: set it to the flow folder)
endif
endif

GEN_SRC := layout/gen.sh layout/gen.rb layout/template.rb layout/devices.rb layout/parts.rb \
           layout/sizes.csv $(wildcard layout/mcml_*.rb)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := build/extracted/.done
CHAR := build/char/.done
LIB := $(CORNERS:%=build/lib/ensteer_mcml_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CDL := build/cdl/ensteer_mcml.cdl
PATHS := build/paths/.done
DIVIDER := build/divider/.done
BLOCK := build/block/.done
BLOCK_DB := build/block/results/ihp-sg13g2/ensteer_block/base/6_final.odb

.PHONY: all gds lef extract char lib verilog cdl paths divider block block-link netcheck netcheck-link \
        datasheet views test unit signoff clean
.SECONDEXPANSION:

all: $(GDS) $(LEF) $(EXTRACTED) $(CHAR) $(LIB) $(VERILOG) $(CDL) $(PATHS) $(DIVIDER) $(BLOCK)

# Layouts: `make gds` always redraws, so that a planted fault's patch reaches the GDS even
# when a copied build folder looks newer.
gds:
	$(if $(strip $(CELL)),,$(error CELL is empty: name one or more cells, for example make gds CELL=mcml_buf_1))
	@mkdir -p build/gds
	@for c in $(CELL); do \
	  echo "== layout $$c ($$(date -u +%T))"; \
	  KLAYOUT=$(KLAYOUT) layout/gen.sh $$c build/gds/$$c.gds || exit 1; \
	done

build/gds/%.gds: $(GEN_SRC)
	@echo "== layout $* ($$(date -u +%T))"
	@mkdir -p build/gds
	KLAYOUT=$(KLAYOUT) layout/gen.sh $* $@

lef: $(LEF)
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v ensteer/lef.py
	@echo "== LEF $* ($$(date -u +%T))"
	$(PYTHON) -m ensteer.lef --gds $< --verilog cells/$*/$*.v --out $@

# One extraction for all cells, into its own log folder: `signoff extract` empties its
# --out folder, and its default is where `signoff run` keeps the report (design review DR-8).
extract: $(EXTRACTED)
$(EXTRACTED): $(GDS) $(foreach c,$(CELLS),cells/$(c)/$(c).spice) $(CONFIG)
	@echo "== extraction ($$(date -u +%T))"
	$(SIGNOFF) extract $(CONFIG) $(CELLS) $(KIT_CELLS) -j $(JOBS) --out build/extract --to build/extracted
	@touch $@

# Characterisation on the extracted netlists: every cell at every corner in one run of the
# characteriser, over one pool of ngspice runs, one a worker, workers = cores
# (ensteer/characterise.py prints its run count; the latch goes to ensteer/latch.py).
CHAR_SRC := ensteer/characterise.py ensteer/latch.py ensteer/measure.py ensteer/cells.py ensteer/ngspice.py \
            benches/refbias.spice benches/levels.spice
char: $(CHAR)
$(CHAR): $(EXTRACTED) $(CHAR_SRC)
	@echo "== characterisation ($$(date -u +%T))"
	$(PYTHON) -m ensteer.characterise $(CELLS:%=--cell %) $(CORNERS:%=--corner %) --out build/char --jobs $(JOBS)
	@touch $@

lib: $(LIB)
build/lib/ensteer_mcml_%.lib: $(CHAR) $(LEF) ensteer/liberty.py
	@echo "== Liberty $* ($$(date -u +%T))"
	$(PYTHON) -m ensteer.liberty --corner $* --cells $(CELLS) --out build/lib

verilog: $(VERILOG)
build/verilog/%.v: build/lib/ensteer_mcml_$(TIMING_CORNER).lib cells/$$*/$$*.v ensteer/verilog.py
	@echo "== Verilog $* ($$(date -u +%T))"
	$(PYTHON) -m ensteer.verilog --cell $* --lib $< --out build/verilog

# The CDL view for the kit's own LVS deck: M lines and R lines from the schematics
cdl: $(CDL)
$(CDL): $(foreach c,$(CELLS),cells/$(c)/$(c).spice) ensteer/cdl.py
	@echo "== CDL ($$(date -u +%T))"
	$(PYTHON) -m ensteer.cdl $(CELLS:%=--cell %) --out build/cdl

# The path bench: OpenSTA with the committed Liberty against ngspice on chains of the
# extracted cells, one corner a worker (ensteer/paths.py)
paths: $(PATHS)
$(PATHS): $(EXTRACTED) $(LIB) $(wildcard lib/*.lib) $(wildcard benches/paths/*) ensteer/paths.py \
          benches/refbias.spice benches/levels.spice
	@echo "== path bench ($$(date -u +%T))"
	$(PYTHON) -m ensteer.paths $(CORNERS:%=--corner %) --out build/paths --jobs $(JOBS)
	@touch $@

# The divide-by-two bench: two mcml_dlat_1 against the kit's sg13g2_dfrbp_1, each search from
# a bracket about its own Liberty's rate, every search's runs on one pool of workers
# (ensteer/divider.py prints its run count)
divider: $(DIVIDER)
$(DIVIDER): $(EXTRACTED) $(LIB) $(wildcard benches/divider/*) ensteer/divider.py ensteer/ngspice.py \
            ensteer/sheets/liberty.py \
            benches/refbias.spice benches/levels.spice
	@echo "== divider bench ($$(date -u +%T))"
	$(PYTHON) -m ensteer.divider $(CORNERS:%=--corner %) --out build/divider --jobs $(JOBS)
	@touch $@

# The routed block: OpenROAD-flow-scripts on a copy of the kit's platform outside FLOW_HOME,
# with the library's LEF, Liberty and GDS added (block/config.mk); run afresh when any of
# them or the block's own files change.
block: $(BLOCK)
$(BLOCK): $(GDS) $(LEF) $(LIB) $(wildcard block/*)
	@echo "== routed block ($$(date -u +%T))"
	rm -rf build/platform build/block
	mkdir -p build/platform
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 build/platform/
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  ENSTEER_ROOT=$(CURDIR) PLATFORM_DIR=$(CURDIR)/build/platform/ihp-sg13g2 \
	  WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(JOBS)
	@touch $@

# The block's netlist linked without placement: seconds, for the planted faults.
block-link:
	@echo "== linked block ($$(date -u +%T))"
	$(OPENROAD) -exit block/link.tcl

# The own net check (ensteer/netcheck.py) on the final database and on the linked netlist.
netcheck: $(BLOCK) netcheck-link
	@echo "== net check, routed block ($$(date -u +%T))"
	$(OPENROAD) -python -exit ensteer/netcheck.py $(BLOCK_DB)

netcheck-link: block-link
	@echo "== net check, linked block ($$(date -u +%T))"
	$(OPENROAD) -python -exit ensteer/netcheck.py build/block_link/ensteer_block.odb

# Datasheets come after the sign-off, from its report, so each figure can name that run.
datasheet: signoff
	@echo "== datasheets ($$(date -u +%T))"
	$(PYTHON) -m ensteer.sheets $(SHEET_CELLS:%=--cell %) --out build/datasheets --jobs $(JOBS)

# Refresh the committed views from the built ones; [[rebuilt]] holds the first four equal.
views: $(LEF) $(LIB) $(VERILOG) $(CDL)
	@mkdir -p lef lib verilog cdl doc/datasheets
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(CDL) cdl/
	for f in build/datasheets/*.md build/datasheets/*.png build/datasheets/*.svg; do \
	  if [ -e "$$f" ]; then cp "$$f" doc/datasheets/; fi; \
	done

test: all unit netcheck signoff datasheet

unit: all
	@echo "== unit tests ($$(date -u +%T))"
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff/pending (open items; no release while it holds a row) ($$(date -u +%T))"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true
	@echo "== sign-off ($$(date -u +%T))"
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
