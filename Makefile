# overtake-tdc -- the two commands of the README are `make all` and `make test`.
# Everything else is a step of those two.

PYTHON   ?= python3
VENV     := .venv
VPY      := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export MPLBACKEND := Agg

.PHONY: all setup test smoke speedup milestone1 cells layout tdc references crosschecks shortforms check check-full unmet report clean

# LONG=1 on the cell/TDC targets runs their long (report) form; `all` always does.
LONGFLAG = $(if $(LONG),--long)

## main job: the whole flow in its long form, the reports, then the unmet list (last, so it is
## what the job ends on); it fails only on a figure not met that spec/unmet.yaml does not list
all: setup smoke milestone1
	$(MAKE) cells layout tdc LONG=1
	$(MAKE) report
	$(VPY) -m overtake_tdc.unmet --scope full --table build/check-full.txt

## venv with the pinned packages and the project installed in it
setup: $(VENV)/.installed
$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -r requirements.txt
	$(VPY) -m pip install -q --no-deps -e .
	@mkdir -p build
	touch $@

## the tests CI runs (short form of every bench), in two test workers: the TDC benches in one
## (group "tdc"), the layouts, the flip-flop and every other test in the other, so that the
## single-threaded steps (layout tools, Python) run beside the simulations instead of leaving a
## core idle. Each worker runs its simulations `nproc` at a time; a deck both workers ask for
## runs once (the run folder's lock, overtake_tdc/runner.py run_one), the other worker waits
TEST_WORKERS ?= 2
test: setup
	$(VPY) -m pytest -q -rfE -n $(TEST_WORKERS) --dist loadgroup --junitxml=build/test-times.xml tests

smoke: setup
	$(VPY) -m overtake_tdc.smoke --corners ci

## parallel speed-up of the runner, written to docs/runner-speedup.md
speedup: setup
	$(VPY) -m overtake_tdc.smoke --speedup

## first milestone: device probe, hand models, validation, plots, docs/milestone1.md
milestone1: setup
	$(VPY) -m sizing.milestone1 --probe $(if $(LONG),--long)

## cell library: characterisation and datasheets (cells/*/README.md)
cells: setup
	$(VPY) -m cells.inverter.characterise $(LONGFLAG)
	$(VPY) -m cells.srff.characterise $(LONGFLAG)
	$(VPY) -m cells.decoder.bench --corners ci --form $(if $(LONG),long,ci)

## layouts: cells and both TDCs drawn, DRC, LVS, extraction, post-layout benches (build/layout/)
layout: setup
	$(VPY) -m cells.inverter.layout
	$(VPY) -m cells.srff.layout
	$(VPY) -m cells.decoder.layout
	$(VPY) -m tdc_delayline.layout
	$(VPY) -m tdc_vernier.layout
	$(VPY) -m cells.inverter.postlayout
	$(VPY) -m cells.srff.postlayout
	$(VPY) -m cells.decoder.postlayout
	$(VPY) -m tdc_delayline.postlayout
	$(VPY) -m tdc_vernier.postlayout

## both TDCs: every bench of the specification (ci scope, or full with LONG=1)
tdc: setup
	$(VPY) -m tdc_delayline.bench --scope $(if $(LONG),full,ci) --variants
	$(VPY) -m tdc_vernier.bench --scope $(if $(LONG),full,ci) --variants

## the literal transfer curves at typical that CI holds the short form against (committed)
references: setup
	$(VPY) -m tdc_delayline.bench --reference
	$(VPY) -m tdc_vernier.bench --reference

## the long-form cross-checks CI reads (committed; docs/cross-checks.md): literal ends, curves,
## point reads, power over several conversions, conversion over codes; the flip-flop's sigma
crosschecks: setup
	$(VPY) -m tdc_delayline.bench --crosscheck
	$(VPY) -m tdc_vernier.bench --crosscheck
	$(VPY) -m cells.srff.crosscheck --long

## every cheaper CI short form against the form it replaced (docs/ci_speed.json, committed;
## tests/test_ci_speed.py holds it and fails when CI's decks have changed since)
shortforms: setup
	$(VPY) -m shortforms

## datasheets of the TDCs and the comparison report, from the stored figures
report: setup
	$(VPY) -m overtake_tdc.comparison

## hold measured figures against spec/tdc.yaml; fails on any FAIL or missing figure
check: setup
	$(VPY) -m overtake_tdc.check --scope ci

check-full: setup
	$(VPY) -m overtake_tdc.check --scope full

## the one list of what is not met (spec/unmet.yaml against the stored figures); fails only
## where the list and the checker disagree
unmet: setup
	$(VPY) -m overtake_tdc.unmet --scope $(if $(LONG),full,ci)

clean:
	rm -rf build
