# Sizing method, sg13_lv_nmos table, DC operating-point report and the speed-sizing study.
# Included by the top-level Makefile, which defines PY.
# ngspice runs go to build/sim/ (decks, raw data, logs; not committed).

SIZING_TABLE  := data/sg13_lv_nmos_gmid.csv
SIZING_REPORT := reports/op_point.md

.PHONY: nmos-table op test-sizing tail-fit speed-study speed-report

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
	$(PY) -m pytest -q tests/test_sizing.py tests/test_speed.py tests/test_divclock.py

# Speed sizing study: every design point of fascil/sizing/points.py as a schematic
# buffer, latch and divider with the wiring budget, clocked by the library's clock driver,
# at tt/ss (DC states also at ff) -> reports/speed_study.md + reports/img/speed_sensitivity.png
# (fascil/sim/speed.py; results in build/speed/).  speed-report: the report again from them.
SPEED_POINTS ?=
speed-study:
	$(PY) -m fascil.sim.speed --jobs $(JOBS) $(if $(SPEED_POINTS),--points $(SPEED_POINTS))

speed-report:
	$(PY) -m fascil.sim.speed --report-only $(if $(SPEED_POINTS),--points $(SPEED_POINTS))
