# Divider measurements.  Included by the top-level Makefile (PY, PEX_PY).
#   make char-div        fmax, self-oscillation and input-sensitivity curves of every
#                        cml_div2 variant at tt and ss, extracted (kpex 2.5D CC) and
#                        schematic -> reports/divider.md, reports/img/divider_sensitivity.png
#                        (needs build/gds from `make cells`; slow, see the report for
#                        its run time; a progress line per simulation; JOBS= ngspice
#                        runs at a time, default 2; not part of `make test`)
#   make char-div-report rewrite the report and plot from build/divider/*.json
#   make test-div        the reduced CI check alone (tests/test_divider.py)
DIV_JOBS ?= 2

.PHONY: char-div char-div-report test-div

char-div: setup
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.divider --jobs $(if $(filter command line,$(origin JOBS)),$(JOBS),$(DIV_JOBS))

char-div-report: setup
	$(PY) -m fascil.sim.divider --report-only

test-div: setup
	PEX_PY=$(PEX_PY) $(PY) -m pytest -q tests/test_divider.py
