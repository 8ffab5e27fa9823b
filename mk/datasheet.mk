# Datasheet of the current-mode cells (issue 11, item 2).  Included by the top-level
# Makefile (PY, PEX_PY).
#   make datasheet         per current-mode catalogue cell and corner (tt, ss): swing,
#                          supply current, power, delay (extracted), maximum rate, area; and
#                          the kit flip-flop divider comparison -> reports/datasheet.md,
#                          reports/datasheet.csv.  Reuses build/datasheet/*.json made from
#                          the same GDS and build/divider/ (make char-div) results newer
#                          than the GDS; reruns whatever is missing (a progress line per
#                          simulation; DS_JOBS at a time, default 2; not in make test)
#   make datasheet-report  rewrite both files from build/datasheet/*.json (refuses
#                          missing or stale results)
#   make test-datasheet    tests/test_datasheet.py alone
DS_JOBS ?= 2

.PHONY: datasheet datasheet-report test-datasheet

datasheet: setup
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.datasheet --jobs $(if $(filter command line,$(origin JOBS)),$(JOBS),$(DS_JOBS))

datasheet-report: setup
	$(PY) -m fascil.sim.datasheet --report-only

test-datasheet: setup
	$(PY) -m pytest -q tests/test_datasheet.py
