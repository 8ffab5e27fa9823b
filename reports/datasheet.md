# Datasheet: current-mode cells

Written by `make datasheet` (fascil/sim/datasheet.py); do not edit by hand; CI regenerates it and requires it unchanged (`make datasheet-check`, the searches started at the brackets of [datasheet_brackets.json](datasheet_brackets.json)). Machine-readable: [datasheet.csv](datasheet.csv). Every figure is a ngspice transient of the extracted cell (kpex 2.5D CC, MOS pre_layout=0) or the built GDS; the method is in the module docstring.

* Swing: the smallest single-ended |V(Q) − V(QN)| at the functional bench's samples (1000 ps clock period / bit time; for a CMOS output, |V(OUT) − VDD/2|); required: the bench's requirement at that corner (fascil.sim.functional).
* I: the cell's mean supply current in that bench; P = I × VDD of the corner (tt 1.2 V 27 °C, ss 1.08 V 125 °C with the slow resistor corner). I_tail is the design tail current of one stage.
* Delay: the functional bench's mean (differential zero crossings at the cell's pins), extracted.
* Max rate: dividers `cml_div2_<I>u`: fmax of the divider bench of `make char-div` (reports/divider.md). Every other cell: the shortest clock period (bit time for buffers and converters) at which the functional bench still matches the Verilog model with the required swing, halving from 1000 ps, then bisection to 5%; '>=' means it still passes at the search floor of 40 ps. The DEMUX's data rate is twice its clock (its PRBS eye: reports/demux_eye.md).

| cell | corner | I_tail (uA) | swing (V) | req. (V) | I (mA) | P (mW) | delay (ps) | max rate | max rate, 0.5 swing | rate of | area (um²) | 1 GHz bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cml_buf_500u | tt | 500 | 0.287 | 0.281 | 0.487 | 0.584 | 35.6 (IN to OUT) | 4.18 | 9.11 | bit rate (Gb/s) | 170.6 | pass |
| cml_buf_500u | ss | 500 | 0.280 | 0.256 | 0.449 | 0.485 | 37.8 (IN to OUT) | 4.97 | 8.35 | bit rate (Gb/s) | 170.6 | pass |
| cml_buf_1000u | tt | 1000 | 0.295 | 0.281 | 1.000 | 1.200 | 27.2 (IN to OUT) | 5.91 | 10.83 | bit rate (Gb/s) | 275.8 | pass |
| cml_buf_1000u | ss | 1000 | 0.289 | 0.256 | 0.923 | 0.996 | 29.0 (IN to OUT) | 6.44 | 9.94 | bit rate (Gb/s) | 275.8 | pass |
| cml_buf_2000u | tt | 2000 | 0.295 | 0.281 | 1.999 | 2.399 | 24.5 (IN to OUT) | 4.97 | 9.11 | bit rate (Gb/s) | 493.5 | pass |
| cml_buf_2000u | ss | 2000 | 0.287 | 0.256 | 1.844 | 1.992 | 26.3 (IN to OUT) | 5.19 | 8.35 | bit rate (Gb/s) | 493.5 | pass |
| cml_dlatch_1000u | tt | 1000 | 0.313 | 0.281 | 1.083 | 1.300 | 93.4 (CK rise to Q) | 1.30 | 2.38 | clock (GHz) | 1193.9 | pass |
| cml_dlatch_1000u | ss | 1000 | 0.287 | 0.256 | 0.969 | 1.046 | 129.4 (CK rise to Q) | 1.30 | 2.09 | clock (GHz) | 1193.9 | pass |
| cml_dff_1000u | tt | 1000 | 0.312 | 0.281 | 2.171 | 2.605 | 90.0 (CK rise to Q) | 1.76 | 2.71 | clock (GHz) | 2384.1 | pass |
| cml_dff_1000u | ss | 1000 | 0.281 | 0.256 | 1.932 | 2.087 | 76.4 (CK rise to Q) | 1.61 | 2.38 | clock (GHz) | 2384.1 | pass |
| cml_div2_1000u | tt | 1000 | 0.308 | 0.281 | 2.167 | 2.600 | 109.0 (CK rise to Q) | 6.69 |  | input clock (GHz) | 2402.3 | pass |
| cml_div2_1000u | ss | 1000 | 0.274 | 0.256 | 1.925 | 2.079 | 116.4 (CK rise to Q) | 5.33 |  | input clock (GHz) | 2402.3 | pass |
| cml_buf_1000u_rsil | tt | 1000 | 0.260 | 0.233 | 1.043 | 1.252 | 34.0 (IN to OUT) | 5.42 | 8.72 | bit rate (Gb/s) | 515.3 | pass |
| cml_buf_1000u_rsil | ss | 1000 | 0.347 | 0.323 | 0.966 | 1.043 | 44.2 (IN to OUT) | 3.83 | 8.00 | bit rate (Gb/s) | 515.3 | pass |
| cml_dff_1000u_rsil | tt | 1000 | 0.284 | 0.233 | 2.430 | 2.916 | 84.6 (CK rise to Q) | 2.09 | 2.95 | clock (GHz) | 2884.9 | pass |
| cml_dff_1000u_rsil | ss | 1000 | 0.370 | 0.323 | 2.151 | 2.323 | 106.8 (CK rise to Q) | 1.54 | 2.48 | clock (GHz) | 2884.9 | pass |
| cml_dlatch_1000u_rsil | tt | 1000 | 0.287 | 0.233 | 1.217 | 1.461 | 118.2 (CK rise to Q) | 1.68 | 2.71 | clock (GHz) | 1440.6 | pass |
| cml_dlatch_1000u_rsil | ss | 1000 | 0.337 | 0.323 | 1.070 | 1.156 | 112.0 (CK rise to Q) | 1.04 | 2.18 | clock (GHz) | 1440.6 | pass |
| cml_div2_1000u_rsil | tt | 1000 | 0.280 | 0.233 | 2.423 | 2.908 | 103.3 (CK rise to Q) | 1.54 | 2.38 | input clock (GHz) | 2899.4 | pass |
| cml_div2_1000u_rsil | ss | 1000 | 0.352 | 0.323 | 2.139 | 2.310 | 132.3 (CK rise to Q) | 1.14 | 2.09 | input clock (GHz) | 2899.4 | pass |
| cml_div2_500u | tt | 500 | 0.302 | 0.281 | 1.084 | 1.300 | 121.0 (CK rise to Q) | 6.52 |  | input clock (GHz) | 1273.7 | pass |
| cml_div2_500u | ss | 500 | 0.269 | 0.256 | 0.963 | 1.040 | 128.5 (CK rise to Q) | 5.26 |  | input clock (GHz) | 1273.7 | pass |
| cml_div2_2000u | tt | 2000 | 0.295 | 0.281 | 4.323 | 5.187 | 118.4 (CK rise to Q) | 5.75 |  | input clock (GHz) | 4586.8 | pass |
| cml_div2_2000u | ss | 2000 | 0.261 | 0.256 | 3.843 | 4.151 | 126.3 (CK rise to Q) | 4.57 |  | input clock (GHz) | 4586.8 | pass |
| cml_demux12_500u | tt | 500 | 0.310 | 0.281 | 2.709 | 3.251 | 98.3 (CK fall to Q0) | 1.48 | 2.28 | clock (GHz); data 2x | 3146.2 | pass |
| cml_demux12_500u | ss | 500 | 0.279 | 0.256 | 2.414 | 2.607 | 104.9 (CK fall to Q0) | 1.41 | 2.09 | clock (GHz); data 2x | 3146.2 | pass |
| cmos2cml_500u | tt | 500 | 0.293 | 0.281 | 0.497 | 0.597 | 147.1 (IN to OUT) | 2.71 | 3.51 | bit rate (Gb/s) | 203.2 | pass |
| cmos2cml_500u | ss | 500 | 0.293 | 0.256 | 0.451 | 0.488 | 219.5 (IN to OUT) | 2.18 | 2.48 | bit rate (Gb/s) | 203.2 | pass |
| cml2cmos_da | tt |  | 0.600 | 0.480 | 0.081 | 0.097 | 150.5 (IN to OUT) | 4.18 | 4.56 | bit rate (Gb/s) | 87.1 | pass |
| cml2cmos_da | ss |  | 0.540 | 0.432 | 0.072 | 0.077 | 199.0 (IN to OUT) | 3.51 | 3.67 | bit rate (Gb/s) | 87.1 | pass |
| cml2cmos_sb | tt |  | 0.600 | 0.480 | 0.070 | 0.084 | 156.0 (IN to OUT) | 4.36 | 4.76 | bit rate (Gb/s) | 94.3 | pass |
| cml2cmos_sb | ss |  | 0.540 | 0.432 | 0.034 | 0.037 | 287.1 (IN to OUT) | 2.48 | 2.59 | bit rate (Gb/s) | 94.3 | pass |
| cml_div2_iq_1000u | tt | 1000 | 0.307 | 0.281 | 2.167 | 2.601 | 108.9 (IN to OUT) | 1.30 | 2.18 | clock (GHz) | 2402.3 | pass |
| cml_div2_iq_1000u | ss | 1000 | 0.273 | 0.256 | 1.926 | 2.080 | 116.1 (IN to OUT) | 1.24 | 2.00 | clock (GHz) | 2402.3 | pass |
| cml_phase_500u | tt | 500 | 0.327 | 0.281 | 0.546 | 0.655 | 47.9 (IN to OUT) | 4.00 | 6.73 | clock (GHz) | 664.1 | pass |
| cml_phase_500u | ss | 500 | 0.293 | 0.256 | 0.453 | 0.489 | 51.3 (IN to OUT) | 1.76 | 3.83 | clock (GHz) | 664.1 | pass |
| cml_xor_500u | tt | 500 | 0.327 | 0.281 | 0.547 | 0.656 | 45.2 (IN to OUT) | 4.00 | 6.73 | clock (GHz) | 664.1 | pass |
| cml_xor_500u | ss | 500 | 0.295 | 0.256 | 0.455 | 0.491 | 48.4 (IN to OUT) | 1.76 | 3.83 | clock (GHz) | 664.1 | pass |
| cml_sel_500u | tt | 500 | 0.328 | 0.281 | 0.548 | 0.657 | 48.9 (IN to OUT) | 4.00 | 6.73 | clock (GHz) | 664.1 | pass |
| cml_sel_500u | ss | 500 | 0.296 | 0.256 | 0.459 | 0.496 | 52.3 (IN to OUT) | 1.92 | 4.00 | clock (GHz) | 664.1 | pass |
| cml_replica_bias_500u | tt | 500 | 0.296 | 0.281 | 0.815 | 0.978 | 31.5 (IN to OUT) | 5.19 | 9.93 | clock (GHz) | 453.6 | pass |
| cml_replica_bias_500u | ss | 500 | 0.289 | 0.256 | 0.757 | 0.818 | 33.1 (IN to OUT) | 5.91 | 9.51 | clock (GHz) | 453.6 | pass |

Rate method per row:

* cml_buf_500u tt: functional bench (full swing), shortest passing period 239.4 ps (first failure 229.2 ps: smallest swing 279 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 109.8 ps (first failure 105.1 ps: smallest swing 139 mV)
* cml_buf_500u ss: functional bench (full swing), shortest passing period 201.3 ps (first failure 192.8 ps: smallest swing 250 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 119.7 ps (first failure 114.6 ps: smallest swing 149 mV)
* cml_buf_1000u tt: functional bench (full swing), shortest passing period 169.3 ps (first failure 162.1 ps: smallest swing 277 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 92.3 ps (first failure 88.4 ps: smallest swing 138 mV)
* cml_buf_1000u ss: functional bench (full swing), shortest passing period 155.2 ps (first failure 148.7 ps: smallest swing 249 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 100.7 ps (first failure 96.4 ps: smallest swing 145 mV)
* cml_buf_2000u tt: functional bench (full swing), shortest passing period 201.3 ps (first failure 192.8 ps: smallest swing 278 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 109.8 ps (first failure 105.1 ps: smallest swing 137 mV)
* cml_buf_2000u ss: functional bench (full swing), shortest passing period 192.8 ps (first failure 184.6 ps: smallest swing 254 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 119.7 ps (first failure 114.6 ps: smallest swing 143 mV)
* cml_dlatch_1000u tt: functional bench (full swing), shortest passing period 771.1 ps (first failure 738.4 ps: smallest swing 280 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 420.5 ps (first failure 402.6 ps: smallest swing 139 mV)
* cml_dlatch_1000u ss: functional bench (full swing), shortest passing period 771.1 ps (first failure 738.4 ps: smallest swing 253 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 478.8 ps (first failure 458.5 ps: smallest swing 148 mV)
* cml_dff_1000u tt: functional bench (full swing), shortest passing period 569.4 ps (first failure 545.2 ps: smallest swing 276 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 369.2 ps (first failure 353.6 ps: smallest swing 139 mV)
* cml_dff_1000u ss: functional bench (full swing), shortest passing period 620.9 ps (first failure 594.6 ps: smallest swing 254 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 420.4 ps (first failure 402.6 ps: smallest swing 143 mV)
* cml_div2_1000u tt: fmax of fascil.sim.divider (make char-div), sine clock 600 mV, x1.5 from 1 GHz then bisection to 2% (first failure 6.78 GHz: swing below 150 mV between 2.179 and 2.312 ns)
* cml_div2_1000u ss: fmax of fascil.sim.divider (make char-div), sine clock 600 mV, x1.5 from 1 GHz then bisection to 2% (first failure 5.39 GHz: swing below 150 mV between 2.347 and 2.539 ns)
* cml_buf_1000u_rsil tt: functional bench (full swing), shortest passing period 184.6 ps (first failure 176.8 ps: smallest swing 232 mV); 0.5 swing: functional bench (logic, swing >= 125 mV), shortest passing period 114.6 ps (first failure 109.8 ps: smallest swing 117 mV)
* cml_buf_1000u_rsil ss: functional bench (full swing), shortest passing period 261.1 ps (first failure 250.0 ps: smallest swing 322 mV); 0.5 swing: functional bench (logic, swing >= 125 mV), shortest passing period 125.0 ps (first failure 119.7 ps: smallest swing 107 mV)
* cml_dff_1000u_rsil tt: functional bench (full swing), shortest passing period 478.8 ps (first failure 458.5 ps: smallest swing 227 mV); 0.5 swing: functional bench (logic, swing >= 125 mV), shortest passing period 338.6 ps (first failure 324.2 ps: smallest swing 115 mV)
* cml_dff_1000u_rsil ss: functional bench (full swing), shortest passing period 648.4 ps (first failure 620.9 ps: smallest swing 314 mV); 0.5 swing: functional bench (logic, swing >= 125 mV), shortest passing period 402.6 ps (first failure 385.6 ps: smallest swing 113 mV)
* cml_dlatch_1000u_rsil tt: functional bench (full swing), shortest passing period 594.6 ps (first failure 569.4 ps: smallest swing 231 mV); 0.5 swing: functional bench (logic, swing >= 125 mV), shortest passing period 369.2 ps (first failure 353.6 ps: smallest swing 113 mV)
* cml_dlatch_1000u_rsil ss: functional bench (full swing), shortest passing period 957.6 ps (first failure 917.0 ps: smallest swing 323 mV); 0.5 swing: functional bench (logic, swing >= 125 mV), shortest passing period 458.5 ps (first failure 439.1 ps: smallest swing 116 mV)
* cml_div2_1000u_rsil tt: functional bench (full swing), shortest passing period 648.4 ps (first failure 620.9 ps: smallest swing 232 mV); 0.5 swing: functional bench (logic, swing >= 125 mV), shortest passing period 420.4 ps (first failure 402.6 ps: smallest swing 124 mV)
* cml_div2_1000u_rsil ss: functional bench (full swing), shortest passing period 878.1 ps (first failure 840.9 ps: smallest swing 317 mV); 0.5 swing: functional bench (logic, swing >= 125 mV), shortest passing period 478.8 ps (first failure 458.5 ps: smallest swing 118 mV)
* cml_div2_500u tt: fmax of fascil.sim.divider (make char-div), sine clock 600 mV, x1.5 from 1 GHz then bisection to 2% (first failure 6.61 GHz: swing below 150 mV between 2.232 and 2.369 ns)
* cml_div2_500u ss: fmax of fascil.sim.divider (make char-div), sine clock 600 mV, x1.5 from 1 GHz then bisection to 2% (first failure 5.33 GHz: swing below 150 mV between 2.196 and 2.378 ns)
* cml_div2_2000u tt: fmax of fascil.sim.divider (make char-div), sine clock 600 mV, x1.5 from 1 GHz then bisection to 2% (first failure 5.82 GHz: swing below 150 mV between 2.195 and 2.348 ns)
* cml_div2_2000u ss: fmax of fascil.sim.divider (make char-div), sine clock 600 mV, x1.5 from 1 GHz then bisection to 2% (first failure 4.63 GHz: swing below 150 mV between 2.092 and 2.296 ns)
* cml_demux12_500u tt: functional bench (full swing), shortest passing period 677.1 ps (first failure 648.4 ps: smallest swing 273 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 439.1 ps (first failure 420.4 ps: smallest swing 147 mV)
* cml_demux12_500u ss: functional bench (full swing), shortest passing period 707.1 ps (first failure 677.1 ps: smallest swing 249 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 478.8 ps (first failure 458.5 ps: smallest swing 140 mV)
* cmos2cml_500u tt: functional bench (full swing), shortest passing period 369.2 ps (first failure 353.6 ps: smallest swing 280 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 284.7 ps (first failure 272.6 ps: smallest swing 137 mV)
* cmos2cml_500u ss: functional bench (full swing), shortest passing period 458.5 ps (first failure 439.1 ps: smallest swing 237 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 402.6 ps (first failure 385.6 ps: smallest swing 143 mV)
* cml2cmos_da tt: functional bench (full swing), shortest passing period 239.4 ps (first failure 229.2 ps: smallest swing 445 mV); 0.5 swing: functional bench (logic, swing >= 300 mV), shortest passing period 219.5 ps (first failure 210.2 ps: smallest swing 127 mV)
* cml2cmos_da ss: functional bench (full swing), shortest passing period 284.7 ps (first failure 272.6 ps: smallest swing 380 mV); 0.5 swing: functional bench (logic, swing >= 270 mV), shortest passing period 272.6 ps (first failure 261.1 ps: smallest swing 267 mV)
* cml2cmos_sb tt: functional bench (full swing), shortest passing period 229.2 ps (first failure 219.5 ps: smallest swing 430 mV); 0.5 swing: functional bench (logic, swing >= 300 mV), shortest passing period 210.2 ps (first failure 201.3 ps: smallest swing 101 mV)
* cml2cmos_sb ss: functional bench (full swing), shortest passing period 402.6 ps (first failure 385.6 ps: smallest swing 394 mV); 0.5 swing: functional bench (logic, swing >= 270 mV), shortest passing period 385.6 ps (first failure 369.2 ps: smallest swing 266 mV)
* cml_div2_iq_1000u tt: functional bench (full swing), shortest passing period 771.1 ps (first failure 738.4 ps: smallest swing 277 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 458.5 ps (first failure 439.1 ps: smallest swing 145 mV)
* cml_div2_iq_1000u ss: functional bench (full swing), shortest passing period 805.2 ps (first failure 771.1 ps: smallest swing 251 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 500.0 ps (first failure 478.8 ps: smallest swing 143 mV)
* cml_phase_500u tt: functional bench (full swing), shortest passing period 250.0 ps (first failure 239.4 ps: smallest swing 278 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 148.7 ps (first failure 142.3 ps: smallest swing 139 mV)
* cml_phase_500u ss: functional bench (full swing), shortest passing period 569.4 ps (first failure 545.2 ps: smallest swing 254 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 261.1 ps (first failure 250.0 ps: smallest swing 147 mV)
* cml_xor_500u tt: functional bench (full swing), shortest passing period 250.0 ps (first failure 239.4 ps: smallest swing 280 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 148.7 ps (first failure 142.3 ps: smallest swing 145 mV)
* cml_xor_500u ss: functional bench (full swing), shortest passing period 569.4 ps (first failure 545.2 ps: smallest swing 255 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 261.1 ps (first failure 250.0 ps: smallest swing 150 mV)
* cml_sel_500u tt: functional bench (full swing), shortest passing period 250.0 ps (first failure 239.4 ps: smallest swing 281 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 148.7 ps (first failure 142.3 ps: smallest swing 144 mV)
* cml_sel_500u ss: functional bench (full swing), shortest passing period 522.1 ps (first failure 500.0 ps: smallest swing 253 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 250.0 ps (first failure 239.4 ps: smallest swing 148 mV)
* cml_replica_bias_500u tt: functional bench (full swing), shortest passing period 192.8 ps (first failure 184.6 ps: smallest swing 279 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 100.7 ps (first failure 96.4 ps: smallest swing 150 mV)
* cml_replica_bias_500u ss: functional bench (full swing), shortest passing period 169.3 ps (first failure 162.1 ps: smallest swing 252 mV); 0.5 swing: functional bench (logic, swing >= 150 mV), shortest passing period 105.1 ps (first failure 100.7 ps: smallest swing 150 mV)

## Comparison with a divider of kit flip-flops

`sg13g2_dfrbp_1` (the kit's D flip-flop with reset) with Q_N fed back to D and RESET_B high, simulated from the kit's own SPICE netlist (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, MOS with the kit default pre_layout=1). **The kit cell is a schematic: it was not extracted** (its wiring capacitance is missing), while our extracted figures include the parasitics of our layout. For a like-for-like view the table also gives our dividers' schematic fmax (hand CDL, pre_layout=1, the same search as `make char-div`), the same kind of netlist as the kit's.

Bench: CLK from an ideal rail-to-rail square wave (edges 10% of T) through two schematic inverters (the functional benches' CMOS driver), Q and Q_N each loaded by one such inverter (our dividers drive one CML buffer). Pass: the divider's own criterion (fascil.sim.divider.judge: the f/2 count, period, phase lock) with |V(Q) − V(Q_N)| reaching 0.5 × VDD, the same fraction of the full differential swing as our S_min = 0.5 V_sw; fmax by the same search (×1.5 from 1 GHz, bisection to 2 %). Current: the flip-flop's own supply source (its internal clock inverters included; the driving inverters and the loads excluded, as our dividers' clock sources and loads are). Our dividers' power at 1 GHz is the functional bench's (designed clock levels, square clock); at fmax the fmax search's (sine clock of 600 mV, which overdrives the clocked tails). Area: the kit's LEF SIZE against our GDS bounding box.

| divider | corner | view | fmax (GHz) | P at 1 GHz (mW) | P at fmax (mW) | area (um²) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1, Q_N→D | tt | kit schematic | 3.25 | 0.054 | 0.173 | 52.6 |
| cml_div2_1000u | tt | extracted | 6.69 | 2.600 | 4.214 | 2402.3 |
| cml_div2_1000u | tt | schematic | 11.11 | | 4.247 | |
| cml_div2_500u | tt | extracted | 6.52 | 1.300 | 2.140 | 1273.7 |
| cml_div2_500u | tt | schematic | 10.97 | | 2.167 | |
| cml_div2_2000u | tt | extracted | 5.75 | 5.187 | 8.312 | 4586.8 |
| cml_div2_2000u | tt | schematic | 11.11 | | 8.489 | |
| sg13g2_dfrbp_1, Q_N→D | ss | kit schematic | 2.01 | 0.043 | 0.085 | 52.6 |
| cml_div2_1000u | ss | extracted | 5.33 | 2.079 | 3.081 | 2402.3 |
| cml_div2_1000u | ss | schematic | 9.07 | | 3.111 | |
| cml_div2_500u | ss | extracted | 5.26 | 1.040 | 1.561 | 1273.7 |
| cml_div2_500u | ss | schematic | 9.07 | | 1.585 | |
| cml_div2_2000u | ss | extracted | 4.57 | 4.151 | 6.086 | 4586.8 |
| cml_div2_2000u | ss | schematic | 9.18 | | 6.224 | |

* tt, cml_div2_1000u: fmax 2.1 x the kit divider's (ours extracted, the kit's schematic; 3.4 x, schematic against schematic), at 48 x its power at 1 GHz and 46 x its area.
* tt, cml_div2_500u: fmax 2.0 x the kit divider's (ours extracted, the kit's schematic; 3.4 x, schematic against schematic), at 24 x its power at 1 GHz and 24 x its area.
* tt, cml_div2_2000u: fmax 1.8 x the kit divider's (ours extracted, the kit's schematic; 3.4 x, schematic against schematic), at 96 x its power at 1 GHz and 87 x its area.
* ss, cml_div2_1000u: fmax 2.7 x the kit divider's (ours extracted, the kit's schematic; 4.5 x, schematic against schematic), at 48 x its power at 1 GHz and 46 x its area.
* ss, cml_div2_500u: fmax 2.6 x the kit divider's (ours extracted, the kit's schematic; 4.5 x, schematic against schematic), at 24 x its power at 1 GHz and 24 x its area.
* ss, cml_div2_2000u: fmax 2.3 x the kit divider's (ours extracted, the kit's schematic; 4.6 x, schematic against schematic), at 96 x its power at 1 GHz and 87 x its area.

Our dividers draw their tail currents at any clock frequency (static current-mode logic), the kit divider's current grows with the clock; beyond the kit divider's fmax only the current-mode dividers divide. They also take different clocks: a rail-to-rail CMOS clock for the kit cell, a CML clock around V(nbias) − V_clk/2 for ours (a converter, reports/converters.md, joins the two).

