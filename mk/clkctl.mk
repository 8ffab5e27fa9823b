# Clock control: divider -> phase shifter -> EXOR bit rotator, and the replica
# bias.  Included by the top-level Makefile (PY, PEX_PY).  Not part of `make test`
# (tests/test_clkctl.py runs a reduced chain check there: tt, 2 GHz, shorter windows).
#   make clock-control  the chain (extracted, tt and ss, input clock CLKCTL_FREQS Hz), the
#                       four phases and their phase error -> reports/clock_control.md
#   make replica-bias   buffer swing at tt/ss/ff with a fixed VB, the ideal-current
#                       mirror and the replica bias; loop start-up and step response
#                       -> reports/replica_bias.md
#   make test-clkctl    the clock-control tests alone
CLKCTL_JOBS ?= 2
CLKCTL_FREQS ?= 2e9 3e9

.PHONY: clock-control replica-bias test-clkctl

clock-control: cells
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.clkctl --corners tt ss --freqs $(CLKCTL_FREQS) --jobs $(CLKCTL_JOBS)

replica-bias: cells
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.replica --jobs $(CLKCTL_JOBS)

test-clkctl: cells
	PEX_PY=$(PEX_PY) $(PY) -m pytest -q tests/test_clkctl.py tests/test_cml_models.py
