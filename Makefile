PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pytest signoff convert sizing layout layout-plots datasheet-plots crossings crossings-lsb $(CROSSING_RUNS) clean

all: rtl

include rtl/rtl.mk

# MAIN JOB
convert: rtl
	signoff sim signoff/hantic.toml convert --corner tt --out build/signoff/convert
	@cat build/signoff/convert/spec/convert/tt/post.log

# TESTS
test: pytest logic-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

# One run a core, eight at most. signoff starts the runs in the order of the rows, so the
# agreement and the sequence benches start late and end the configuration.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

signoff: rtl layout
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS); done

# LAYOUT
layout: build/layout/hantic_array.gds build/layout/hantic_isrc.gds

build/layout/%.gds: layout/%.py layout/prims.py
	$(PYTHON) $< $@

layout-plots: layout
	$(PYTHON) layout/plot.py build/layout/hantic_array.gds doc/hantic_array.png
	$(PYTHON) layout/plot.py build/layout/hantic_isrc.gds doc/hantic_isrc.png

# DATASHEET PLOTS
# The sweep at tt and the cells bench at each corner, without mismatch, each in its own run
# folder, then doc/transfer.png, doc/conversion_time.png and doc/cell_spread.png from them
DATASHEET_RUNS := build/signoff/datasheet
DATASHEET_LABEL ?= $(shell git rev-parse --short HEAD)

datasheet-plots: rtl layout
	signoff sim signoff/hantic.toml sweep --corner tt --samples 0 --out $(DATASHEET_RUNS)_sweep > /dev/null
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/hantic.toml cells --corner $$corner --samples 0 --out $(DATASHEET_RUNS)_cells_$$corner > /dev/null || exit 1; \
	done
	$(PYTHON) doc/plots.py --sweep $(DATASHEET_RUNS)_sweep/spec/sweep/tt --label "tt, run datasheet_sweep of $(DATASHEET_LABEL)" \
	  --cells $(foreach corner,tt ss_cold ff_hot,$(corner)=$(DATASHEET_RUNS)_cells_$(corner)/spec/cells/$(corner)/run.log) \
	  --cells-label "runs datasheet_cells of $(DATASHEET_LABEL)" --out doc

# CROSSINGS
# Each block's shortest bench once at each crossing, outside CI (make -j4 crossings). Every
# run's figures land in build/crossings/BENCH-CORNER/spec/values.csv for doc/crossings.rst.
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs ff_hot_lv_bcs ff_cold_hv_bcs
CROSSING_BENCHES := cmp charge cellcharge xloop mirror meta
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),crossing-$(bench)-$(corner)))

crossings: $(CROSSING_RUNS)

# The whole converter's LSB row at the two crossings, three samples each (about 45 CPU minutes)
crossings-lsb: rtl layout
	signoff run crossings/crossings.toml -j $(SIGNOFF_JOBS)

$(CROSSING_RUNS): crossing-%: rtl layout
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 --out build/crossings/$* > build/crossings/$*.log 2>&1 || (cat build/crossings/$*.log; exit 1)
	@head -n 1 build/crossings/$*.log | cut -c 1-200

# SIZING TABLES
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build
