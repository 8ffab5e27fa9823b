# Speed sizing of the current-mode stage: design points on schematic benches

Written by `make speed-study` (fascil/sim/speed.py); do not edit by hand. Every number is an ngspice run of the kit's schematic view (sg13_lv_nmos pre_layout=1, rppd, cap_cmim) with the wiring budget added on every node; the benches are described in the module docstring, the points and the choice in docs/sizing.md "Speed sizing".

## Bench

* Wiring: 10 fF on each latch output, 6 fF on each buffer output, 20 fF on each clock input (docs/sizing.md, wiring budget), on the kit's schematic view.
* Stage current: 1 mA per stage (each latch of the divider, each buffer).
* Clock: the library's clock driver of each point (fascil.sizing.plan.ClockDrive: a CML clock buffer, then the coupling network or the source followers), its buffer fed a sine between the data levels a library buffer delivers at the corner; no overdriving source.
* Data: from a library buffer of the point at the corner (buffer benches: a driver buffer before the buffer measured, a load buffer after it).

## Design points

| point | topology | V_sw (V) | R (ohm) | J pair (uA/um) | sampling / latching pair W (um) | gm/ID (1/V) | gain (table) | clock devices | buffer pair on tail (um) | clock driver |
|---|---|---|---|---|---|---|---|---|---|---|
| today | clocked_tail | 0.3 | 301 | 14.15 | 35.4 / 35.4 | 11.3 | 1.70 | clocked tails 45.41 um | 35.4 on 45.41 | CML clock buffer (2 mA, 0.42 V), 800 fF coupling, V_cm from a 1/4 replica of the clocked tails |
| stacked_sf | stacked | 0.4 | 399 | 50 | 10 / 10 | 7.2 | 1.44 | clock pair 33.46 um on a tail of 33.46 um | 10 on 33.46 | CML clock buffer (2 mA, 0.4 V) and source followers 16.73 um |
| stacked | stacked | 0.36 | 359 | 25 | 20 / 20 | 9.4 | 1.70 | clock pair 25 um on a tail of 33.46 um | 20 on 33.46 | CML clock buffer (2 mA, 0.42 V), 800 fF coupling, V_cm from a clock-device diode over a resistor |
| dense | clocked_tail | 0.45 | 450 | 55 | 9.12 / 9.12 | 6.9 | 1.55 | clocked tails 12.5 um | 9.12 on 33.46 | CML clock buffer (2 mA, 0.42 V), 800 fF coupling, V_cm from a 1/4 replica of the clocked tails |
| mid | clocked_tail | 0.4 | 399 | 40 | 12.5 / 12.5 | 7.9 | 1.58 | clocked tails 12.5 um | 12.5 on 33.46 | CML clock buffer (2 mA, 0.42 V), 800 fF coupling, V_cm from a 1/4 replica of the clocked tails |
| fit | clocked_tail | 0.36 | 359 | 22 | 22.8 / 22.8 | 9.8 | 1.77 | clocked tails 33.46 um | 22.8 on 33.46 | CML clock buffer (2 mA, 0.42 V), 800 fF coupling, V_cm from a 1/4 replica of the clocked tails |

## Figures per point and corner

fmax: the highest input frequency the divider divides with the library's clock driver; grid: grid frequencies from 0.5 GHz up to fmax that fail; I: the divider's mean supply current at fmax against 2 I_tail; delay: buffer at fan-out one, mean of rising and falling; rate: highest 1010 rate at 90 % of the DC swing; tau: latch regeneration; margin: the smallest VDS - VDSAT of a must-saturate device in any DC state (buffer, clock buffer, latch track and hold); C_Q: device capacitance on a latch output (own devices + fan-out gate).

| point | corner | fmax (GHz) | first fail (GHz) | grid fails | I at fmax (mA) | I / design | delay (ps) | rate (Gb/s) | tau (ps) | worst margin (mV) | latch swing track / hold (V) | I tail track (mA) | C_Q own + fan-out (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| today | tt | 6.34 | 6.43 | 0 | 2.08 | 1.041 | 24.4 | 12.1 | 64.7 | +86 | 0.339 / 0.332 | 1.159 | 75.5 + 33.1 |
| today | ss | 5.75 | 5.83 | 0 | 2.04 | 1.020 | 25.4 | 11.2 | 91.5 | +88 | 0.336 / 0.299 | 1.136 | 75.0 + 32.3 |
| today | ff | – | – | – | – | – | – | – | – | +69 | 0.343 / 0.342 | 1.217 | 76.9 + 34.4 |
| stacked_sf | tt | 0.00 | 0.18 | 0 | – | – | 12.1 | 20.9 | – | -203 | 0.046 / 0.000 | 0.116 | 22.2 + 9.9 |
| stacked_sf | ss | 0.00 | 0.18 | 0 | – | – | 12.8 | 15.6 | – | -23 | 0.006 / 0.000 | 0.015 | 21.7 + 9.4 |
| stacked_sf | ff | – | – | – | – | – | – | – | – | -151 | 0.178 / 0.002 | 0.468 | 22.8 + 10.4 |
| stacked | tt | 6.89 | 6.99 | 0 | 1.82 | 0.908 | 17.9 | 16.0 | 67.8 | -117 | 0.335 / 0.312 | 0.945 | 43.6 + 19.6 |
| stacked | ss | 0.00 | 0.18 | 0 | – | – | 18.7 | 14.5 | – | -219 | 0.327 / 0.322 | 0.900 | 44.5 + 20.3 |
| stacked | ff | – | – | – | – | – | – | – | – | +31 | 0.327 / 0.319 | 0.962 | 44.0 + 19.9 |
| dense | tt | 12.73 | 12.91 | 1 | 2.09 | 1.047 | 12.4 | 21.2 | 40.3 | -16 | 0.498 / 0.470 | 1.144 | 21.3 + 9.8 |
| dense | ss | 0.00 | 0.18 | 0 | – | – | 13.4 | 16.9 | – | -184 | 0.483 / 0.520 | 1.130 | 21.8 + 10.2 |
| dense | ff | – | – | – | – | – | – | – | – | +33 | 0.487 / 0.476 | 1.162 | 21.5 + 10.0 |
| mid | tt | 11.38 | 11.54 | 1 | 2.13 | 1.065 | 14.1 | 19.2 | 43.6 | +44 | 0.446 / 0.419 | 1.155 | 29.2 + 13.0 |
| mid | ss | 0.00 | 0.18 | 0 | – | – | 14.9 | 16.2 | 89.6 | -112 | 0.438 / 0.472 | 1.156 | 29.6 + 13.3 |
| mid | ff | – | – | – | – | – | – | – | – | +44 | 0.437 / 0.425 | 1.168 | 29.5 + 13.3 |
| fit | tt | 8.38 | 8.49 | 1 | 2.07 | 1.034 | 19.6 | 14.9 | 46.9 | +72 | 0.405 / 0.398 | 1.147 | 48.9 + 21.7 |
| fit | ss | 7.49 | 7.60 | 0 | 2.04 | 1.022 | 20.4 | 13.6 | 65.8 | +55 | 0.403 / 0.373 | 1.129 | 48.6 + 21.2 |
| fit | ff | – | – | – | – | – | – | – | – | +59 | 0.406 / 0.404 | 1.197 | 49.9 + 22.5 |

## Headroom

VDS - VDSAT (mV) of every device of the stack in each DC state; '*': must saturate (conducting, more than 10 % of the tail current); I: the tail current (the conducting clocked tail or the constant tail) in that state.

| point | corner | cell, state | I (mA) | M1 | M2 | M3 | M4 | M5 | M6 | M7 |
|---|---|---|---|---|---|---|---|---|---|---|
| today | tt | buffer IN=1 | 1.016 | +186* | +570 | +310* |  |  |  |  |
| today | tt | buffer IN=0 | 1.016 | +570 | +186* | +310* |  |  |  |  |
| today | tt | clockbuf IN=1 | 1.989 | +86* | +612 | +271* |  |  |  |  |
| today | tt | latch track | 1.159 | +150* | +582 | +17 | +359 | +290* | +585 |  |
| today | tt | latch hold | 1.156 | -6 | +325 | +158* | +584 | +616 | +285* |  |
| today | ss | buffer IN=1 | 0.938 | +180* | +537 | +175* |  |  |  |  |
| today | ss | buffer IN=0 | 0.938 | +537 | +180* | +175* |  |  |  |  |
| today | ss | clockbuf IN=1 | 1.824 | +88* | +584 | +134* |  |  |  |  |
| today | ss | latch track | 1.136 | +130* | +550 | +20 | +365 | +150* | +405 |  |
| today | ss | latch hold | 1.125 | +15 | +309 | +169* | +551 | +439 | +132* |  |
| today | ff | buffer IN=1 | 1.094 | +175* | +586 | +446* |  |  |  |  |
| today | ff | buffer IN=0 | 1.094 | +586 | +175* | +446* |  |  |  |  |
| today | ff | clockbuf IN=1 | 2.153 | +69* | +626 | +407* |  |  |  |  |
| today | ff | latch track | 1.217 | +145* | +596 | +5 | +349 | +429* | +757 |  |
| today | ff | latch hold | 1.217 | -21 | +320 | +146* | +597 | +785 | +428* |  |
| stacked_sf | tt | buffer IN=1 | 1.025 | +154* | +723 | +121* |  |  |  |  |
| stacked_sf | tt | buffer IN=0 | 1.025 | +723 | +154* | +121* |  |  |  |  |
| stacked_sf | tt | clockbuf IN=1 | 2.055 | +150* | +725 | +120* |  |  |  |  |
| stacked_sf | tt | latch track | 0.116 | +404* | +487 | +176 | +222 | +442* | +718 | -203* |
| stacked_sf | tt | latch hold | 0.119 | +211 | +211 | +412 | +412 | +705 | +474* | -203* |
| stacked_sf | ss | buffer IN=1 | 0.918 | +191* | +681 | -22* |  |  |  |  |
| stacked_sf | ss | buffer IN=0 | 0.918 | +681 | +191* | -22* |  |  |  |  |
| stacked_sf | ss | clockbuf IN=1 | 1.838 | +188* | +683 | -23* |  |  |  |  |
| stacked_sf | ss | latch track | 0.015 | +328 | +338 | +131 | +137 | +445 | +647 | -235 |
| stacked_sf | ss | latch hold | 0.015 | +167 | +167 | +296 | +296 | +614 | +482 | -235 |
| stacked_sf | ff | buffer IN=1 | 1.104 | +124* | +739 | +262* |  |  |  |  |
| stacked_sf | ff | buffer IN=0 | 1.104 | +739 | +124* | +262* |  |  |  |  |
| stacked_sf | ff | clockbuf IN=1 | 2.212 | +120* | +741 | +261* |  |  |  |  |
| stacked_sf | ff | latch track | 0.468 | +323* | +625 | +130 | +308 | +380* | +749 | -151* |
| stacked_sf | ff | latch hold | 0.468 | +220 | +217 | +463* | +460* | +750 | +380* | -151* |
| stacked | tt | buffer IN=1 | 1.028 | +147* | +635 | +225* |  |  |  |  |
| stacked | tt | buffer IN=0 | 1.028 | +635 | +147* | +225* |  |  |  |  |
| stacked | tt | clockbuf IN=1 | 2.085 | +69* | +619 | +245* |  |  |  |  |
| stacked | tt | latch track | 0.945 | +170* | +623 | +34 | +374 | -112* | +261 | +100* |
| stacked | tt | latch hold | 0.944 | +27 | +336 | +190* | +616 | +287 | -117* | +99* |
| stacked | ss | buffer IN=1 | 0.947 | +154* | +606 | +84* |  |  |  |  |
| stacked | ss | buffer IN=0 | 0.947 | +606 | +154* | +84* |  |  |  |  |
| stacked | ss | clockbuf IN=1 | 1.930 | +69* | +594 | +105* |  |  |  |  |
| stacked | ss | latch track | 0.900 | +158* | +588 | +68* | +418 | -219* | +84* | +28* |
| stacked | ss | latch hold | 0.900 | +416 | +72* | +585 | +162* | +84* | -219* | +28* |
| stacked | ff | buffer IN=1 | 1.100 | +131* | +649 | +363* |  |  |  |  |
| stacked | ff | buffer IN=0 | 1.100 | +649 | +131* | +363* |  |  |  |  |
| stacked | ff | clockbuf IN=1 | 2.226 | +56* | +631 | +382* |  |  |  |  |
| stacked | ff | latch track | 0.962 | +172* | +631 | +18 | +347 | +32* | +436 | +124* |
| stacked | ff | latch hold | 0.962 | -0 | +318 | +178* | +627 | +461 | +31* | +124* |
| dense | tt | buffer IN=1 | 1.022 | +104* | +752 | +100* |  |  |  |  |
| dense | tt | buffer IN=0 | 1.022 | +752 | +104* | +100* |  |  |  |  |
| dense | tt | clockbuf IN=1 | 2.230 | +42* | +630 | +230* |  |  |  |  |
| dense | tt | latch track | 1.144 | +60* | +766 | -69 | +453 | -6* | +481 |  |
| dense | tt | latch hold | 1.135 | -77 | +382 | +87* | +766 | +529 | -16* |  |
| dense | ss | buffer IN=1 | 0.902 | +147* | +714 | -43* |  |  |  |  |
| dense | ss | buffer IN=0 | 0.902 | +714 | +147* | -43* |  |  |  |  |
| dense | ss | clockbuf IN=1 | 2.085 | +41* | +608 | +86* |  |  |  |  |
| dense | ss | latch track | 1.130 | +62* | +726 | -39* | +503 | -179* | +222* |  |
| dense | ss | latch hold | 1.116 | +515 | -66* | +763 | +46* | +231* | -184* |  |
| dense | ff | buffer IN=1 | 1.103 | +75* | +765 | +241* |  |  |  |  |
| dense | ff | buffer IN=0 | 1.103 | +765 | +75* | +241* |  |  |  |  |
| dense | ff | clockbuf IN=1 | 2.357 | +33* | +640 | +370* |  |  |  |  |
| dense | ff | latch track | 1.162 | +53* | +772 | -71 | +433 | +148* | +670 |  |
| dense | ff | latch hold | 1.161 | -94 | +377 | +63* | +771 | +715 | +144* |  |
| mid | tt | buffer IN=1 | 1.026 | +133* | +697 | +158* |  |  |  |  |
| mid | tt | buffer IN=0 | 1.026 | +697 | +133* | +158* |  |  |  |  |
| mid | tt | clockbuf IN=1 | 2.160 | +55* | +624 | +237* |  |  |  |  |
| mid | tt | latch track | 1.155 | +90* | +710 | -30 | +434 | +55* | +500 |  |
| mid | tt | latch hold | 1.149 | -37 | +373 | +117* | +710 | +540 | +44* |  |
| mid | ss | buffer IN=1 | 0.930 | +158* | +664 | +14* |  |  |  |  |
| mid | ss | buffer IN=0 | 0.930 | +664 | +158* | +14* |  |  |  |  |
| mid | ss | clockbuf IN=1 | 2.009 | +54* | +601 | +95* |  |  |  |  |
| mid | ss | latch track | 1.156 | +83* | +677 | -14* | +464 | -108* | +268* |  |
| mid | ss | latch hold | 1.150 | +475 | -39* | +706 | +67* | +276* | -112* |  |
| mid | ff | buffer IN=1 | 1.102 | +109* | +711 | +297* |  |  |  |  |
| mid | ff | buffer IN=0 | 1.102 | +711 | +109* | +297* |  |  |  |  |
| mid | ff | clockbuf IN=1 | 2.294 | +44* | +635 | +376* |  |  |  |  |
| mid | ff | latch track | 1.168 | +87* | +718 | -33 | +417 | +205* | +685 |  |
| mid | ff | latch hold | 1.167 | -50 | +371 | +97* | +717 | +721 | +201* |  |
| fit | tt | buffer IN=1 | 1.027 | +141* | +623 | +239* |  |  |  |  |
| fit | tt | buffer IN=0 | 1.027 | +623 | +141* | +239* |  |  |  |  |
| fit | tt | clockbuf IN=1 | 2.069 | +72* | +618 | +246* |  |  |  |  |
| fit | tt | latch track | 1.147 | +105* | +636 | -39 | +371 | +218* | +576 |  |
| fit | tt | latch hold | 1.145 | -68 | +329 | +112* | +636 | +613 | +215* |  |
| fit | ss | buffer IN=1 | 0.948 | +145* | +594 | +99* |  |  |  |  |
| fit | ss | buffer IN=0 | 0.948 | +594 | +145* | +99* |  |  |  |  |
| fit | ss | clockbuf IN=1 | 1.914 | +72* | +593 | +107* |  |  |  |  |
| fit | ss | latch track | 1.129 | +90* | +610 | -35 | +379 | +69* | +392 |  |
| fit | ss | latch hold | 1.119 | -49 | +319 | +122* | +613 | +434 | +55* |  |
| fit | ff | buffer IN=1 | 1.099 | +127* | +636 | +377* |  |  |  |  |
| fit | ff | buffer IN=0 | 1.099 | +636 | +127* | +377* |  |  |  |  |
| fit | ff | clockbuf IN=1 | 2.211 | +59* | +630 | +384* |  |  |  |  |
| fit | ff | latch track | 1.197 | +98* | +647 | -47 | +361 | +360* | +746 |  |
| fit | ff | latch hold | 1.197 | -78 | +325 | +99* | +647 | +781 | +359* |  |

## Clock levels the driver delivers

Mean of V(CK) over its high and its low half-periods, square input at 2 GHz; data levels: the library buffer's DC output high / low.

| point | corner | data high / low (V) | clock high / low (V) | clock swing (V) |
|---|---|---|---|---|
| today | tt | 1.197 / 0.898 | 0.620 / 0.358 | 0.263 |
| today | ss | 1.072 / 0.791 | 0.635 / 0.401 | 0.234 |
| today | ff | 1.318 / 1.009 | 0.596 / 0.316 | 0.280 |
| stacked_sf | tt | 1.190 / 0.801 | 0.472 / 0.208 | 0.264 |
| stacked_sf | ss | 1.056 / 0.721 | 0.346 / 0.140 | 0.206 |
| stacked_sf | ff | 1.314 / 0.907 | 0.600 / 0.315 | 0.284 |
| stacked | tt | 1.197 / 0.834 | 1.060 / 0.740 | 0.320 |
| stacked | ss | 1.071 / 0.733 | 1.081 / 0.782 | 0.298 |
| stacked | ff | 1.319 / 0.945 | 1.019 / 0.687 | 0.332 |
| dense | tt | 1.195 / 0.745 | 0.811 / 0.441 | 0.370 |
| dense | ss | 1.063 / 0.669 | 0.897 / 0.545 | 0.352 |
| dense | ff | 1.317 / 0.854 | 0.762 / 0.386 | 0.376 |
| mid | tt | 1.195 / 0.796 | 0.804 / 0.446 | 0.357 |
| mid | ss | 1.065 / 0.706 | 0.868 / 0.532 | 0.336 |
| mid | ff | 1.318 / 0.904 | 0.759 / 0.393 | 0.366 |
| fit | tt | 1.198 / 0.834 | 0.657 / 0.356 | 0.301 |
| fit | ss | 1.074 / 0.731 | 0.680 / 0.401 | 0.279 |
| fit | ff | 1.319 / 0.945 | 0.628 / 0.316 | 0.312 |

## Wiring on the latch outputs (chosen point)

fmax (GHz) of 'fit' with each wiring capacitance on every latch output, the other budgets unchanged.

| latch-output wiring (fF) | tt | ss |
|---|---|---|
| 0 | 8.98 | 8.03 |
| 5 | 8.61 | 7.60 |
| 10 | 8.38 | 7.49 |
| 15 | 8.03 | 7.19 |
| 20 | 7.92 | 6.99 |

## Sensitivity

Smallest ideal-sine amplitude at the clock-driver network's input that divides (single-ended peak-to-peak) and the amplitude it gives at the clock inputs, per grid frequency; '–': no division at the largest amplitude (1.2 V).

**today tt:** 0.5 GHz 0.272 (0.224), 1 GHz 0.253 (0.208), 2 GHz 0.206 (0.169), 3 GHz 0.159 (0.131), 4 GHz 0.122 (0.101), 5 GHz 0.113 (0.093), 6 GHz 0.169 (0.140), 7 GHz 0.881 (0.752), 8 GHz – (–), 9 GHz – (–)

**today ss:** 0.5 GHz 0.394 (0.323), 1 GHz 0.319 (0.260), 2 GHz 0.253 (0.206), 3 GHz 0.197 (0.161), 4 GHz 0.169 (0.138), 5 GHz 0.178 (0.146), 6 GHz 0.309 (0.255), 7 GHz – (–), 8 GHz – (–)

**stacked_sf tt:** 0.5 GHz – (–), 1 GHz – (–)

**stacked_sf ss:** 0.5 GHz – (–), 1 GHz – (–)

**stacked tt:** 0.5 GHz 0.591 (0.528), 1 GHz 0.384 (0.342), 2 GHz 0.300 (0.266), 3 GHz 0.253 (0.225), 4 GHz 0.225 (0.200), 5 GHz 0.216 (0.192), 6 GHz 0.225 (0.200), 7 GHz 0.281 (0.251), 8 GHz 0.534 (0.479), 9 GHz – (–), 10 GHz – (–)

**stacked ss:** 0.5 GHz 1.031 (0.916), 1 GHz 0.731 (0.648), 2 GHz 0.581 (0.514), 3 GHz 0.506 (0.447), 4 GHz 0.469 (0.414), 5 GHz 0.469 (0.415), 6 GHz 0.572 (0.507), 7 GHz – (–), 8 GHz – (–)

**dense tt:** 0.5 GHz 0.441 (0.406), 1 GHz 0.403 (0.371), 2 GHz 0.403 (0.371), 3 GHz 0.347 (0.319), 4 GHz 0.300 (0.276), 5 GHz 0.272 (0.250), 6 GHz 0.234 (0.216), 7 GHz 0.206 (0.190), 8 GHz 0.169 (0.155), 9 GHz 0.150 (0.138), 10 GHz 0.141 (0.130), 11 GHz 0.159 (0.147), 12 GHz 0.225 (0.208), 13 GHz – (–), 14 GHz – (–)

**dense ss:** 0.5 GHz 0.834 (0.767), 1 GHz 0.806 (0.741), 2 GHz 0.722 (0.663), 3 GHz 0.628 (0.576), 4 GHz 0.553 (0.507), 5 GHz 0.487 (0.447), 6 GHz 0.431 (0.395), 7 GHz 0.375 (0.343), 8 GHz 0.347 (0.318), 9 GHz 0.338 (0.309), 10 GHz – (–), 11 GHz – (–)

**mid tt:** 0.5 GHz 0.403 (0.372), 1 GHz 0.375 (0.346), 2 GHz 0.366 (0.337), 3 GHz 0.309 (0.285), 4 GHz 0.272 (0.250), 5 GHz 0.234 (0.216), 6 GHz 0.206 (0.190), 7 GHz 0.169 (0.156), 8 GHz 0.150 (0.138), 9 GHz 0.150 (0.139), 10 GHz 0.188 (0.173), 11 GHz – (–), 12 GHz – (–), 13 GHz – (–)

**mid ss:** 0.5 GHz 0.834 (0.768), 1 GHz 0.656 (0.603), 2 GHz 0.581 (0.533), 3 GHz 0.487 (0.447), 4 GHz 0.431 (0.396), 5 GHz 0.366 (0.335), 6 GHz 0.319 (0.292), 7 GHz 0.281 (0.258), 8 GHz 0.272 (0.249), 9 GHz – (–), 10 GHz – (–)

**fit tt:** 0.5 GHz 0.300 (0.255), 1 GHz 0.281 (0.240), 2 GHz 0.225 (0.191), 3 GHz 0.188 (0.160), 4 GHz 0.150 (0.128), 5 GHz 0.122 (0.105), 6 GHz 0.103 (0.089), 7 GHz 0.122 (0.105), 8 GHz 0.206 (0.177), 9 GHz 1.078 (0.951), 10 GHz – (–), 11 GHz – (–)

**fit ss:** 0.5 GHz 0.356 (0.302), 1 GHz 0.366 (0.310), 2 GHz 0.281 (0.238), 3 GHz 0.234 (0.198), 4 GHz 0.197 (0.167), 5 GHz 0.159 (0.135), 6 GHz 0.150 (0.128), 7 GHz 0.197 (0.167), 8 GHz 1.144 (0.998), 9 GHz – (–), 10 GHz – (–)
