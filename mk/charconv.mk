# CML/CMOS converter table.  Included by the top-level Makefile
# (PY, PEX_PY, BUILD).
#   make char-conv         delay (both edges), duty-cycle distortion and supply current of
#                          every converter, extracted (kpex 2.5D CC), tt and ss, square-wave
#                          input from 0.1 GHz to the third DEMUX stage's 1.25 GHz
#                          -> reports/converters.md (about 1.5 min on 2 jobs; a progress
#                          line per transient; not part of `make test`)
#   make char-conv-report  rewrite the report from build/converters/*.json
#   make test-conv         the converter tests alone (layout, models, bench, extracted)
CONV_JOBS ?= 2

.PHONY: char-conv char-conv-report test-conv

char-conv: cells
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.converters --jobs $(if $(filter command line,$(origin JOBS)),$(JOBS),$(CONV_JOBS))

char-conv-report: setup
	$(PY) -m fascil.sim.converters --report-only

test-conv: cells
	PEX_PY=$(PEX_PY) $(PY) -m pytest -n $(CONV_JOBS) -q tests/test_converters.py
