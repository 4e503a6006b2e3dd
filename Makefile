# furdrv: set-up, sign-off, tests and the filter sizer

PYTHON_VENV := build/venv
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= settle
CORNER ?= tt

.PHONY: setup sizer signoff test pytest sim pending

setup: $(PYTHON_VENV)/.done

# numpy comes from the machine; scipy, pytest and matplotlib from PyPI
$(PYTHON_VENV)/.done:
	python3 -m venv --system-site-packages $(PYTHON_VENV)
	PIP_NO_CACHE_DIR=1 $(PYTHON_VENV)/bin/pip install -q scipy pytest matplotlib
	touch $@

sizer: setup
	mkdir -p build
	python3 -m furdrv.sizer | tee build/sizer.txt

signoff: setup sizer
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pytest: setup
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: signoff pytest pending

sim: setup
	signoff sim signoff/furdrv.toml $(BENCH) --corner $(CORNER)
