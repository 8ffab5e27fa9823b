# Sizing method, sg13_lv_nmos table and DC operating-point report (issue 3).
# Included by the top-level Makefile, which defines PY.
# ngspice runs go to build/sim/ (decks, raw data, logs; not committed).

SIZING_TABLE  := data/sg13_lv_nmos_gmid.csv
SIZING_REPORT := reports/op_point.md

.PHONY: nmos-table op test-sizing tail-fit

# Clocked-tail finger fit alone -> data/latch_tail_fit.csv (fascil.sizing.tailfit; seconds
# per grid point).  TAILFIT_RES=rsil refits one load type's rows and keeps the others.
TAILFIT_RES ?=
tail-fit:
	$(PY) -m fascil.sizing.tailfit $(if $(TAILFIT_RES),--res $(TAILFIT_RES))

# Re-characterise sg13_lv_nmos (tt/ss/ff) -> data/ CSV + docs/img plot, then the
# clocked-tail fit on top of it (data/latch_tail_fit.csv).
nmos-table:
	$(PY) -m fascil.sizing.nmos_table
	$(PY) -m fascil.sizing.tailfit

# Size the report variants, run their DC operating points at tt/ss/ff and
# write reports/op_point.md; fails if a must-saturate device is not saturated.
op: $(SIZING_TABLE)
	$(PY) -m fascil.sizing.oppoint

$(SIZING_TABLE):
	$(PY) -m fascil.sizing.nmos_table

test-sizing:
	$(PY) -m pytest -q tests/test_sizing.py
