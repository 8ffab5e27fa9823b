# One cell at any size: build, sign off, extract (fascil/signoff.py), the benchmark of
# that command, and the schematic writers checked against the hand CDL.
# Included by the top-level Makefile, which defines PY.

.PHONY: cell bench-cell schematics gui

# KLayout with the kit's technology (sg13g2) and layer properties and the Fascil PCell
# library: KLAYOUT_PATH points at the kit's klayout folder (its technology, macros and
# layer properties); GDS=<file> opens a layout, e.g. one `make cell` built.
KIT_KLAYOUT := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
GDS ?=
gui: setup
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -e -n sg13g2 -l $(KIT_KLAYOUT)/tech/sg13g2.lyp \
	  -rm scripts/fascil_lib.py $(GDS)

# make cell PCELL=cml_div2 PARAMS="i_tail_ua=750 res=rsil" [NAME=...] [SWEEP=0]
#   -> build/cells/<name>/ (GDS, schematic, LEF, DRC/LVS runs, extraction, summary.md);
#   exit status 0 only if every check passed.  SWEEP=0: a divider without its fmax and
#   sensitivity sweep.
PCELL ?=
PARAMS ?=
NAME ?=
SWEEP ?= 1
cell: setup
	@test -n "$(PCELL)" || { echo 'make cell PCELL=<pcell> PARAMS="name=value ..."' >&2; exit 2; }
	$(PY) -m fascil cell $(PCELL) $(PARAMS) $(if $(NAME),--name $(NAME)) \
	  $(if $(filter 0,$(SWEEP)),--no-sweep) --jobs $(JOBS)

# The one-cell command for cml_div2 at 750 uA with rsil loads, without the fmax sweep,
# on 2 cores (taskset -c 0,1, JOBS=2): the wall time appended to reports/bench_cell.csv
# (the spec's cell.bench_minutes_2core reads its last row)
bench-cell: setup
	$(PY) scripts/bench_cell.py --csv reports/bench_cell.csv

# Every catalogue current-mode cell's written schematic against its hand CDL
# (a netlist comparison) -> reports/schematics.md
schematics: setup
	$(PY) -m fascil.verify.netcompare --report reports/schematics.md
