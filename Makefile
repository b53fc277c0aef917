# Ensteer: `make` builds every view of every cell; `make test` runs the unit tests and the
# whole sign-off on what was just built. `make gds CELL=x` rebuilds one layout and nothing
# downstream (planted faults build with it).

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CONFIG := signoff/ensteer.toml
CELLS := mcml_buf_1
CELL ?= $(CELLS)
JOBS ?= $(shell nproc)

# The kit's KLayout folder holds the SG13_dev PCell library that the generators place.
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all gds lef extract views test unit signoff pending clean
.SECONDEXPANSION:

all: gds lef extract

# Always redrawn: a generator reads template.rb, devices.rb and sizes.csv, and a planted
# fault's patch must reach the GDS even when a copied build folder looks newer.
gds:
	@mkdir -p build/gds
	@for c in $(CELL); do \
	  $(KLAYOUT) -zz -r layout/gen.rb -rd cell=$$c -rd out=build/gds/$$c.gds || exit 1; \
	done

build/gds/%.gds: layout/gen.rb layout/template.rb layout/devices.rb layout/sizes.csv $(wildcard layout/mcml_*.rb)
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/gen.rb -rd cell=$* -rd out=$@

lef: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v ensteer/lef.py
	$(PYTHON) -m ensteer.lef --gds $< --verilog cells/$*/$*.v --out $@

# One extraction for all cells, into its own log folder: `signoff extract` empties its
# --out folder, and its default is where `signoff run` keeps the report (design review DR-8).
extract: gds
	$(SIGNOFF) extract $(CONFIG) -j $(JOBS) --out build/extract --to build/extracted

# Refresh the committed views from the built ones; [[rebuilt]] holds them equal.
views: lef
	@mkdir -p lef
	cp $(CELLS:%=build/lef/%.lef) lef/

test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff/pending (open items; no release while it holds a row)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
