# furdrv: set-up, sign-off, tests and the filter sizer

PYTHON_VENV := build/venv
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= settle
CORNER ?= tt
CELL ?=
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup sizer layout picture signoff crossings margins trim-sweep datasheet plots test pytest sim pending

setup: $(PYTHON_VENV)/.done

# numpy comes from the machine; scipy, pytest and matplotlib from PyPI
$(PYTHON_VENV)/.done:
	python3 -m venv --system-site-packages $(PYTHON_VENV)
	PIP_NO_CACHE_DIR=1 $(PYTHON_VENV)/bin/pip install -q scipy pytest matplotlib
	touch $@

sizer: setup
	mkdir -p build
	python3 -m furdrv.sizer | tee build/sizer.txt

# every drawn cell, one script each, or one cell alone with CELL=furdrv_fbnet;
# drawing furdrv also writes its LEF into build/lef
DRAWN := $(filter-out primitives,$(basename $(notdir $(wildcard layout/*.tcl))))
layout:
	mkdir -p build/gds
	for cell in $(or $(CELL),$(DRAWN)); do \
	  rm -f build/gds/$$cell.gds; \
	  CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/gds/$$cell.log 2>&1; \
	  test -s build/gds/$$cell.gds || { tail -20 build/gds/$$cell.log; echo "Magic wrote no build/gds/$$cell.gds" >&2; exit 1; }; \
	done

# the committed pictures of the whole macro and of the core
picture: layout
	python3 layout/picture.py build/gds/furdrv.gds doc/furdrv.png 1000
	python3 layout/picture.py build/gds/furdrv_core.gds doc/furdrv_core.png 1400

signoff: setup sizer layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the crossings of the specification's ranges, outside CI; this writes their table
crossings: setup layout
	signoff run sweeps/crossings.toml
	python3 -m furdrv.docs crossings

# device margins on the schematic at every corner and crossing
margins: setup
	for corner in tt slow_cold slow_hot fast_cold; do \
	  signoff sim signoff/furdrv.toml margins --schematic --corner $$corner --out build/margins/$$corner || exit 1; done
	for corner in ff_hot ss_hot_rc_low ff_cold_rc_high sf fs; do \
	  signoff sim sweeps/crossings.toml margins --schematic --corner $$corner --out build/margins/$$corner || exit 1; done
	python3 -m furdrv.docs margins

# all 64 trim codes on the extracted cells at every corner and crossing, where the sign-off measures
# each kind of step once; 66 operating points a corner, 11 minutes for nine runs side by side on 8 cores (2026-12-25)
trim-sweep: setup layout
	rm -rf build/trim-sweep
	pids=""; \
	for corner in tt slow_cold slow_hot fast_cold; do \
	  FURDRV_TRIM_CODES=all signoff sim signoff/furdrv.toml trim --corner $$corner --samples 0 --out build/trim-sweep/$$corner & \
	  pids="$$pids $$!"; done; \
	for corner in ff_hot ss_hot_rc_low ff_cold_rc_high sf fs; do \
	  FURDRV_TRIM_CODES=all signoff sim sweeps/crossings.toml trim --corner $$corner --samples 0 --out build/trim-sweep/$$corner & \
	  pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	python3 -m furdrv.docs trim-sweep

# the datasheet and README's results from the recorded runs of make signoff; it runs nothing
datasheet:
	python3 -m furdrv.docs datasheet

# the datasheet plots from the recorded run of signoff/furdrv.toml
plots: setup
	python3 -m furdrv.plots build/signoff/furdrv doc

pytest: setup
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: signoff pytest pending

sim: setup
	signoff sim signoff/furdrv.toml $(BENCH) --corner $(CORNER)
