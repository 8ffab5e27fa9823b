# PRBS eye through the extracted 1:2 DEMUX.  Included by the top-level
# Makefile (PY, PEX_PY).  Slow (a sweep of transients per corner): not part of `make test`.
#   make eye          kpex of cml_demux12_500u if needed, then per corner (tt, ss) a data-
#                     rate sweep up to failure -> reports/demux_eye.md and
#                     reports/img/demux_eye_{tt,ss}.png; waveforms in build/sim/eye/,
#                     per-rate results in build/eye/; a progress line per simulation;
#                     EYE_JOBS corners at a time (default 2)
#   make eye-report   rewrite the report and the plots from build/eye/*.json
EYE_JOBS ?= 2

.PHONY: eye eye-report

eye: cells
	PEX_PY=$(PEX_PY) $(PY) -m fascil.sim.eye --corners tt ss --jobs $(EYE_JOBS)

eye-report: setup
	$(PY) -m fascil.sim.eye --corners tt ss --report-only
