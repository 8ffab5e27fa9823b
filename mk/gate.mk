# CI gate checks, each also part of `make test`.
# Included by the top-level Makefile (PY, PEX_PY, BUILD).
#   make xor          kit-likeness XOR of every built cell against sg13g2_stdcell
#   make lef-check    committed LEF against the built layouts
#   make arc-check    one Liberty arc per row cell re-simulated (kpex + ngspice) at
#                     tt, ss and ff; writes reports/arc_check.md
#   make ci-summary   the summary table of the last `make test` (build/ci/results)
.PHONY: xor lef-check arc-check ci-summary

xor: cells
	$(PY) -m fascil.verify.xor --build $(BUILD)

lef-check: cells
	$(PY) -m fascil.verify.lefcheck --build $(BUILD)

arc-check: cells
	PEX_PY=$(PEX_PY) $(PY) -m fascil.verify.arccheck --build $(BUILD) --report reports/arc_check.md

ci-summary:
	$(PY) scripts/ci_summary.py --build $(BUILD)
