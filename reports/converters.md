# CML/CMOS converters: delay, duty-cycle distortion, supply current

Written by `make char-conv` (fascil/sim/converters.py); do not edit by hand. Every number is an ngspice transient of the extracted cell (kpex 2.5D CC, MOS pre_layout=0); the method is in the module docstring.

Run time of `make char-conv` (JOBS=2, netlists extracted fresh if the GDS is newer): 76 s wall, 30 transients.

## Input rate

The thesis' 1:8 DEMUX is three 1:2 stages at 10, 5 and 2.5 Gbit/s input, clocked at half rate; the SCFL-to-CMOS interface sits between the second and the third stage (thesis 3.5.1-3.5.3, paper II). The third stage therefore needs 2.5 Gbit/s data and a 1.25 GHz clock through the converter: a 1010 data pattern and the clock are both 1.25 GHz square waves. The sweep runs a square wave from 0.1 GHz to 1.25 GHz.

## Bench

* cmos2cml: the CMOS input A is driven by two schematic inverters (N 0.74 / P 1.12 um) from an ideal 20 ps ramp; OUTP/OUTN drive a schematic 1 mA CML buffer. Input edge: A crossing VDD/2; output edge: V(OUTP) − V(OUTN) crossing 0.
* cml2cmos_da / _sb: INP/INN come from a schematic 1 mA CML buffer (ideal 20 ps ramps at the data levels into it); OUT drives one schematic inverter (N 0.74 / P 1.12 um). Input edge: V(INP) − V(INN) crossing 0; output edge: OUT crossing VDD/2.
* VB (where used) from the 1 mA design's 1:4 mirror reference; the cell on its own VDD source: I is that source's mean current (the converter only).
* 6 input periods; the last 3 are measured. t_rise / t_fall: input edge to the output's rising / falling edge. DCD = (output high time / T − 1/2) × 100 %. Output low / high: differential (CML) or absolute (CMOS) extremes over the measured periods.

## cmos2cml_500u

| corner | f_in (GHz) | t_rise (ps) | t_fall (ps) | DCD (%) | I_VDD (mA) | output low / high (V) | |
|---|---|---|---|---|---|---|---|
| tt | 0.1 | 143.3 | 149.5 | +0.10 | 0.492 | -0.305 / 0.321 |  |
| tt | 0.3 | 143.3 | 149.5 | +0.29 | 0.500 | -0.305 / 0.321 |  |
| tt | 0.625 | 143.3 | 149.5 | +0.61 | 0.514 | -0.305 / 0.321 |  |
| tt | 1 | 143.4 | 149.5 | +0.97 | 0.532 | -0.305 / 0.321 |  |
| tt | 1.25 | 143.5 | 149.6 | +1.21 | 0.546 | -0.308 / 0.323 |  |
| ss | 0.1 | 219.5 | 217.3 | +0.03 | 0.451 | -0.304 / 0.318 |  |
| ss | 0.3 | 219.5 | 217.3 | +0.09 | 0.452 | -0.304 / 0.318 |  |
| ss | 0.625 | 219.5 | 217.3 | +0.19 | 0.455 | -0.304 / 0.318 |  |
| ss | 1 | 219.8 | 217.5 | +0.29 | 0.462 | -0.308 / 0.319 |  |
| ss | 1.25 | 219.3 | 217.0 | +0.38 | 0.467 | -0.311 / 0.326 |  |

## cml2cmos_da

| corner | f_in (GHz) | t_rise (ps) | t_fall (ps) | DCD (%) | I_VDD (mA) | output low / high (V) | |
|---|---|---|---|---|---|---|---|
| tt | 0.1 | 135.8 | 165.0 | +0.29 | 0.078 | -0.031 / 1.236 |  |
| tt | 0.3 | 135.8 | 165.0 | +0.88 | 0.081 | -0.031 / 1.236 |  |
| tt | 0.625 | 135.8 | 165.0 | +1.82 | 0.087 | -0.031 / 1.236 |  |
| tt | 1 | 135.8 | 165.0 | +2.92 | 0.093 | -0.031 / 1.236 |  |
| tt | 1.25 | 135.8 | 165.0 | +3.65 | 0.097 | -0.031 / 1.236 |  |
| ss | 0.1 | 201.4 | 197.5 | -0.04 | 0.068 | -0.036 / 1.126 |  |
| ss | 0.3 | 201.4 | 197.5 | -0.12 | 0.071 | -0.036 / 1.126 |  |
| ss | 0.625 | 201.4 | 197.5 | -0.24 | 0.077 | -0.036 / 1.126 |  |
| ss | 1 | 201.4 | 197.5 | -0.39 | 0.082 | -0.036 / 1.126 |  |
| ss | 1.25 | 201.4 | 197.5 | -0.49 | 0.087 | -0.036 / 1.126 |  |

## cml2cmos_sb

| corner | f_in (GHz) | t_rise (ps) | t_fall (ps) | DCD (%) | I_VDD (mA) | output low / high (V) | |
|---|---|---|---|---|---|---|---|
| tt | 0.1 | 157.8 | 154.5 | -0.03 | 0.071 | -0.027 / 1.245 |  |
| tt | 0.3 | 157.8 | 154.5 | -0.10 | 0.076 | -0.027 / 1.245 |  |
| tt | 0.625 | 157.8 | 154.5 | -0.21 | 0.082 | -0.027 / 1.245 |  |
| tt | 1 | 157.8 | 154.5 | -0.34 | 0.090 | -0.027 / 1.245 |  |
| tt | 1.25 | 157.8 | 154.5 | -0.42 | 0.095 | -0.027 / 1.245 |  |
| ss | 0.1 | 294.6 | 280.0 | -0.15 | 0.033 | -0.024 / 1.119 |  |
| ss | 0.3 | 294.6 | 280.0 | -0.44 | 0.037 | -0.024 / 1.119 |  |
| ss | 0.625 | 294.6 | 280.0 | -0.92 | 0.043 | -0.024 / 1.119 |  |
| ss | 1 | 294.5 | 278.4 | -1.61 | 0.051 | -0.024 / 1.119 |  |
| ss | 1.25 | 294.7 | 271.1 | -2.96 | 0.056 | -0.024 / 1.119 |  |
