# Replica bias: buffer swing across corners, with and without it

Written by `make replica-bias` (fascil/sim/replica.py); do not edit by hand. The benches are described in the module docstring; the cell in fascil/cells/replica_bias.py.

Cell: `cml_replica_bias_500u` (extracted); biased buffer: `cml_buf_500u` (extracted), inputs at VDD and VDD - 0.3 V. VREF = VDD - 0.3 V. Run time: 130 s wall, 2 jobs.

## Swing V(OUTP) - V(OUTN) (mV) and VB (V)

| VB from | tt | ss | ff | spread (mV) |
|---|---|---|---|---|
| fixed 0.6114 V (the mirror's tt value) | 296.4 (0.6114) | 267.7 (0.6114) | 364.2 (0.6114) | 96.5 |
| mirror, ideal reference current (the benches' bias) | 296.4 (0.6114) | 291.7 (0.6226) | 296.2 (0.5881) | 4.7 |
| replica bias `cml_replica_bias_500u` | 296.2 (0.6113) | 291.7 (0.6225) | 298.2 (0.5889) | 6.5 |

The replica holds the steered current times the load at VDD - VREF; the buffer's swing is that less the share its off switch still conducts (the replica's off switch reproduces it, so the two agree).

## Loop: start-up and a 10 mV VREF step

| corner | C_VB | start-up (ns) | ripple before the step (mV) | VB step (mV) | overshoot (%) | settling to 10 % (ns) |
|---|---|---|---|---|---|---|
| tt | 0.05p | 91 | 0.00 | -3.43 | 9 | 3 |
| tt | 1p | 157 | 0.00 | -3.43 | 42 | 16 |
| tt | 10p | 464 | 0.00 | -3.43 | 66 | 100 |
| ss | 0.05p | 115 | 0.00 | -3.79 | 2 | 4 |
| ss | 1p | 214 | 0.00 | -3.79 | 29 | 14 |
| ss | 10p | 640 | 0.00 | -3.79 | 55 | 88 |
| ff | 0.05p | 50 | 0.00 | -3.30 | 16 | 4 |
| ff | 1p | 86 | 0.00 | -3.30 | 51 | 18 |
| ff | 10p | 277 | 0.00 | -3.30 | 71 | 95 |
