# LEF blocks of the current-mode cells and the OpenROAD block.
# Included by the top-level Makefile (PY, BUILD).
#   make lef-cml   lef/fascil_cml.lef from the catalogue GDS (make cells)
#   make lef       both LEF files (row cells and current-mode cells)
#   make block     tests/cases/block.v -> OpenROAD (fascil/block/flow.tcl) -> GDS merged
#                  with our cell GDS -> kit DRC + kit LVS, in build/block/ (about a minute)
#   make test-block  tests/test_block.py alone
CML_LEF := lef/fascil_cml.lef

.PHONY: lef-cml lef block test-block

lef-cml: cells
	$(PY) -m fascil.views.lef cml --out $(CML_LEF) --gds-dir $(BUILD)/gds

lef: lef-rowcells lef-cml

block: cells
	$(PY) -m fascil.block --build $(BUILD) --out $(BUILD)/block

test-block: cells
	$(PY) -m pytest -q tests/test_block.py tests/test_rowcells_views.py
