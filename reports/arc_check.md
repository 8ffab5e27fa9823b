# Liberty arcs re-simulated

Written by `make arc-check` (`python -m fascil.verify.arccheck --report`); do not edit by hand. Each row cell with a timing arc is extracted again from the built layout (kpex 2.5D CC, the cell flattened between two tap cells) and its arc simulated by the bench that wrote the Liberty tables (`fascil.sim.char_rowcells`; the flip-flop's CLK -> Q by `dff_clk_q`) at one table point: input slew 0.1 ns, load x1: 5 fF, x4: 20 fF. Each corner is compared with its own file `lib/fascil_rowcells_<corner>.lib`. Ratio: re-simulated / Liberty; the verdict is pass when both ratios lie within 0.90 .. 1.10.

Wall time: 1.4 min; corners tt, ss, ff; 18 of 18 rows pass.

## Arcs

| cell | corner | arc | rise Liberty (ps) | rise re-simulated (ps) | rise ratio | fall Liberty (ps) | fall re-simulated (ps) | fall ratio | verdict |
|---|---|---|---|---|---|---|---|---|---|
| fascil_inv_x1 | tt | A -> Y | 64.61 | 64.61 | 1.0000 | 61.12 | 61.12 | 1.0000 | pass |
| fascil_inv_x1 | ss | A -> Y | 84.16 | 84.16 | 1.0000 | 80.01 | 80.01 | 1.0001 | pass |
| fascil_inv_x1 | ff | A -> Y | 47.03 | 47.03 | 0.9999 | 46.48 | 46.48 | 1.0000 | pass |
| fascil_inv_x4 | tt | A -> Y | 61.52 | 61.52 | 1.0000 | 56.03 | 56.03 | 1.0000 | pass |
| fascil_inv_x4 | ss | A -> Y | 80.78 | 80.78 | 1.0000 | 73.33 | 73.33 | 1.0000 | pass |
| fascil_inv_x4 | ff | A -> Y | 44.65 | 44.65 | 1.0000 | 42.66 | 42.66 | 1.0001 | pass |
| fascil_buf_x1 | tt | A -> X | 95.24 | 95.24 | 1.0000 | 98.86 | 98.86 | 1.0000 | pass |
| fascil_buf_x1 | ss | A -> X | 131.23 | 131.23 | 1.0000 | 136.61 | 136.61 | 1.0000 | pass |
| fascil_buf_x1 | ff | A -> X | 70.13 | 70.13 | 1.0000 | 71.30 | 71.30 | 1.0000 | pass |
| fascil_buf_x4 | tt | A -> X | 100.08 | 100.08 | 1.0000 | 108.03 | 108.03 | 1.0000 | pass |
| fascil_buf_x4 | ss | A -> X | 136.52 | 136.52 | 1.0000 | 148.01 | 148.01 | 1.0000 | pass |
| fascil_buf_x4 | ff | A -> X | 75.69 | 75.69 | 0.9999 | 79.95 | 79.95 | 1.0000 | pass |
| fascil_dlatch_x1 | tt | D -> Q | 149.62 | 149.62 | 1.0000 | 176.59 | 176.59 | 1.0000 | pass |
| fascil_dlatch_x1 | ss | D -> Q | 218.76 | 218.76 | 1.0000 | 259.32 | 259.32 | 1.0000 | pass |
| fascil_dlatch_x1 | ff | D -> Q | 109.65 | 109.65 | 1.0000 | 123.12 | 123.12 | 1.0000 | pass |
| fascil_dff_x1 | tt | CLK -> Q | 220.81 | 220.81 | 1.0000 | 171.40 | 171.40 | 1.0000 | pass |
| fascil_dff_x1 | ss | CLK -> Q | 327.68 | 327.68 | 1.0000 | 251.32 | 251.32 | 1.0000 | pass |
| fascil_dff_x1 | ff | CLK -> Q | 155.42 | 155.42 | 1.0000 | 122.52 | 122.52 | 1.0000 | pass |
