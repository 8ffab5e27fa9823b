# Clock control: divider -> phase shifter -> EXOR bit rotator

Written by `make clock-control` (fascil/sim/clkctl.py); do not edit by hand. The bench and the measurement are described in the module docstring.

Chain: `cml_div2_iq_1000u` (QM = in phase, Q = 90 degrees) -> `cml_phase_500u` -> `cml_xor_500u` -> a schematic 1 mA CML buffer. Views: extracted (extracted: kpex 2.5D CC, MOS pre_layout=0). Clock: square ramps through a 1 mA CML buffer, level-shifted to the clocked-tail levels; VB from the sizing's mirror reference. Controls P90/INV switched in one run, 2 ns of settling after each switch, then 6 output periods measured.

Phase: of the output's rising zero crossings against the divider's in-phase output (V(QM) - V(QMN) rising), in degrees of the output period, relative to setting (P90, INV) = (0, 0). Div: the divider's phase against the input clock, relative to setting (0, 0): 180 means it changed state (module docstring). Error: relative phase minus the nominal 0/90/180/270. Spread: max - min of the crossing phases in the window. Pass: every crossing present, |error| <= 10 degrees, swing >= V_sw/2.

Input clock frequencies: 2, 3 GHz (`make clock-control CLKCTL_FREQS=...` sets them). The divider's own limit, the extracted `cml_div2_1000u`'s fmax per corner, is in reports/divider.md (`make char-div`).

Run time: 863 s wall, 4 transients, 2 at a time.

| corner | f_in (GHz) | view | P90 | INV | nominal (deg) | phase (deg) | error (deg) | spread (deg) | duty (%) | swing (mV) | div (deg) | I chain (mA) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | extracted | 0 | 0 | 0 | 0.0 | +0.0 | 0.0 | 48.0 | 328 | 0 | 3.17 | pass |
| tt | 2 | extracted | 1 | 0 | 90 | 94.1 | +4.1 | 0.1 | 47.5 | 333 | 1 | 3.17 | pass |
| tt | 2 | extracted | 0 | 1 | 180 | 179.4 | -0.6 | 0.0 | 51.9 | 324 | 0 | 3.17 | pass |
| tt | 2 | extracted | 1 | 1 | 270 | 272.9 | +2.9 | 0.1 | 52.5 | 330 | 1 | 3.17 | pass |
| tt | 3 | extracted | 0 | 0 | 0 | 0.0 | +0.0 | 0.0 | 48.4 | 295 | 0 | 3.09 | pass |
| tt | 3 | extracted | 1 | 0 | 90 | 94.0 | +4.0 | 0.1 | 49.1 | 295 | 0 | 3.09 | pass |
| tt | 3 | extracted | 0 | 1 | 180 | 181.3 | +1.3 | 0.3 | 47.5 | 292 | 180 | 3.09 | pass |
| tt | 3 | extracted | 1 | 1 | 270 | 271.9 | +1.9 | 0.1 | 50.1 | 292 | 180 | 3.09 | pass |
| ss | 2 | extracted | 0 | 0 | 0 | 0.0 | +0.0 | 0.0 | 47.9 | 292 | 0 | 2.77 | pass |
| ss | 2 | extracted | 1 | 0 | 90 | 94.0 | +4.0 | 0.3 | 47.7 | 267 | 1 | 2.77 | pass |
| ss | 2 | extracted | 0 | 1 | 180 | 180.0 | -0.0 | 0.4 | 52.1 | 236 | 0 | 2.77 | pass |
| ss | 2 | extracted | 1 | 1 | 270 | 272.9 | +2.9 | 0.3 | 52.3 | 266 | 1 | 2.77 | pass |
| ss | 3 | extracted | 0 | 0 | 0 | 0.0 | +0.0 | 0.0 | 48.4 | 216 | 0 | 2.67 | pass |
| ss | 3 | extracted | 1 | 0 | 90 | 93.8 | +3.8 | 0.4 | 49.9 | 191 | 1 | 2.67 | pass |
| ss | 3 | extracted | 0 | 1 | 180 | 183.3 | +3.3 | 10.1 | 45.7 | 15 | 178 | 2.67 | **FAIL** |
| ss | 3 | extracted | 1 | 1 | 270 | 272.9 | +2.9 | 0.4 | 50.2 | 186 | 179 | 2.67 | pass |

Largest phase error: 4.1 degrees; 3 of 4 runs pass every setting.
