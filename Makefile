PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pytest signoff convert sizing layout layout-plots clean

all: rtl

include rtl/rtl.mk

# MAIN JOB
convert: rtl
	signoff sim signoff/hantic.toml convert --corner tt

# TESTS
test: pytest logic-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# LAYOUT
layout: build/layout/hantic_array.gds build/layout/hantic_isrc.gds

build/layout/%.gds: layout/%.py layout/prims.py
	$(PYTHON) $< $@

layout-plots: layout
	$(PYTHON) layout/plot.py build/layout/hantic_array.gds doc/hantic_array.png
	$(PYTHON) layout/plot.py build/layout/hantic_isrc.gds doc/hantic_isrc.png

# SIZING TABLES
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build
