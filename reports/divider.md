# cml_div2: maximum toggle rate, self-oscillation, input sensitivity

Written by `make char-div` (fascil/sim/divider.py); do not edit by hand. Every number is a ngspice transient; the method is in the module docstring.

Run time of `make char-div` (JOBS=6, extraction of missing netlists included): 37 min wall, 1038 transient simulations.

## Summary

* fmax (extracted, A = 600 mV): 4.57 to 6.69 GHz over the variants and corners.
* fmax (schematic, A = 600 mV): 9.07 to 11.11 GHz over the variants and corners.
* Schematic to extracted: fmax 40% to 50% lower (the thesis saw 20-30 % from simulation to measurement).
* Smallest passing amplitude: 281 mV at 0.5 GHz.
* At A = 600 mV the clock overdrives the clocked tails: the divider draws 1.41 to 1.81 x its designed 2 I_tail at fmax.
* No self-oscillation at the designed clock common mode in any bench. With both clock inputs at V(nbias) − V_clk/2 the divider draws 0.33 to 0.40 x 2 I_tail (each of the four clocked tails a small part of I_tail), too little for the latches to regenerate (our reading); a sine clock passes that level at every crossing, yet the designed amplitude A = 300 mV divides at the grid frequencies up to 3 GHz in some bench (sensitivity tables).
* With the clock common mode at V(nbias) the dividers self-oscillate (1.71 to 3.56 GHz at the output) and divide at A = 300 mV, at a higher supply current (table below).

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
| 500 uA | ss | extracted | 5.26 | 5.33 | 259 | 1.44 | none | 0 | 0.40 |
| 500 uA | ss | schematic | 9.07 | 9.18 | 256 | 1.47 | none | 0 | 0.40 |
| 500 uA | tt | extracted | 6.52 | 6.61 | 297 | 1.78 | none | 0 | 0.35 |
| 500 uA | tt | schematic | 10.97 | 11.11 | 287 | 1.81 | none | 0 | 0.35 |
| 1000 uA | ss | extracted | 5.33 | 5.39 | 259 | 2.85 | none | 0 | 0.75 |
| 1000 uA | ss | schematic | 9.07 | 9.18 | 258 | 2.88 | none | 0 | 0.75 |
| 1000 uA | tt | extracted | 6.69 | 6.78 | 289 | 3.51 | none | 0 | 0.66 |
| 1000 uA | tt | schematic | 11.11 | 11.25 | 278 | 3.54 | none | 0 | 0.66 |
| 2000 uA | ss | extracted | 4.57 | 4.63 | 262 | 5.63 | none | 0 | 1.50 |
| 2000 uA | ss | schematic | 9.18 | 9.30 | 253 | 5.76 | none | 0 | 1.50 |
| 2000 uA | tt | extracted | 5.75 | 5.82 | 289 | 6.93 | none | 0 | 1.33 |
| 2000 uA | tt | schematic | 11.11 | 11.25 | 283 | 7.07 | none | 0 | 1.33 |

### Degradation, schematic → extracted (fmax)

| variant | corner | schematic (GHz) | extracted (GHz) | change |
|---|---|---|---|---|
| 500 uA | tt | 10.97 | 6.52 | -41% |
| 500 uA | ss | 9.07 | 5.26 | -42% |
| 1000 uA | tt | 11.11 | 6.69 | -40% |
| 1000 uA | ss | 9.07 | 5.33 | -41% |
| 2000 uA | tt | 11.11 | 5.75 | -48% |
| 2000 uA | ss | 9.18 | 4.57 | -50% |

### Clock common mode at V(nbias) (supplementary)

The same bench with the clock common mode raised by V_clk/2 to V(nbias) (each tail then carries about I_tail at the clock crossing): fmax at A = 300 mV and self-oscillation.

| variant | corner | view | fmax (GHz) | first fail (GHz) | swing (mV) | I (mA) | self-osc. out (GHz) | I at DC clock (mA) |
|---|---|---|---|---|---|---|---|---|
| 500 uA | ss | extracted | 5.89 | 5.97 | 255 | 1.95 | 1.91 | 1.83 |
| 500 uA | ss | schematic | 10.04 | 10.16 | 246 | 1.94 | 3.33 | 1.83 |
| 500 uA | tt | extracted | 7.22 | 7.31 | 330 | 2.46 | 2.05 | 2.07 |
| 500 uA | tt | schematic | 11.83 | 11.98 | 323 | 2.45 | 3.51 | 2.07 |
| 1000 uA | ss | extracted | 6.05 | 6.12 | 254 | 3.84 | 1.96 | 3.54 |
| 1000 uA | ss | schematic | 10.16 | 10.29 | 248 | 3.82 | 3.35 | 3.54 |
| 1000 uA | tt | extracted | 7.31 | 7.40 | 336 | 4.85 | 2.11 | 4.02 |
| 1000 uA | tt | schematic | 11.98 | 12.14 | 318 | 4.81 | 3.53 | 4.02 |
| 2000 uA | ss | extracted | 5.13 | 5.19 | 253 | 7.74 | 1.71 | 7.09 |
| 2000 uA | ss | schematic | 10.16 | 10.29 | 251 | 7.67 | 3.39 | 7.09 |
| 2000 uA | tt | extracted | 6.44 | 6.52 | 296 | 9.66 | 1.82 | 8.03 |
| 2000 uA | tt | schematic | 11.98 | 12.14 | 324 | 9.64 | 3.56 | 8.04 |

## Input sensitivity

![sensitivity curves](img/divider_sensitivity.png)

Minimum clock amplitude A (mV, differential peak) that divides, with the output swing (mV) and divider current (mA) at that amplitude. Every entry is a simulated point; nothing is interpolated.

### tt

| f (GHz) | 500 uA ext. | 500 uA sch. | 1000 uA ext. | 1000 uA sch. | 2000 uA ext. | 2000 uA sch. |
|---|---|---|---|---|---|---|
| 0.5 | 281 (231, 0.70) | 291 (257, 0.72) | 291 (239, 1.38) | 291 (213, 1.38) | 281 (200, 2.67) | 291 (211, 2.76) |
| 1 | 281 (212, 0.70) | 281 (212, 0.70) | 291 (215, 1.38) | 291 (220, 1.38) | 291 (216, 2.76) | 291 (220, 2.76) |
| 2 | 300 (228, 0.74) | 291 (227, 0.72) | 309 (231, 1.48) | 300 (231, 1.42) | 319 (233, 3.05) | 300 (231, 2.85) |
| 3 | 347 (252, 0.87) | 300 (232, 0.74) | 347 (241, 1.69) | 309 (236, 1.47) | 375 (249, 3.69) | 309 (237, 2.95) |
| 4 | 412 (279, 1.08) | 319 (241, 0.79) | 412 (273, 2.10) | 328 (245, 1.58) | 450 (271, 4.69) | 328 (246, 3.16) |
| 5 | 469 (271, 1.28) | 338 (234, 0.85) | 469 (268, 2.50) | 347 (239, 1.69) | 525 (272, 5.80) | 347 (241, 3.38) |
| 6 | 544 (278, 1.57) | 375 (251, 0.96) | 544 (280, 3.08) | 375 (241, 1.86) | – | 375 (243, 3.73) |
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
| 0.5 | 300 (203, 0.72) | 319 (255, 0.75) | 309 (209, 1.41) | 319 (183, 1.44) | 309 (214, 2.82) | 328 (262, 2.98) |
| 1 | 300 (213, 0.72) | 309 (234, 0.74) | 309 (212, 1.41) | 309 (196, 1.41) | 309 (211, 2.83) | 319 (231, 2.90) |
| 2 | 319 (227, 0.76) | 309 (226, 0.74) | 328 (227, 1.50) | 319 (228, 1.45) | 347 (239, 3.16) | 319 (224, 2.90) |
| 3 | 375 (246, 0.89) | 319 (233, 0.76) | 375 (234, 1.72) | 328 (234, 1.50) | 412 (243, 3.79) | 328 (232, 2.99) |
| 4 | 450 (251, 1.08) | 338 (236, 0.80) | 450 (246, 2.10) | 347 (238, 1.58) | 525 (269, 4.95) | 347 (237, 3.17) |
| 5 | 562 (261, 1.36) | 375 (253, 0.89) | 562 (268, 2.69) | 375 (240, 1.72) | – | 375 (240, 3.45) |
| 6 | – | 412 (254, 0.99) | – | 412 (242, 1.92) | – | 412 (244, 3.83) |
| 7 | – | 469 (269, 1.14) | – | 469 (261, 2.22) | – | 469 (265, 4.44) |
| 8 | – | 525 (268, 1.29) | – | 525 (264, 2.52) | – | 525 (268, 5.04) |
| 9 | – | 600 (263, 1.47) | – | 600 (265, 2.88) | – | 600 (271, 5.76) |
| 10 | – | – | – | – | – | – |
| 11 | – | – | – | – | – | – |
| 12 | – | – | – | – | – | – |
| 13 | – | – | – | – | – | – |

