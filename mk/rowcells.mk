# CMOS row cells.  Included by the top-level Makefile (PY, PEX_PY, KLAYOUT).
#   make lef-rowcells    regenerate lef/fascil_rowcells.lef from the cells' layout
#   make char-rowcells   kpex + ngspice characterisation -> lib/fascil_rowcells_{tt,ss,ff}.lib
#                        (minutes per corner; not part of `make test`); `make lib` is the same;
#                        ROWCELL_CORNERS="ff" rewrites one corner's file alone
#   make row-cells-report  reports/row_cells.md: our cells against the kit's (typ Liberty)
#   make latch-trip      inverter trip point of the latch's P/N sizing (tt, ss; seconds)
#   make test-rowcells   the row-cell tests alone
ROWCELL_LEF := lef/fascil_rowcells.lef
ROWCELL_CORNERS ?= tt ss ff
ROWCELL_LIBS := $(foreach c,$(ROWCELL_CORNERS),lib/fascil_rowcells_$(c).lib)

.PHONY: rowcells lef-rowcells char-rowcells lib row-cells-report test-rowcells latch-trip

# the row cells are catalogue cells: `make cells` builds them into build/gds
rowcells: cells

lef-rowcells: setup
	$(PY) -m fascil.views.lef rowcells --out $(ROWCELL_LEF) --gds-dir $(BUILD)/rowcells/gds

char-rowcells: setup
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.char_rowcells --corners $(ROWCELL_CORNERS) --out lib --jobs $(JOBS)

lib: char-rowcells

latch-trip: setup
	$(PY) -m fascil.sim.char_rowcells --trip

row-cells-report: setup
	$(PY) -m fascil.views.libcompare reports/row_cells.md

test-rowcells: setup
	$(PY) -m pytest -n $(JOBS) -q tests/test_rowcells.py tests/test_rowcells_views.py
