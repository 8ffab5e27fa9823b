# CMOS row cells (issue 7).  Included by the top-level Makefile (PY, PEX_PY, KLAYOUT).
#   make lef-rowcells    regenerate lef/fascil_rowcells.lef from the cells' layout
#   make char-rowcells   kpex + ngspice characterisation -> lib/fascil_rowcells_{tt,ss}.lib
#                        (minutes; not part of `make test`)
#   make test-rowcells   the row-cell tests alone
ROWCELL_LEF := lef/fascil_rowcells.lef
ROWCELL_LIBS := lib/fascil_rowcells_tt.lib lib/fascil_rowcells_ss.lib

.PHONY: lef-rowcells char-rowcells test-rowcells

lef-rowcells: setup
	$(PY) -m fascil.views.lef $(ROWCELL_LEF) $(BUILD)/rowcells/gds

char-rowcells: setup
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.char_rowcells --corners tt ss --out lib --jobs $(JOBS)

test-rowcells: setup
	$(PY) -m pytest -n $(JOBS) -q tests/test_rowcells.py tests/test_rowcells_views.py

