# CML/CMOS converters: delay, duty-cycle distortion, supply current

Written by `make char-conv` (fascil/sim/converters.py); do not edit by hand. Every number is an ngspice transient of the extracted cell (kpex 2.5D CC, MOS pre_layout=0); the method is in the module docstring.

Run time of the table (`make char-conv` after its `make cells`, JOBS=2; kpex only where a GDS is newer than its netlist): 87 s wall, 30 transients.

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
| tt | 0.1 | 144.0 | 150.1 | +0.10 | 0.492 | -0.305 / 0.321 |  |
| tt | 0.3 | 144.0 | 150.1 | +0.29 | 0.500 | -0.305 / 0.321 |  |
| tt | 0.625 | 144.0 | 150.1 | +0.61 | 0.514 | -0.305 / 0.321 |  |
| tt | 1 | 144.0 | 150.2 | +0.97 | 0.532 | -0.305 / 0.321 |  |
| tt | 1.25 | 144.2 | 150.3 | +1.20 | 0.546 | -0.308 / 0.323 |  |
| ss | 0.1 | 220.6 | 218.5 | +0.03 | 0.451 | -0.304 / 0.318 |  |
| ss | 0.3 | 220.6 | 218.5 | +0.09 | 0.452 | -0.304 / 0.318 |  |
| ss | 0.625 | 220.6 | 218.5 | +0.19 | 0.455 | -0.304 / 0.318 |  |
| ss | 1 | 220.9 | 218.7 | +0.29 | 0.462 | -0.308 / 0.319 |  |
| ss | 1.25 | 220.4 | 218.1 | +0.39 | 0.467 | -0.310 / 0.326 |  |

## cml2cmos_da

| corner | f_in (GHz) | t_rise (ps) | t_fall (ps) | DCD (%) | I_VDD (mA) | output low / high (V) | |
|---|---|---|---|---|---|---|---|
| tt | 0.1 | 136.0 | 164.9 | +0.29 | 0.078 | -0.031 / 1.236 |  |
| tt | 0.3 | 136.0 | 164.9 | +0.87 | 0.081 | -0.031 / 1.236 |  |
| tt | 0.625 | 136.0 | 164.9 | +1.81 | 0.087 | -0.031 / 1.236 |  |
| tt | 1 | 136.0 | 164.9 | +2.89 | 0.093 | -0.031 / 1.236 |  |
| tt | 1.25 | 136.0 | 164.9 | +3.62 | 0.097 | -0.031 / 1.236 |  |
| ss | 0.1 | 200.8 | 197.3 | -0.04 | 0.068 | -0.036 / 1.126 |  |
| ss | 0.3 | 200.8 | 197.3 | -0.11 | 0.071 | -0.036 / 1.126 |  |
| ss | 0.625 | 200.8 | 197.3 | -0.22 | 0.076 | -0.036 / 1.126 |  |
| ss | 1 | 200.8 | 197.3 | -0.36 | 0.082 | -0.036 / 1.126 |  |
| ss | 1.25 | 200.8 | 197.2 | -0.45 | 0.087 | -0.036 / 1.126 |  |

## cml2cmos_sb

| corner | f_in (GHz) | t_rise (ps) | t_fall (ps) | DCD (%) | I_VDD (mA) | output low / high (V) | |
|---|---|---|---|---|---|---|---|
| tt | 0.1 | 157.8 | 154.2 | -0.04 | 0.071 | -0.027 / 1.245 |  |
| tt | 0.3 | 157.8 | 154.2 | -0.11 | 0.076 | -0.027 / 1.245 |  |
| tt | 0.625 | 157.8 | 154.2 | -0.23 | 0.082 | -0.027 / 1.245 |  |
| tt | 1 | 157.8 | 154.2 | -0.36 | 0.090 | -0.027 / 1.245 |  |
| tt | 1.25 | 157.8 | 154.2 | -0.46 | 0.095 | -0.027 / 1.245 |  |
| ss | 0.1 | 295.1 | 279.2 | -0.16 | 0.033 | -0.024 / 1.119 |  |
| ss | 0.3 | 295.1 | 279.2 | -0.48 | 0.037 | -0.024 / 1.119 |  |
| ss | 0.625 | 295.1 | 279.2 | -0.99 | 0.043 | -0.024 / 1.119 |  |
| ss | 1 | 295.0 | 277.6 | -1.74 | 0.051 | -0.024 / 1.119 |  |
| ss | 1.25 | 295.2 | 270.4 | -3.11 | 0.056 | -0.024 / 1.119 |  |
