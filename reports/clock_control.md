# Clock control: divider -> phase shifter -> EXOR bit rotator

Written by `make clock-control` (fascil/sim/clkctl.py); do not edit by hand. The bench and the measurement are described in the module docstring.

Chain: `cml_div2_iq_1000u` (QM = in phase, Q = 90 degrees) -> `cml_phase_500u` -> `cml_xor_500u` -> a schematic 1 mA CML buffer. Views: extracted (extracted: kpex 2.5D CC, MOS pre_layout=0). Clock: square ramps through a 1 mA CML buffer, level-shifted to the clocked-tail levels; VB from the sizing's mirror reference. Controls P90/INV switched in one run, 2 ns of settling after each switch, then 6 output periods measured.

Phase: of the output's rising zero crossings against the divider's in-phase output (V(QM) - V(QMN) rising), in degrees of the output period, relative to setting (P90, INV) = (0, 0). Div: the divider's phase against the input clock, relative to setting (0, 0): 180 means it changed state (module docstring). Error: relative phase minus the nominal 0/90/180/270. Spread: max - min of the crossing phases in the window. Pass: every crossing present, |error| <= 10 degrees, swing >= V_sw/2.

Input clock frequencies: 2, 3 GHz (`make clock-control CLKCTL_FREQS=...` sets them). The divider's own limit, the extracted `cml_div2_1000u`'s fmax per corner, is in reports/divider.md (`make char-div`).

Run time: 1245 s wall, 4 transients, 2 at a time.

| corner | f_in (GHz) | view | P90 | INV | nominal (deg) | phase (deg) | error (deg) | spread (deg) | duty (%) | swing (mV) | div (deg) | I chain (mA) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | extracted | 0 | 0 | 0 | 0.0 | +0.0 | 0.0 | 48.1 | 327 | 0 | 3.17 | pass |
| tt | 2 | extracted | 1 | 0 | 90 | 93.7 | +3.7 | 0.1 | 47.4 | 334 | 1 | 3.17 | pass |
| tt | 2 | extracted | 0 | 1 | 180 | 179.2 | -0.8 | 0.0 | 51.9 | 324 | 0 | 3.17 | pass |
| tt | 2 | extracted | 1 | 1 | 270 | 272.5 | +2.5 | 0.1 | 52.6 | 331 | 1 | 3.17 | pass |
| tt | 3 | extracted | 0 | 0 | 0 | 0.0 | +0.0 | 0.0 | 48.1 | 298 | 0 | 3.10 | pass |
| tt | 3 | extracted | 1 | 0 | 90 | 94.1 | +4.1 | 0.1 | 48.7 | 300 | 0 | 3.10 | pass |
| tt | 3 | extracted | 0 | 1 | 180 | 180.4 | +0.4 | 1.6 | 52.0 | 295 | 0 | 3.10 | pass |
| tt | 3 | extracted | 1 | 1 | 270 | 271.8 | +1.8 | 0.1 | 51.2 | 298 | 0 | 3.10 | pass |
| ss | 2 | extracted | 0 | 0 | 0 | 0.0 | +0.0 | 0.0 | 48.0 | 293 | 0 | 2.77 | pass |
| ss | 2 | extracted | 1 | 0 | 90 | 93.8 | +3.8 | 0.3 | 47.5 | 270 | 1 | 2.77 | pass |
| ss | 2 | extracted | 0 | 1 | 180 | 179.8 | -0.2 | 0.4 | 52.1 | 236 | 0 | 2.77 | pass |
| ss | 2 | extracted | 1 | 1 | 270 | 272.6 | +2.6 | 0.3 | 52.4 | 268 | 1 | 2.77 | pass |
| ss | 3 | extracted | 0 | 0 | 0 | 0.0 | +0.0 | 0.0 | 48.5 | 231 | 0 | 2.68 | pass |
| ss | 3 | extracted | 1 | 0 | 90 | 94.5 | +4.5 | 0.4 | 49.6 | 206 | 1 | 2.68 | pass |
| ss | 3 | extracted | 0 | 1 | 180 | 181.8 | +1.8 | 7.7 | 51.8 | 153 | 0 | 2.68 | pass |
| ss | 3 | extracted | 1 | 1 | 270 | 273.0 | +3.0 | 0.5 | 50.5 | 205 | 1 | 2.68 | pass |

Largest phase error: 4.5 degrees; 4 of 4 runs pass every setting.
