# Current-mode cells at the ends of their tail-current range (fascil.cells.cml.tail_range).
# Included by the top-level Makefile (PY, BUILD, JOBS).  Minutes: not part of `make test`.
#   make cml-limits   build the four cells at both ends for rppd and rsil, kit DRC each,
#                     and check that the first values outside are refused
.PHONY: cml-limits

cml-limits: setup
	$(PY) scripts/cml_limits.py --jobs $(JOBS) --build $(BUILD)
