# cml_demux12: 2^7-1 PRBS eye through the extracted DEMUX

Written by `make eye` (fascil/sim/eye.py); do not edit by hand. Every figure is from an ngspice transient of the kpex 2.5D CC netlist (MOS pre_layout=0) of `cml_demux12_500u`; the bench and the measurement are in the module docstring.

Run time of `make eye` (EYE_JOBS=2, after `make cells`): 24 min wall, of which 3.0 min kpex extraction of the DEMUX.

## Bench

* Data: PRBS7, x^7 + x^6 + 1, seed 0x5A, 8 lead-in bits + 2 x 127 bits, through a schematic 1 mA CML buffer (ramp min(20 ps, Tb/5) at its input).
* Clock: half rate, sine, differential peak amplitude 600 mV around V(nbias) - V_clk/2 (the divider bench's drive, reports/divider.md); rising crossings at the even bits' centres, falling at the odd bits', at the DUT input (data buffer delay calibrated per corner).
* Outputs: each loaded by a schematic CML buffer. Q0 = the bit of the rising edge, Q1 = the bit of the falling edge; both change after the falling edge.
* Per output 127 bits (one whole sequence). Output UI = 2 Tb. Eye width: horizontal opening at 0 V (every 1 above, every 0 below). Eye height: inner vertical opening (differential, mV) at the centre of that opening. Bit errors: sign at that phase against the known sequence.
* 'in phase': clock crossing minus data-eye centre at the DUT input (mean, ps).

## tt

Highest error-free rate: **8.5 Gb/s** (clock 4.25 GHz); first failing rate 9 Gb/s.

| rate (Gb/s) | clock (GHz) | Tb (ps) | Q0 height (mV) | Q0 width (UI) | Q0 width (ps) | Q0 errors | Q1 height (mV) | Q1 width (UI) | Q1 width (ps) | Q1 errors | in phase (ps) | I_DUT (mA) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 1 | 500.0 | 565 | 0.99 | 995 | 0/127 | 574 | 0.99 | 995 | 0/127 | +0.3 | 4.78 | pass |
| 4 | 2 | 250.0 | 846 | 0.99 | 498 | 0/127 | 879 | 0.97 | 485 | 0/127 | +0.0 | 4.58 | pass |
| 6 | 3 | 166.7 | 876 | 0.98 | 327 | 0/127 | 865 | 0.92 | 307 | 0/127 | +0.2 | 4.47 | pass |
| 7 | 3.5 | 142.9 | 790 | 0.94 | 270 | 0/127 | 719 | 0.86 | 247 | 0/127 | +0.7 | 4.40 | pass |
| 8 | 4 | 125.0 | 614 | 0.84 | 210 | 0/127 | 439 | 0.72 | 181 | 0/127 | +1.1 | 4.44 | pass |
| 8.5 | 4.25 | 117.6 | 386 | 0.61 | 144 | 0/127 | 262 | 0.45 | 106 | 0/127 | +1.3 | 4.43 | pass |
| 9 | 4.5 | 111.1 | closed (-49) | 0.00 | 0 | 6/127 | closed (38) | 0.00 | 0 | 4/127 | +1.5 | 4.38 | FAIL |
| 10 | 5 | 100.0 | closed (-486) | 0.00 | 0 | 15/127 | closed (-182) | 0.00 | 0 | 12/127 | +1.8 | 4.46 | FAIL |

![tt eye at 4 and 8.5 Gb/s](img/demux_eye_tt.png)


## ss

Highest error-free rate: **7.5 Gb/s** (clock 3.75 GHz); first failing rate 8 Gb/s.

| rate (Gb/s) | clock (GHz) | Tb (ps) | Q0 height (mV) | Q0 width (UI) | Q0 width (ps) | Q0 errors | Q1 height (mV) | Q1 width (UI) | Q1 width (ps) | Q1 errors | in phase (ps) | I_DUT (mA) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 1 | 500.0 | 563 | 0.99 | 995 | 0/127 | 574 | 0.99 | 995 | 0/127 | +0.1 | 3.91 | pass |
| 4 | 2 | 250.0 | 799 | 0.99 | 495 | 0/127 | 795 | 0.96 | 480 | 0/127 | +0.1 | 3.77 | pass |
| 6 | 3 | 166.7 | 707 | 0.94 | 315 | 0/127 | 626 | 0.88 | 293 | 0/127 | +0.4 | 3.68 | pass |
| 7 | 3.5 | 142.9 | 508 | 0.84 | 240 | 0/127 | 388 | 0.77 | 219 | 0/127 | +0.8 | 3.63 | pass |
| 7.5 | 3.75 | 133.3 | 299 | 0.64 | 171 | 0/127 | 242 | 0.64 | 169 | 0/127 | +1.0 | 3.67 | pass |
| 8 | 4 | 125.0 | closed (-19) | 0.00 | 0 | 7/127 | closed (108) | 0.00 | 0 | 1/127 | +1.2 | 3.67 | FAIL |
| 9 | 4.5 | 111.1 | closed (-344) | 0.00 | 0 | 17/127 | closed (-119) | 0.00 | 0 | 13/127 | +1.4 | 3.63 | FAIL |

![ss eye at 4 and 7.5 Gb/s](img/demux_eye_ss.png)

