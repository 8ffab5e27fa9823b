# Datasheet of the current-mode cells.  Included by the top-level
# Makefile (PY, PEX_PY).
#   make datasheet         per current-mode catalogue cell and corner (tt, ss): swing,
#                          supply current, power, delay (extracted), maximum rate, area; and
#                          the kit flip-flop divider comparison -> reports/datasheet.md,
#                          reports/datasheet.csv and reports/datasheet_brackets.json (each
#                          search's exact last passing / first failing point).  Reuses
#                          build/datasheet/*.json made from the same GDS and build/divider/
#                          (make char-div) fmax of the same GDS; reruns whatever is missing
#                          (a progress line per simulation; DS_JOBS at a time, default 2)
#   make datasheet-report  rewrite the files from build/datasheet/*.json (refuses
#                          missing or stale results)
#   make datasheet-check   what CI does (tests/test_datasheet.py in `make test`): every
#                          figure measured afresh into build/ci/datasheet/, each search
#                          started at its committed bracket, the three files written there
#                          and compared with reports/ (exit 1 and a diff when they differ)
#   make test-datasheet    tests/test_datasheet.py alone
DS_JOBS ?= 2

.PHONY: datasheet datasheet-report datasheet-check test-datasheet

datasheet: setup
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.datasheet --jobs $(if $(filter command line,$(origin JOBS)),$(JOBS),$(DS_JOBS))

datasheet-report: setup
	$(PY) -m fascil.sim.datasheet --report-only

datasheet-check: cells
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.datasheet --seeded --compare --jobs $(if $(filter command line,$(origin JOBS)),$(JOBS),$(DS_JOBS))

test-datasheet: setup
	$(PY) -m pytest -q tests/test_datasheet.py
