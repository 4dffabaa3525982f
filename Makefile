# overtake-tdc -- the two commands of the README are `make all` and `make test`.
# Everything else is a step of those two.

PYTHON   ?= python3
VENV     := .venv
VPY      := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export MPLBACKEND := Agg

.PHONY: all setup test smoke speedup milestone1 check check-full clean

## main job: set-up, the flow that exists, and the specification check (report, non-fatal)
all: setup smoke milestone1
	$(VPY) -m overtake_tdc.check --scope ci | tee build/check-ci.txt || true
	@echo "main job done: see build/check-ci.txt"

## venv with the pinned packages and the project installed in it
setup: $(VENV)/.installed
$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -r requirements.txt
	$(VPY) -m pip install -q --no-deps -e .
	@mkdir -p build
	touch $@

## the tests CI runs (short form of every bench)
test: setup
	$(VPY) -m pytest -q -rfE tests

smoke: setup
	$(VPY) -m overtake_tdc.smoke --corners ci

## parallel speed-up of the runner, written to docs/runner-speedup.md
speedup: setup
	$(VPY) -m overtake_tdc.smoke --speedup

## first milestone: device probe, hand models, validation, plots, docs/milestone1.md
milestone1: setup
	$(VPY) -m sizing.milestone1 --probe $(if $(LONG),--long)

## hold measured figures against spec/tdc.yaml; fails on any FAIL or missing figure
check: setup
	$(VPY) -m overtake_tdc.check --scope ci

check-full: setup
	$(VPY) -m overtake_tdc.check --scope full

clean:
	rm -rf build
