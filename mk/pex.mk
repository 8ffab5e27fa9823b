# Parasitic extraction and functional benches of the current-mode cells.
# Included by the top-level Makefile (PY, PEX_PY, JOBS, BUILD).
#   make pex             kpex 2.5D (CC and RC) of every current-mode catalogue cell into
#                        build/pex/<cell>/, with kpex's time per cell (minutes)
#   make functional      functional benches, extracted CC, tt and ss (what the tests run)
#   make pex-report      schematic vs extracted (CC pre_layout 0/1, RC) benches at tt/ss
#                        -> reports/extracted.md
#   make pex-report-again  the report from the last pex-report's extraction and waveforms
#                        (same inputs: nothing re-simulated), e.g. after a failure past
#                        the benches
#   make test-pex        tests/test_cml_extracted.py alone
#   make settle-diag     latch family at ss: the functional bench on the extracted netlist
#                        and on copies without wiring C / Q-QN coupling / with smaller
#                        pairs -> reports/settling.md (about 10 min)
PEX_JOBS ?= 2

.PHONY: pex functional pex-report pex-report-again test-pex settle-diag

pex: cells
	PEX_PY=$(PEX_PY) $(PY) -m fascil.verify.pex --mode CC RC --jobs $(PEX_JOBS)

functional: cells
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.functional --view extracted --corners tt ss --jobs $(PEX_JOBS)

pex-report: cells
	@echo "pex-report: fresh kpex CC+RC of every current-mode cell, then 48 benches (about 20 min)"
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.pex_report --jobs $(PEX_JOBS)

pex-report-again: setup
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.pex_report --jobs $(PEX_JOBS) --reuse

test-pex: cells
	PEX_PY=$(PEX_PY) $(PY) -m pytest -n $(JOBS) -q tests/test_cml_extracted.py

settle-diag: cells
	@echo "settle-diag: 24 functional benches at ss on extracted and modified netlists (about 10 min)"
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.settling --corners ss --jobs $(PEX_JOBS)
