# cml_div2: maximum toggle rate, self-oscillation, input sensitivity

Written by `make char-div` (fascil/sim/divider.py); do not edit by hand. Every number is a ngspice transient; the method is in the module docstring.

Run time of `make char-div` (JOBS=2, netlists already extracted): 88 min wall, 881 transient simulations.

## Summary

* fmax (extracted, A = 600 mV): 3.98 to 5.13 GHz over the variants and corners.
* fmax (schematic, A = 600 mV): 7.31 to 9.07 GHz over the variants and corners.
* Schematic to extracted: fmax 43% to 46% lower (the thesis saw 20-30 % from simulation to measurement).
* No grid point divides at the designed clock amplitude A = 300 mV at the designed common mode: the smallest passing amplitude is 347 mV (at 0.5 GHz).
* At A = 600 mV the clock overdrives the clocked tails: the divider draws 1.13 to 1.40 x its designed 2 I_tail at fmax.
* No self-oscillation at the designed clock common mode in any bench. With both clock inputs at V(nbias) − V_clk/2 the divider draws 0.25 to 0.30 x 2 I_tail (each of the four clocked tails a small part of I_tail), too little for the latches to regenerate (our reading); a sine clock passes that level at every crossing, which is why it needs more than the designed amplitude.
* With the clock common mode at V(nbias) the dividers self-oscillate (1.76 to 3.40 GHz at the output) and divide at A = 300 mV, at a higher supply current (table below).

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
| 500 uA | ss | extracted | 3.98 | 4.03 | 279 | 1.16 | none | 0 | 0.30 |
| 500 uA | ss | schematic | 7.40 | 7.50 | 267 | 1.17 | none | 0 | 0.30 |
| 500 uA | tt | extracted | 5.06 | 5.13 | 289 | 1.38 | none | 0 | 0.26 |
| 500 uA | tt | schematic | 9.07 | 9.18 | 281 | 1.40 | none | 0 | 0.26 |
| 1000 uA | ss | extracted | 3.98 | 4.03 | 277 | 2.27 | none | 0 | 0.56 |
| 1000 uA | ss | schematic | 7.31 | 7.40 | 270 | 2.29 | none | 0 | 0.56 |
| 1000 uA | tt | extracted | 5.06 | 5.13 | 289 | 2.70 | none | 0 | 0.49 |
| 1000 uA | tt | schematic | 9.07 | 9.18 | 278 | 2.73 | none | 0 | 0.49 |
| 2000 uA | ss | extracted | 4.03 | 4.08 | 279 | 4.55 | none | 0 | 1.13 |
| 2000 uA | ss | schematic | 7.40 | 7.50 | 268 | 4.60 | none | 0 | 1.13 |
| 2000 uA | tt | extracted | 5.13 | 5.19 | 291 | 5.42 | none | 0 | 1.00 |
| 2000 uA | tt | schematic | 9.07 | 9.18 | 284 | 5.48 | none | 0 | 1.00 |

### Degradation, schematic → extracted (fmax)

| variant | corner | schematic (GHz) | extracted (GHz) | change |
|---|---|---|---|---|
| 500 uA | tt | 9.07 | 5.06 | -44% |
| 500 uA | ss | 7.40 | 3.98 | -46% |
| 1000 uA | tt | 9.07 | 5.06 | -44% |
| 1000 uA | ss | 7.31 | 3.98 | -46% |
| 2000 uA | tt | 9.07 | 5.13 | -43% |
| 2000 uA | ss | 7.40 | 4.03 | -46% |

### Clock common mode at V(nbias) (supplementary)

The same bench with the clock common mode raised by V_clk/2 to V(nbias) (each tail then carries about I_tail at the clock crossing): fmax at A = 300 mV and self-oscillation.

| variant | corner | view | fmax (GHz) | first fail (GHz) | swing (mV) | I (mA) | self-osc. out (GHz) | I at DC clock (mA) |
|---|---|---|---|---|---|---|---|---|
| 500 uA | ss | extracted | 5.13 | 5.19 | 225 | 1.66 | 1.76 | 1.43 |
| 500 uA | ss | schematic | 9.42 | 9.54 | 214 | 1.65 | 3.22 | 1.43 |
| 500 uA | tt | extracted | 6.12 | 6.20 | 280 | 2.02 | 1.87 | 1.59 |
| 500 uA | tt | schematic | 11.11 | 11.25 | 265 | 2.00 | 3.34 | 1.59 |
| 1000 uA | ss | extracted | 5.33 | 5.39 | 203 | 3.24 | 1.80 | 2.77 |
| 1000 uA | ss | schematic | 9.54 | 9.66 | 208 | 3.23 | 3.27 | 2.77 |
| 1000 uA | tt | extracted | 6.36 | 6.44 | 260 | 3.94 | 1.90 | 3.08 |
| 1000 uA | tt | schematic | 11.11 | 11.25 | 265 | 3.92 | 3.37 | 3.09 |
| 2000 uA | ss | extracted | 5.39 | 5.46 | 206 | 6.51 | 1.84 | 5.56 |
| 2000 uA | ss | schematic | 9.66 | 9.78 | 204 | 6.49 | 3.31 | 5.56 |
| 2000 uA | tt | extracted | 6.44 | 6.52 | 261 | 7.91 | 1.93 | 6.20 |
| 2000 uA | tt | schematic | 11.11 | 11.25 | 274 | 7.89 | 3.40 | 6.20 |

## Input sensitivity

![sensitivity curves](img/divider_sensitivity.png)

Minimum clock amplitude A (mV, differential peak) that divides, with the output swing (mV) and divider current (mA) at that amplitude. Every entry is a simulated point; nothing is interpolated.

### tt

| f (GHz) | 500 uA ext. | 500 uA sch. | 1000 uA ext. | 1000 uA sch. | 2000 uA ext. | 2000 uA sch. |
|---|---|---|---|---|---|---|
| 0.5 | 347 (220, 0.66) | 347 (203, 0.65) | 356 (227, 1.30) | 356 (216, 1.30) | 356 (226, 2.62) | 356 (215, 2.62) |
| 1 | 356 (231, 0.68) | 356 (232, 0.68) | 375 (256, 1.39) | 375 (267, 1.39) | 375 (256, 2.79) | 375 (267, 2.79) |
| 2 | 394 (261, 0.76) | 375 (257, 0.72) | 394 (249, 1.47) | 375 (241, 1.38) | 394 (251, 2.96) | 375 (241, 2.78) |
| 3 | 450 (277, 0.91) | 394 (273, 0.76) | 450 (270, 1.77) | 394 (259, 1.47) | 450 (275, 3.55) | 394 (260, 2.96) |
| 4 | 525 (297, 1.14) | 412 (274, 0.81) | 525 (293, 2.21) | 412 (262, 1.57) | 506 (271, 4.21) | 412 (264, 3.15) |
| 5 | 600 (296, 1.38) | 431 (262, 0.86) | 600 (296, 2.70) | 450 (284, 1.77) | 600 (307, 5.42) | 431 (255, 3.36) |
| 6 | – | 469 (273, 0.97) | – | 469 (264, 1.89) | – | 469 (268, 3.79) |
| 7 | – | 506 (275, 1.09) | – | 506 (268, 2.12) | – | 506 (273, 4.25) |
| 8 | – | 562 (299, 1.27) | – | 562 (294, 2.48) | – | 562 (300, 4.98) |
| 9 | – | 600 (286, 1.40) | – | 600 (283, 2.73) | – | 600 (289, 5.48) |
| 10 | – | – | – | – | – | – |
| 11 | – | – | – | – | – | – |

### ss

| f (GHz) | 500 uA ext. | 500 uA sch. | 1000 uA ext. | 1000 uA sch. | 2000 uA ext. | 2000 uA sch. |
|---|---|---|---|---|---|---|
| 0.5 | 375 (213, 0.67) | 394 (270, 0.71) | 394 (233, 1.37) | 394 (201, 1.36) | 394 (231, 2.74) | 394 (196, 2.74) |
| 1 | 394 (254, 0.71) | 394 (254, 0.71) | 412 (267, 1.44) | 412 (271, 1.44) | 412 (266, 2.89) | 412 (269, 2.89) |
| 2 | 431 (269, 0.79) | 394 (237, 0.71) | 431 (250, 1.52) | 412 (250, 1.43) | 431 (252, 3.05) | 412 (249, 2.88) |
| 3 | 506 (283, 0.95) | 412 (253, 0.75) | 506 (273, 1.84) | 431 (265, 1.51) | 506 (279, 3.71) | 431 (265, 3.04) |
| 4 | 600 (276, 1.16) | 431 (248, 0.79) | 600 (274, 2.27) | 450 (261, 1.60) | 600 (283, 4.55) | 450 (262, 3.21) |
| 5 | – | 469 (256, 0.87) | – | 487 (270, 1.77) | – | 487 (273, 3.55) |
| 6 | – | 525 (275, 1.00) | – | 525 (264, 1.94) | – | 525 (268, 3.90) |
| 7 | – | 581 (277, 1.13) | – | 581 (270, 2.21) | – | 581 (276, 4.43) |
| 8 | – | – | – | – | – | – |
| 9 | – | – | – | – | – | – |
| 10 | – | – | – | – | – | – |
| 11 | – | – | – | – | – | – |

