# cml_div2: maximum toggle rate, self-oscillation, input sensitivity

Written by `make char-div` (fascil/sim/divider.py); do not edit by hand. Every number is a ngspice transient; the method is in the module docstring.

Run time of `make char-div` (JOBS=2, extraction of missing netlists included): 116 min wall, 1019 transient simulations.

## Summary

* fmax (extracted, A = 600 mV): 4.35 to 6.20 GHz over the variants and corners.
* fmax (schematic, A = 600 mV): 9.07 to 11.11 GHz over the variants and corners.
* Schematic to extracted: fmax 44% to 53% lower (the thesis saw 20-30 % from simulation to measurement).
* Smallest passing amplitude: 272 mV at 0.5 GHz.
* At A = 600 mV the clock overdrives the clocked tails: the divider draws 1.40 to 1.81 x its designed 2 I_tail at fmax.
* No self-oscillation at the designed clock common mode in any bench. With both clock inputs at V(nbias) − V_clk/2 the divider draws 0.33 to 0.40 x 2 I_tail (each of the four clocked tails a small part of I_tail), too little for the latches to regenerate (our reading); a sine clock passes that level at every crossing, yet the designed amplitude A = 300 mV divides at the grid frequencies up to 3 GHz in some bench (sensitivity tables).
* With the clock common mode at V(nbias) the dividers self-oscillate (1.62 to 3.56 GHz at the output) and divide at A = 300 mV, at a higher supply current (table below).

## Bench

* DUT: `cml_div2_<I>u` (I = tail current of each latch stage). **extracted**: klayout-pex 2.5D CC netlist of the layout (`fascil.verify.pex`, MOS pre_layout=0); **schematic**: the hand-written CDL (`cdl/`, MOS kit default pre_layout=1).
* Load: each output pair drives one schematic `cml_buf_<I>u` (fan-out of one).
* Clock: CK/CKN = V(nbias) − V_clk/2 ± (A/2)·sin(2πft); V(nbias) from the sizing's 1:4 mirror reference at the corner, V_clk = 0.30 V (clock high V(nbias), low V(nbias) − V_clk, as sized in docs/sizing.md). **A is the differential peak amplitude** (= each input's single-ended peak-to-peak); A = 300 mV reaches the designed clock levels at the sine's peaks.
* Pass (“divides”): after max(8 periods, 2 ns) of settling, over 16 input periods: exactly 8 rising and 8 falling transitions of V(Q)−V(QN) through ±S_min/2, every output period within 2T ± 5%, rising transitions phase-locked to the input (circular resultant ≥ 0.99), and |V(Q)−V(QN)| reaching S_min = 0.5 × V_sw = 150 mV between transitions. The divider starts from an unbalanced Q/QN (.ic); the criterion does not depend on which state it settles in.
* fmax: bisection on frequency (from 1 GHz, ×1.5 until a failure, then to 2%) at A = 600 mV, the top of the sensitivity search range: the upper end of the sensitivity curve, as the thesis reads it. Last passing and first failing frequency are both given.
* Sensitivity: per grid frequency, bisection on A between 0 and 600 mV to max(5 mV, 5%); the smallest passing A is given (the largest failing one is in build/divider/*.json). '–': no division even at 600 mV.
* Swing: peak-to-peak of V(Q) over the counted window (single-ended); current: mean divider supply current over the window (both latches).
* Self-oscillation: clock inputs both at the balanced DC level, 30 ns from the unbalanced start, transitions of V(Q)−V(QN) through ±10 mV counted after 10 ns.

## fmax and self-oscillation

fmax at A = 600 mV, designed clock common mode V(nbias) − V_clk/2.

| variant | corner | view | fmax (GHz) | first fail (GHz) | swing at fmax (mV) | I at fmax (mA) | self-osc. out (GHz) | self-osc. swing (mV) | I at DC clock (mA) |
|---|---|---|---|---|---|---|---|---|---|
| 500 uA | ss | extracted | 4.57 | 4.63 | 277 | 1.43 | none | 0 | 0.40 |
| 500 uA | ss | schematic | 9.07 | 9.18 | 256 | 1.47 | none | 0 | 0.40 |
| 500 uA | tt | extracted | 5.60 | 5.67 | 329 | 1.77 | none | 0 | 0.35 |
| 500 uA | tt | schematic | 10.97 | 11.11 | 287 | 1.81 | none | 0 | 0.35 |
| 1000 uA | ss | extracted | 4.94 | 5.00 | 269 | 2.83 | none | 0 | 0.75 |
| 1000 uA | ss | schematic | 9.07 | 9.18 | 258 | 2.88 | none | 0 | 0.75 |
| 1000 uA | tt | extracted | 6.20 | 6.28 | 300 | 3.49 | none | 0 | 0.66 |
| 1000 uA | tt | schematic | 11.11 | 11.25 | 278 | 3.54 | none | 0 | 0.66 |
| 2000 uA | ss | extracted | 4.35 | 4.40 | 268 | 5.61 | none | 0 | 1.50 |
| 2000 uA | ss | schematic | 9.18 | 9.30 | 253 | 5.76 | none | 0 | 1.50 |
| 2000 uA | tt | extracted | 5.46 | 5.53 | 297 | 6.89 | none | 0 | 1.33 |
| 2000 uA | tt | schematic | 11.11 | 11.25 | 283 | 7.07 | none | 0 | 1.33 |

### Degradation, schematic → extracted (fmax)

| variant | corner | schematic (GHz) | extracted (GHz) | change |
|---|---|---|---|---|
| 500 uA | tt | 10.97 | 5.60 | -49% |
| 500 uA | ss | 9.07 | 4.57 | -50% |
| 1000 uA | tt | 11.11 | 6.20 | -44% |
| 1000 uA | ss | 9.07 | 4.94 | -46% |
| 2000 uA | tt | 11.11 | 5.46 | -51% |
| 2000 uA | ss | 9.18 | 4.35 | -53% |

### Clock common mode at V(nbias) (supplementary)

The same bench with the clock common mode raised by V_clk/2 to V(nbias) (each tail then carries about I_tail at the clock crossing): fmax at A = 300 mV and self-oscillation.

| variant | corner | view | fmax (GHz) | first fail (GHz) | swing (mV) | I (mA) | self-osc. out (GHz) | I at DC clock (mA) |
|---|---|---|---|---|---|---|---|---|
| 500 uA | ss | extracted | 5.13 | 5.19 | 265 | 1.97 | 1.69 | 1.83 |
| 500 uA | ss | schematic | 10.04 | 10.16 | 246 | 1.94 | 3.33 | 1.83 |
| 500 uA | tt | extracted | 6.52 | 6.61 | 313 | 2.45 | 1.81 | 2.07 |
| 500 uA | tt | schematic | 11.83 | 11.98 | 323 | 2.45 | 3.51 | 2.07 |
| 1000 uA | ss | extracted | 5.60 | 5.67 | 257 | 3.84 | 1.82 | 3.54 |
| 1000 uA | ss | schematic | 10.16 | 10.29 | 248 | 3.82 | 3.35 | 3.54 |
| 1000 uA | tt | extracted | 6.86 | 6.95 | 339 | 4.84 | 1.95 | 4.02 |
| 1000 uA | tt | schematic | 11.98 | 12.14 | 318 | 4.81 | 3.53 | 4.02 |
| 2000 uA | ss | extracted | 5.00 | 5.06 | 246 | 7.69 | 1.62 | 7.09 |
| 2000 uA | ss | schematic | 10.16 | 10.29 | 251 | 7.67 | 3.39 | 7.09 |
| 2000 uA | tt | extracted | 6.05 | 6.12 | 307 | 9.69 | 1.72 | 8.04 |
| 2000 uA | tt | schematic | 11.98 | 12.14 | 324 | 9.64 | 3.56 | 8.04 |

## Input sensitivity

![sensitivity curves](img/divider_sensitivity.png)

Minimum clock amplitude A (mV, differential peak) that divides, with the output swing (mV) and divider current (mA) at that amplitude. Every entry is a simulated point; nothing is interpolated.

### tt

| f (GHz) | 500 uA ext. | 500 uA sch. | 1000 uA ext. | 1000 uA sch. | 2000 uA ext. | 2000 uA sch. |
|---|---|---|---|---|---|---|
| 0.5 | 272 (195, 0.67) | 291 (257, 0.72) | 281 (197, 1.34) | 291 (213, 1.38) | 281 (201, 2.67) | 291 (211, 2.76) |
| 1 | 281 (217, 0.70) | 281 (212, 0.70) | 291 (218, 1.38) | 291 (220, 1.38) | 291 (217, 2.76) | 291 (220, 2.76) |
| 2 | 309 (236, 0.77) | 291 (227, 0.72) | 319 (247, 1.53) | 300 (231, 1.42) | 319 (229, 3.04) | 300 (231, 2.85) |
| 3 | 375 (272, 0.96) | 300 (232, 0.74) | 356 (245, 1.74) | 309 (236, 1.47) | 394 (272, 3.92) | 309 (237, 2.95) |
| 4 | 450 (295, 1.21) | 319 (241, 0.79) | 431 (283, 2.22) | 328 (245, 1.58) | 469 (285, 4.94) | 328 (246, 3.16) |
| 5 | 525 (299, 1.49) | 338 (234, 0.85) | 487 (267, 2.63) | 347 (239, 1.69) | 544 (276, 6.06) | 347 (241, 3.38) |
| 6 | – | 375 (251, 0.96) | 581 (296, 3.35) | 375 (241, 1.86) | – | 375 (243, 3.73) |
| 7 | – | 412 (260, 1.09) | – | 412 (251, 2.11) | – | 412 (254, 4.22) |
| 8 | – | 450 (262, 1.23) | – | 450 (254, 2.38) | – | 450 (258, 4.76) |
| 9 | – | 487 (257, 1.37) | – | 506 (284, 2.81) | – | 506 (289, 5.62) |
| 10 | – | 544 (277, 1.59) | – | 544 (273, 3.10) | – | 544 (279, 6.21) |
| 11 | – | 600 (285, 1.81) | – | 600 (285, 3.54) | – | 600 (289, 7.07) |
| 12 | – | – | – | – | – | – |
| 13 | – | – | – | – | – | – |

### ss

| f (GHz) | 500 uA ext. | 500 uA sch. | 1000 uA ext. | 1000 uA sch. | 2000 uA ext. | 2000 uA sch. |
|---|---|---|---|---|---|---|
| 0.5 | 300 (222, 0.72) | 319 (255, 0.75) | 309 (217, 1.41) | 319 (183, 1.44) | 309 (217, 2.83) | 328 (262, 2.98) |
| 1 | 300 (219, 0.72) | 309 (234, 0.74) | 309 (217, 1.41) | 309 (196, 1.41) | 319 (235, 2.91) | 319 (231, 2.90) |
| 2 | 338 (248, 0.80) | 309 (226, 0.74) | 338 (241, 1.54) | 319 (228, 1.45) | 347 (234, 3.16) | 319 (224, 2.90) |
| 3 | 412 (268, 0.98) | 319 (233, 0.76) | 394 (249, 1.81) | 328 (234, 1.50) | 431 (258, 3.98) | 328 (232, 2.99) |
| 4 | 506 (266, 1.22) | 338 (236, 0.80) | 487 (272, 2.29) | 347 (238, 1.58) | 544 (266, 5.11) | 347 (237, 3.17) |
| 5 | – | 375 (253, 0.89) | – | 375 (240, 1.72) | – | 375 (240, 3.45) |
| 6 | – | 412 (254, 0.99) | – | 412 (242, 1.92) | – | 412 (244, 3.83) |
| 7 | – | 469 (269, 1.14) | – | 469 (261, 2.22) | – | 469 (265, 4.44) |
| 8 | – | 525 (268, 1.29) | – | 525 (264, 2.52) | – | 525 (268, 5.04) |
| 9 | – | 600 (263, 1.47) | – | 600 (265, 2.88) | – | 600 (271, 5.76) |
| 10 | – | – | – | – | – | – |
| 11 | – | – | – | – | – | – |
| 12 | – | – | – | – | – | – |
| 13 | – | – | – | – | – | – |

