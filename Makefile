# furdrv: set-up, sign-off, tests and the filter sizer

PYTHON_VENV := build/venv
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= settle
CORNER ?= tt
CELL ?= furdrv_core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup sizer layout signoff test pytest sim pending

setup: $(PYTHON_VENV)/.done

# numpy comes from the machine; scipy, pytest and matplotlib from PyPI
$(PYTHON_VENV)/.done:
	python3 -m venv --system-site-packages $(PYTHON_VENV)
	PIP_NO_CACHE_DIR=1 $(PYTHON_VENV)/bin/pip install -q scipy pytest matplotlib
	touch $@

sizer: setup
	mkdir -p build
	python3 -m furdrv.sizer | tee build/sizer.txt

# the drawn core, or one of its subcells alone with CELL=furdrv_ota, furdrv_cmfb or furdrv_trim
layout:
	mkdir -p build/gds
	rm -f build/gds/$(CELL).gds
	CELL=$(CELL) magic -dnull -noconsole -rcfile $(MAGICRC) layout/furdrv_core.tcl </dev/null >build/gds/$(CELL).log 2>&1
	@test -s build/gds/$(CELL).gds || { tail -20 build/gds/$(CELL).log; echo "Magic wrote no build/gds/$(CELL).gds" >&2; exit 1; }

signoff: setup sizer layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pytest: setup
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: signoff pytest pending

sim: setup
	signoff sim signoff/furdrv.toml $(BENCH) --corner $(CORNER)
