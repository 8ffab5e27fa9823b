# cml_demux12: 2^7-1 PRBS eye through the extracted DEMUX

Written by `make eye` (fascil/sim/eye.py); do not edit by hand. Every figure is from an ngspice transient of the kpex 2.5D CC netlist (MOS pre_layout=0) of `cml_demux12_500u`; the bench and the measurement are in the module docstring.

Run time of `make eye` (JOBS=2, netlist already extracted): 31 min wall.

## Bench

* Data: PRBS7, x^7 + x^6 + 1, seed 0x5A, 8 lead-in bits + 2 x 127 bits, through a schematic 1 mA CML buffer (ramp min(20 ps, Tb/5) at its input).
* Clock: half rate, sine, differential peak amplitude 600 mV around V(nbias) - V_clk/2 (the divider bench's drive, reports/divider.md); rising crossings at the even bits' centres, falling at the odd bits', at the DUT input (data buffer delay calibrated per corner).
* Outputs: each loaded by a schematic CML buffer. Q0 = the bit of the rising edge, Q1 = the bit of the falling edge; both change after the falling edge.
* Per output 127 bits (one whole sequence). Output UI = 2 Tb. Eye width: horizontal opening at 0 V (every 1 above, every 0 below). Eye height: inner vertical opening (differential, mV) at the centre of that opening. Bit errors: sign at that phase against the known sequence.
* 'in phase': clock crossing minus data-eye centre at the DUT input (mean, ps).

## tt

Highest error-free rate: **8 Gb/s** (clock 4 GHz); first failing rate 8.5 Gb/s.

| rate (Gb/s) | clock (GHz) | Tb (ps) | Q0 height (mV) | Q0 width (UI) | Q0 width (ps) | Q0 errors | Q1 height (mV) | Q1 width (UI) | Q1 width (ps) | Q1 errors | in phase (ps) | I_DUT (mA) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 1 | 500.0 | 543 | 0.99 | 995 | 0/127 | 553 | 0.99 | 995 | 0/127 | +0.1 | 4.53 | pass |
| 4 | 2 | 250.0 | 811 | 0.99 | 498 | 0/127 | 844 | 0.97 | 485 | 0/127 | -1.4 | 4.31 | pass |
| 6 | 3 | 166.7 | 825 | 0.97 | 323 | 0/127 | 783 | 0.91 | 303 | 0/127 | -0.4 | 4.20 | pass |
| 7 | 3.5 | 142.9 | 715 | 0.93 | 266 | 0/127 | 580 | 0.83 | 239 | 0/127 | +0.5 | 4.12 | pass |
| 8 | 4 | 125.0 | 353 | 0.74 | 185 | 0/127 | 207 | 0.58 | 146 | 0/127 | +1.2 | 4.19 | pass |
| 8.5 | 4.25 | 117.6 | closed (-106) | 0.00 | 0 | 7/127 | closed (-27) | 0.00 | 0 | 4/127 | +1.6 | 4.19 | FAIL |
| 9 | 4.5 | 111.1 | closed (-353) | 0.00 | 0 | 15/127 | closed (-120) | 0.00 | 0 | 12/127 | +1.8 | 4.10 | FAIL |
| 10 | 5 | 100.0 | closed (-708) | 0.00 | 0 | 19/127 | closed (-272) | 0.00 | 0 | 19/127 | +2.4 | 4.24 | FAIL |

![tt eye at 4 and 8 Gb/s](img/demux_eye_tt.png)


## ss

Highest error-free rate: **7 Gb/s** (clock 3.5 GHz); first failing rate 7.5 Gb/s.

| rate (Gb/s) | clock (GHz) | Tb (ps) | Q0 height (mV) | Q0 width (UI) | Q0 width (ps) | Q0 errors | Q1 height (mV) | Q1 width (UI) | Q1 width (ps) | Q1 errors | in phase (ps) | I_DUT (mA) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 1 | 500.0 | 539 | 0.99 | 995 | 0/127 | 548 | 0.99 | 995 | 0/127 | -0.1 | 3.73 | pass |
| 4 | 2 | 250.0 | 762 | 0.99 | 495 | 0/127 | 756 | 0.96 | 480 | 0/127 | -1.0 | 3.57 | pass |
| 6 | 3 | 166.7 | 636 | 0.93 | 310 | 0/127 | 525 | 0.86 | 287 | 0/127 | +0.1 | 3.49 | pass |
| 7 | 3.5 | 142.9 | 296 | 0.73 | 210 | 0/127 | 233 | 0.69 | 197 | 0/127 | +0.8 | 3.43 | pass |
| 7.5 | 3.75 | 133.3 | closed (-41) | 0.00 | 0 | 4/127 | 68 | 0.41 | 108 | 0/127 | +1.2 | 3.49 | FAIL |
| 8 | 4 | 125.0 | closed (-232) | 0.00 | 0 | 15/127 | closed (-56) | 0.00 | 0 | 8/127 | +1.5 | 3.50 | FAIL |
| 9 | 4.5 | 111.1 | closed (-523) | 0.00 | 0 | 21/127 | closed (-193) | 0.00 | 0 | 19/127 | +2.0 | 3.44 | FAIL |

![ss eye at 4 and 7 Gb/s](img/demux_eye_ss.png)

