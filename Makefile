# Fascil: current-mode (SCFL/CML) PCells for IHP SG13G2.
#   make          set up the three venvs, then build every cell into build/
#   make test     set up, build, run the test suite (what CI runs)
SHELL := /bin/bash
.DEFAULT_GOAL := all
ROOT := $(abspath .)
BUILD := $(ROOT)/build
VENVS := $(ROOT)/.venvs

# Interpreters this machine kind ships (see /work/.library/env/machines/chip.md)
PY311_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.*/bin/python) python3.11)
PY313_BASE ?= /usr/bin/python3
PY312_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.12.*/bin/python) python3.12)

PY := $(VENVS)/py311/bin/python
KPY_SITE := $(VENVS)/py313/lib/python3.13/site-packages
PEX_PY := $(VENVS)/py312/bin/python

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(ROOT)
KIT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python)
KLAYOUT := KLAYOUT_PYTHONPATH=$(KPY_SITE):$(ROOT) klayout
JOBS ?= $(shell nproc)
LVS_JOBS ?= $(JOBS)

.PHONY: all setup cells array drc lvs test clean distclean figures pcell-doc cells-report \
	check-tools unmet ci-time

all: setup cells

# ---------------------------------------------------------------- set-up (venvs)
setup: check-tools $(VENVS)/py311/.stamp $(VENVS)/py313/.stamp $(VENVS)/py312/.stamp

# every external program (klayout, ngspice, iverilog, vvp, openroad, sta), the kit and
# the interpreters, with their versions; a missing one fails, named (fascil/tools.py)
check-tools:
	@$(PY313_BASE) -m fascil.tools --python $(PY311_BASE) --python $(PY313_BASE) \
	  --python $(PY312_BASE) --python $(KIT_PYTHON)

$(VENVS)/py311/.stamp: requirements-py311.txt
	@echo "== venv py311 (package, tests)"
	$(PY311_BASE) -m venv $(VENVS)/py311
	$(VENVS)/py311/bin/pip install -q --disable-pip-version-check -r $<
	touch $@

$(VENVS)/py313/.stamp: requirements-klayout.txt
	@echo "== venv py313 (inside klayout via KLAYOUT_PYTHONPATH)"
	$(PY313_BASE) -m venv $(VENVS)/py313
	$(VENVS)/py313/bin/pip install -q --disable-pip-version-check -r $<
	touch $@

$(VENVS)/py312/.stamp: requirements-pex.txt
	@echo "== venv py312 (klayout-pex)"
	$(PY312_BASE) -m venv $(VENVS)/py312
	$(VENVS)/py312/bin/pip install -q --disable-pip-version-check -r $<
	touch $@

# ---------------------------------------------------------------- cells
# Every catalogue cell through the KLayout PCell library, the driver self-test case,
# and the abutment array.
cells: setup
	@mkdir -p $(BUILD)/gds $(BUILD)/cases
	$(KLAYOUT) -zz -r scripts/build_cells.py -rd outdir=$(BUILD)/gds
	$(PY) tests/cases/verify_cases.py $(BUILD)/cases
	$(PY) -m fascil.verify array --build $(BUILD)

drc: cells
	$(PY) -m fascil.verify drc --jobs $(JOBS) --build $(BUILD)

lvs: cells
	$(PY) -m fascil.verify lvs --jobs $(LVS_JOBS) --build $(BUILD)

figures: setup
	$(KLAYOUT) -zz -r scripts/template_figure.py -rd out=docs/img/template.png
	$(KLAYOUT) -zz -r scripts/pcell_figures.py -rd outdir=docs/img

cells-report: cells
	$(PY) scripts/cells_report.py $(BUILD) reports/cells.md

pcell-doc: setup
	$(PY) scripts/pcell_doc.py docs/pcells.md

# ---------------------------------------------------------------- tests
test: cells
	rm -rf $(BUILD)/ci/results $(BUILD)/ci/batches $(BUILD)/ci/kit_runs.jsonl $(BUILD)/ci/datasheet
	rc=0; $(PY) -m pytest -n $(JOBS) --dist loadgroup --no-loadscope-reorder -q --durations=40 tests || rc=$$?; \
	  $(PY) -m fascil.sim.datasheet --report-only --out $(BUILD)/ci/datasheet --compare || rc=1; \
	  $(PY) scripts/ci_summary.py --build $(BUILD) || rc=1; \
	  $(PY) -m fascil.verify kitstats --build $(BUILD); exit $$rc

# the one unmet list: spec/targets.toml against the committed reports, and its
# items not built yet (printed; never fails by itself)
unmet: $(VENVS)/py311/.stamp
	@$(PY) -m fascil.spec

# CI on 2 cores: a clean clone of HEAD with ../shared beside it, .ci/run under
# `taskset -c 0,1` with an empty HOME; the wall time is appended to reports/ci_runs.csv
ci-time:
	bash scripts/ci_time.sh

clean:
	rm -rf $(BUILD)

distclean: clean
	rm -rf $(VENVS)

-include mk/*.mk
