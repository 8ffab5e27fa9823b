# Sizing method for 1.2 V sg13_lv current-mode cells

This page explains how `fascil.sizing` sizes the current-mode stage (CML buffer, SCFL
D-latch) on IHP SG13G2 `sg13_lv_nmos`, and why. Every number below comes from one of
these commands:

* `make nmos-table`: characterises the device and writes
  `data/sg13_lv_nmos_gmid.csv` and `docs/img/nmos_gmid_ft.png` (about 1 s).
* `make speed-study`: the design points of the stage as schematic buffers, latches and
  dividers with a wiring budget (`reports/speed_study.md`, about 25 min with 6 jobs).
* `make op`: the DC operating points of the chosen design point (and of the catalogue
  cells' sizing) at tt/ss/ff. It writes `reports/op_point.md` and exits non-zero if a
  device that must be saturated is less than 50 mV from saturation.

All simulations use ngspice 45 with the kit's PSP103/r3_cmc OSDI models
(`cornerMOSlv.lib` mos_tt/mos_ss/mos_ff, `cornerRES.lib`
res_typ/res_wcs/res_bcs, `cornerCAP.lib`). The MOS subcircuits keep their default
`pre_layout=1`: this is pre-layout sizing; the wiring is the budget below.

## Speed sizing: the design point the cells are redrawn to

The catalogue cells are clean in DRC and LVS but slow: their 7.56 um rows of narrow
fingers put 65-119 fF of wiring on each latch output (reports/extracted.md), their pairs
(35 um per mA, gain 1.5 at V_sw = 0.30 V) add as much again of device capacitance, and
their divider was characterised with a 0.6 V clock, twice the designed swing, that drew
1.4-1.8 times the design current (reports/divider.md). This section chooses, by
simulation of the kit's schematic view with a stated wiring budget, the electrical
design point every current-mode cell is to be redrawn to.

**Method.** As in "Predictive Models for Power Dissipation in Optical Transceivers",
2.9.2 MCML Design Rules: the swing is V_sw = 2 I0 R = I_tail R; the pairs' current
density J = I0 / W sets gm/ID (device table below) and with it the gain
|A_v| = gm R = (gm/ID) I0 R. A point (`fascil.sizing.points.DesignPoint`) fixes V_sw, J
of the pairs, the topology, the density of the clocked tails or clock pair, the density
of the constant tails, and how the clock reaches the clocked devices; `plans(point,
I_tail)` turns it into `StagePlan`s (below) for the latch, the buffer and the clock driver.

**Wiring budget** (`fascil.sizing.points.WiringBudget`), added as capacitance to ground
on the schematic: 10 fF on each latch output, 6 fF on each buffer output, 20 fF on each
clock input. Where the numbers come from: klayout-pex's SG13G2 process figures
(`klayout_pex_protobuf/ihp-sg13g2_tech.pb.json`: Metal1 35.0 aF/um^2 and 39.6 aF/um
of edge, Metal2 18.2 aF/um^2 and 34.8 aF/um) give 0.07-0.09 fF per um of a minimum
Metal1/Metal2 line to substrate, about 0.13 fF/um with a neighbour at minimum space. A
latch output of the compact stage (loads beside the pair, 1-4 rows) runs about 30 um
inside the stage and 20 um to the next one: 50 um x 0.13 fF/um + 3 fF of contacts,
vias and gate stubs = about 10 fF. A buffer output drives one neighbour (about 25 um:
6 fF); a clock input spans the clocked tails of two latches and the coupling network
(about 120 um: 16 fF + vias = 20 fF). The budget is a target for the drawing; the
extracted cells are judged against their own figures.

**Clock and data levels.** Data inputs and outputs are DC-coupled at the loads' levels:
high = VDD, low = VDD - I_tail R, a buffer or a latch drives the next directly. The
clocked tails need the clock at their own levels: high where a clocked tail carries
I_tail (its VGS at that density, about 0.6-0.7 V), low well below its threshold. A
source follower (SCFL, "High-Speed MOS ICs for a Signal Processor Input Interface ...",
3.5.1) shifts the data levels down by one VGS to about VDD - 0.6 V, which follows VDD
(1.08 V at ss) and not the tails' VGS: the tails' current would move with the supply.
The library's clock driver (`ClockDrive` "ac", `fascil.sim.stage_net.clock_driver`) is
therefore a CML clock buffer at data levels (2 mA, 0.42 V) whose outputs are coupled
through 800 fF kit MIM capacitors (`cap_cmim`, they can sit above the stage) onto the
clock inputs, which are held through 10 kOhm (rppd) at a common mode V_cm set by a
replica: a 1/4 copy of one latch's two clocked tails, gates on the two clock inputs,
drains on a 1/4 copy of a conducting pair device (gate at VDD, so the replica's drain
sits where the tails' drains sit), fed with I_tail / 4 into V_cm. The replica's
*average* current equals I_tail / 4 at any clock amplitude, frequency and corner, so the
clocked tails' average current is I_tail (a plain diode reference set the crossing
current instead and let the average move 20-25 % between tt and ss). The common mode
settles within 12 ns of start-up (within 1 mV; the benches wait that long). What the
driver delivers is measured, not assumed (reports/speed_study.md "Clock levels"): for
the chosen point 0.66 / 0.36 V at tt, 0.68 / 0.40 V at ss, 0.63 / 0.32 V at ff.

**Bias.** The constant tails (buffers, clock buffer) mirror a 1:4 reference fed with
I_ref (an input of the library, the same at every corner; the reference's drain sits on
a resistor at the tails' drain voltage): the 1 mA buffer tail carries 1.027 / 0.948 /
1.099 mA at tt / ss / ff. The clocked tails' average is set by the clock driver's
replica from the same kind of reference current: the divider at fmax draws 2.07 mA at
tt and 2.04 mA at ss, 1.03 and 1.02 times its design current of 2 I_tail.

**Points** (1 mA per stage; reports/speed_study.md has every figure):

| point | topology | V_sw | pairs (J, W per mA) | clock devices | fmax tt / ss (GHz) | buffer delay tt (ps) | worst margin tt / ss / ff (mV) | C_Q own + fan-out (fF) |
|---|---|---|---|---|---|---|---|---|
| today | clocked tail | 0.30 V | 14.2 uA/um, 35 um | tails 45 um | 6.34 / 5.75 | 24.4 | +86 / +88 / +69 | 76 + 33 |
| stacked_sf | stacked, SCFL followers | 0.40 V | 50 uA/um, 10 um | pair 33 um, tail 33 um | no division | 12.1 | -203 / -23 / -151 | 22 + 10 |
| stacked | stacked, coupled clock | 0.36 V | 25 uA/um, 20 um | pair 25 um, tail 33 um | 6.89 / none | 17.9 | -117 / -219 / +31 | 44 + 20 |
| dense | clocked tail | 0.45 V | 55 uA/um, 9 um | tails 12.5 um | 12.73 / none | 12.4 | -16 / -184 / +33 | 21 + 10 |
| mid | clocked tail | 0.40 V | 40 uA/um, 12.5 um | tails 12.5 um | 11.38 / none | 14.1 | +44 / -112 / +44 | 29 + 13 |
| **fit** | clocked tail | 0.36 V | 22 uA/um, 23 um | tails 33 um | **8.38 / 7.49** | 19.6 | **+72 / +55 / +59** | 49 + 22 |

**The slow corner decides.** At ss (1.08 V, 125 C) the conducting pair device, its gate
at VDD, puts the common source at VDD - VGS(2J): 0.30 V at 20 uA/um of pair density,
0.23 V at 40, 0.16 V at 55 (device table). The tail below it needs VDSAT + 50 mV, and
PSP's VDSAT does not fall below about 0.18 V at 125 C: the dense and mid pairs leave
their clocked tails in the linear region at ss (-184, -112 mV), and neither divides at
ss at any frequency with the driver's clock, although both are the fastest at tt (12.7
and 11.4 GHz). Their dense tails also need more clock than the driver gives: with an
ideal sine into the coupling network they divide at ss up to 9 and 8 GHz, but only from
0.25-0.77 V at the clock inputs (more at the low frequencies), and the driver's 0.34-0.35 V
clock (its low level 0.53-0.55 V)
leaves the off tail conducting and the latches lose their state. A stacked
clock pair needs a second VDSAT in the same room: with the SCFL followers the clock sits
a VGS below VDD and the stack has no headroom at any corner; with a coupled clock the
stacked latch divides to 6.9 GHz at tt and not at ss. "today" keeps its margins but
its 35 um pairs put 108 fF of devices on each output.

**Choice: "fit"** (`fascil.sizing.points.CHOSEN`): the clocked-tail latch two high,
V_sw = 0.36 V (R = 359 Ohm at 1 mA), pairs at 22 uA/um (22.8 um each at 1 mA, gm/ID 9.8,
table gain 1.77), clocked tails at 30 uA/um (33 um), constant tails at 30 uA/um, the
coupled clock driver above. It is the densest point whose every must-saturate device
keeps 50 mV at tt, ss and ff (the denser J = 25 / clocked tails 35 uA/um leaves 33 mV at
ss, tests/test_speed.py); against "today" it halves the device capacitance per output
(70 against 108 fF) and raises fmax by 32 % at tt and 30 % at ss at the same current.

**What it does not reach.** The figures of the spec for this point (spec/targets.toml
`speed.*`) are 11 GHz at tt and 8 GHz at ss for the divider, 15 ps for the buffer at
fan-out one: "fit" gives 8.38 / 7.49 GHz and 19.6 ps, and one grid frequency below its
fmax at tt (8 GHz) fails. They stay on the unmet list. The points that reach them at tt
(dense, mid) give up ss. Wiring is not what holds "fit" back: without any wiring on
the latch outputs it divides to 8.98 / 8.03 GHz, and each fF costs about 0.6 % of fmax
(8.61 / 7.60 GHz at 5 fF, 7.92 / 6.99 GHz at 20 fF; reports/speed_study.md "Wiring on the
latch outputs"), so the budget matters for the drawing (today's extracted outputs carry
65-119 fF) but no drawing reaches 11 GHz with these pairs. Pairs whose body is tied to
their source (the kit's `isolbox`) would raise the common source by 28-35 mV at ss
(device table, VSB = 0 against VSB = A): not yet the room the dense pairs need.

`make op` checks the chosen point at 0.5, 1 and 2 mA (the coupling network scales up
with the tail above 1 mA): worst margins +71 / +54 / +60 mV (0.5 mA, tt / ss / ff),
+72 / +55 / +59 (1 mA), +77 / +61 / +63 (2 mA); the binding device is the latching
pair's clocked tail in hold at ss.

**One way.** `fascil.sizing` returns one `StagePlan` (`fascil/sizing/plan.py`) holding
every number a stage needs: devices (W, L, fingers), the load (W, L, segments, R), the
bias (reference, ratio, V_bias), the levels, the clock drive with its network, the metal
widths and cuts its branch current needs, and the wiring budget. The schematic writers
(`fascil/sim/stage_net.py`) and the cells read the plan; the catalogue cells' plans come
from `fascil/sizing/catalogue.py` with their drawn finger widths and tail counts.

## Corners

| corner | MOS | resistors | VDD | T |
|---|---|---|---|---|
| tt | mos_tt | res_typ | 1.20 V | 27 C |
| ss | mos_ss | res_wcs | 1.08 V | 125 C |
| ff | mos_ff | res_bcs | 1.32 V | -40 C |

ss is the slow corner that every report keeps. Its resistor section is the
high-sheet one because that section costs the most headroom.

## Inputs and definitions

`size_cml(i_tail, v_sw, gain, res_type)` returns a frozen `CmlSizes`:

* **I_tail** = 2 I0 is the tail current, and I0 is the current in each
  branch at balance.
* **V_sw** = 2 I0 R = I_tail R is the single-ended logic swing (output high
  minus output low), so the differential output swings between +V_sw and
  -V_sw.
* **gain** is the differential small-signal DC gain at balance,
  |A_v| = gm (R || r_ds).
* **res_type** is `"rppd"` or `"rsil"`.

All widths and lengths are in µm. A `MosSize` has `w` (total), `l` and `ng`
fingers, with finger width `wf = w/ng` ≤ 2.5 µm on the 5 nm grid. A
`ResSize` has `w`, `l` (per segment), `segments` in series, and `r` at
tt/27 C.

The result also carries:

* `vbias`;
* the data and clock levels: `v_data_high/low`, `vcm_data`,
  `v_clk_high/low` and `vcm_clk`;
* the mirror reference: `m_ref`, `i_ref` and `r_ref`;
* the table estimates that the method used.

## Device table (`make nmos-table`)

The table sweeps VGS of a 4 µm wide device (2 fingers of 2 µm) at each
corner and resamples the result onto 28 log-spaced densities, from 0.1 µA/µm
up to the density at VGS = VDD of that corner. It covers three sets:

* switching devices: L = 0.13 µm, VDS = 0.40 V, with VSB = 0 and VSB = 0.5 V;
* current sources: L = 0.26 µm, VDS = 0.30 V, VSB = 0. This set is optional;
  the default tail uses the L = 0.13 µm set.

Each row gives VGS, gm/ID, gds/W, C_gg/W, the fT proxy and VDSAT:

* C_gg is the PSP intrinsic `cgg` plus the overlap caps `cgsol + cgdol`.
* The fT proxy is gm / (2π C_gg), which equals PSP's `fug`.
* VDSAT is PSP's `vdss`.

The code interpolates in log(J) and linearly in VSB. A density outside the
characterised range raises `SizingError`. The file is 16 kB.

![gm/ID and fT vs current density](img/nmos_gmid_ft.png)

Values read from the table at L = 0.13 µm and VSB = 0:

* The fT proxy peaks at 62 GHz at 248 µA/µm (tt). At ss it peaks at 47 GHz
  (191 µA/µm) and at ff at 71 GHz (265 µA/µm).
* The characterised range at tt runs from 0.1 to 290 µA/µm. The upper limit
  comes from the VSB = 0.5 V set at VGS = 1.2 V.
* PSP's VDSAT does not fall below about 0.125 V at tt and about 0.147 V at
  ss, even at 0.1 µA/µm. This floor is what makes stacking hard at 1.2 V.

## The method (`fascil/sizing/method.py`)

The method follows Crain & Perrott as summarised in the power-model thesis,
§2.9.2 (`I0 = I_bias/2`, `V_sw = 2 I0 R`, and
`gm0(J) = (2|A_v|/V_sw) J + |A_v| gds0(J)`).

1. **Load resistor.** R = V_sw / I_tail. The geometry uses the kit's own
   model (source: `resistors_mod.lib` and `cornerRES.lib`; the constants and
   their origin are in `fascil/sizing/resistor.py`):

   R = rsh · l / (w + 2·dw) + 2 · rzspec / w

   | type | rsh (typ) | dw | rzspec |
   |---|---|---|---|
   | rppd | 260 Ω/sq | 0.006 µm | 35 Ω·µm |
   | rsil | 7 Ω/sq | 0.01 µm | 4.5 Ω·µm |

   `dw` enters twice because the subcircuit widens `w` by it and the r3_cmc
   card adds `xw` again. The formula includes the kit's temperature
   coefficients. `tests/test_sizing.py` simulates the kit subcircuit and
   requires agreement within 1 % at all three corners; it matches to the
   printed digit.

   Width choice: the narrowest width (0.5 µm and up, in 0.05 µm steps) whose
   segment is at least 0.5 µm long and whose sheet part is at least half of
   R. Resistors longer than 10 µm are split into series segments. If you
   pass a fixed `res_w` and the length falls below 0.5 µm, `SizingError`
   reports the minimum length.

2. **Switching-pair density.** At the balance point the gates sit at
   V_CM = VDD − V_sw/2 and the common source is solved with body effect. The
   method takes the largest J on the tt table for which

   gm/W(J) ≥ |A_v| · (2J/V_sw + gds/W(J))

   holds, i.e. the fastest (smallest) device that still meets the gain. If no
   density in the table meets the gain, or if every density meets it (the
   crossing lies above the table), `SizingError` says the current density is
   beyond the characterised range. Then W = I0 / J, split into fingers of at
   most 2.5 µm. The latching pair uses the same device as the sampling pair,
   as in the thesis.

3. **Swing limit from the supply (ss).** The gate of the conducting device
   sits at VDD, because its driver's output high is VDD. It carries I_tail at
   density 2J, so the common source is A = VDD − VGS(2J, VSB = A). Its drain
   is at VDD − V_sw,ss, where V_sw,ss includes the res_wcs sheet and the
   temperature coefficient at 125 C. The method requires

   VGS(2J) − V_sw,ss ≥ VDSAT + 50 mV.

   If this fails, the error reads "V_sw … is above what the supply allows"
   and gives the largest V_sw that would pass.

4. **Tail density.** J_tail is the largest density that meets two
   conditions:

   * (a) ss headroom: VDSAT,ss(J_tail) ≤ A_ss − 50 mV;
   * (b) the clock swing V_clk (default V_sw) must cut the clocked tail that
     is off down to 1 % of I_tail at tt and ss:
     VGS(J_tail) − VGS(J_tail/100) ≤ V_clk.

   At 125 C the subthreshold slope makes (b) the binding condition for the
   default request. W_tail = I_tail / J_tail.

5. **Bias.** V_bias = VGS(J_tail) at tt. It comes from a 1:4 mirror
   reference (W_tail/4, fed with I_tail/4 from an ideal reference current).
   A resistor r_ref sits between the reference's gate and drain, so the
   reference drain sits at the tail drain voltage expected at tt (0.501 V).
   Without it, at L = 0.13 µm the copy would be skewed by DIBL. When V_bias
   is already below that voltage, r_ref is `None` and the reference is a
   plain diode.

## Supply and headroom decision

**VDD stays at the nominal 1.2 V** (1.08 V at ss). The question is whether
the three-level SCFL latch of thesis Fig. 3.24 fits. That latch has a data
pair on a clock pair on a constant tail. `make op` answers in two ways, both
for the 1 mA, 0.30 V, gain 1.5 request.

**Sweep of the real three-level latch.** The three-level latch uses the same
pairs and tail, with a clock pair twice the tail width. Its clock high level
is swept at each corner and the best operating point is kept:

| corner | best clock high | worst VDS−VDSAT | tail current |
|---|---|---|---|
| tt | 0.855 V | +81 mV | 858 µA |
| ss | 0.795 V | **+2 mV** (clock +7 mV, tail +2 mV) | 796 µA |
| ff | 0.905 V | +156 mV | 922 µA |

At ss, the tail current of 796 µA is 15 % below the 938 µA that the
constant-tail buffer of the same variant carries at ss.

**Bound from the table.** At the chosen density, the conducting data device
puts the common source at 0.378 V at ss. The clock device and the tail each
need at least the 0.147 V VDSAT floor. That leaves **+83 mV for both margins
together**, even with unbounded widths. The bound against the switching
density:

| J = I0/W | fT proxy at I0 (tt) | common source (ss) | left for clock + tail margins |
|---|---|---|---|
| 5 µA/µm | 9.4 GHz | 0.478 V | +183 mV |
| 10 µA/µm | 14.6 GHz | 0.415 V | +120 mV |
| 14.15 µA/µm (chosen) | 18.1 GHz | 0.378 V | +83 mV |
| 20 µA/µm | 22.3 GHz | 0.336 V | +41 mV |
| 30 µA/µm | 28.2 GHz | 0.276 V | −18 mV |

So the three-level stack fits at ss only with switching densities of about
5 µA/µm or less (fT proxy under about 10 GHz), combined with very wide clock
and tail devices.

**Other remedies are weaker:**

* Level-shifting the clock does not help. The clock level does not move the
  data pair's common source, which is fixed by VDD − VGS.
* Source followers shift down by one VGS (0.6 V or more), which only makes
  the problem worse.
* A resistor tail replaces one VDSAT by an I·R drop of similar size, and its
  current then depends on the clock level and the corner.

**Decision: a clocked-tail latch.** The sampling pair (M1/M2) and the
latching pair (M3/M4) each get their own current-source transistor (M5/M6),
and the clock drives the gates of those tails. That leaves two levels under
the load: pair plus tail. The clock levels are:

* clock high = V_bias, the mirror's gate node, so the conducting tail copies
  the reference current;
* clock low = V_bias − V_clk.

Two consequences for the clock generator, which is not part of this issue:

* It must deliver those levels: CM 0.467 V and swing 0.30 V at tt for the
  default request.
* The tail current depends on the clock high level. A clock that is
  AC-coupled and biased from the mirror is the natural driver.

The CML buffer is a plain pair on a constant tail (gate at V_bias), with the
same devices.

**Levels.**

* Data inputs and outputs: high = VDD, low = VDD − V_sw (1.200 / 0.900 V,
  CM 1.050 V at tt). The latches drive each other directly, with no level
  shift.
* Clock: 0.617 / 0.317 V (CM 0.467 V) at tt, tracking V_bias at other
  corners.

## The catalogue cells' design point and figures (`make op`)

`reports/op_point.md` covers I_tail = 0.5, 1 and 2 mA with V_sw = 0.30 V,
gain 1.5 and rppd, plus a 1 mA rsil variant. The swing of 0.30 V is
single-ended (0.6 Vpp differential). It leaves about 0.1 V to the ss swing
limit; the table gives a maximum V_sw of 0.400 V at ss for this density. A
gain of 1.5 is in line with the thesis buffers (3.2 dB, about 1.45).

The 1 mA design:

| item | value |
|---|---|
| load | rppd w = 0.7 µm, l = 0.55 µm, 300.8 Ω (target 300 Ω) |
| switching and latching pairs (each) | W = 35.325 µm (15 × 2.355 µm), L = 0.13 µm |
| switching density | J = 14.15 µA/µm at balance (28.3 µA/µm conducting) |
| gm/ID | 11.32 /V |
| fT proxy | 18.1 GHz at I0, 27.3 GHz at I_tail |
| tail / clocked tails (each) | W = 45.315 µm (19 × 2.385 µm), L = 0.13 µm, J = 22.07 µA/µm |
| mirror reference | W = 11.35 µm (5 fingers), I_ref = 250.5 µA, r_ref rppd 0.5 × 0.635 µm = 462.5 Ω |
| V_bias | 0.617 V (tt) |

The 0.5 mA and 2 mA variants use the same densities, so their widths scale
with I_tail and R scales inversely: 600 Ω and 150 Ω.

Simulated results for the 1 mA design:

* **Swing (buffer, IN=1):**
  * tt: 0.299 V
  * ss: 0.281 V
  * ff: 0.309 V

  Latch track and hold states: 0.297–0.301 V at tt and 0.272–0.285 V at ss.
* **DC gain (buffer, at balance):**
  * tt: 1.49
  * ss: 1.33
  * ff: 1.60
* **Tail current with an ideal reference:** 1016 µA (tt), 938 µA (ss),
  1094 µA (ff). The common source, and with it the tail's VDS, tracks VDD;
  the reference's VDS does not. The resistor corner moves the other way, so
  the swing spread stays smaller than the current spread. `l_tail=0.26` is
  available (that set is in the table), but the default keeps
  L = 0.13 µm, the smallest device.
* **Off clocked tail at clock low:** 5.3 µA at tt, 11.7 µA at ss (1.2 %) and
  2.6 µA at ff.
* **Saturation margins (VDS − VDSAT) at ss:**

  | cell, state | conducting switch | tail |
  |---|---|---|
  | buffer | +180 mV | +175 mV |
  | latch, track | +177 mV | +175 mV |
  | latch, hold | +190 mV (latching device) | +170 mV |

  Worst must-saturate margin over all corners, variants and states: +97 mV
  (rsil variant at ss). Every must-saturate device is saturated.
* **Headroom at ss (buffer):**

  VDD 1.080 V → R drop 0.289 V → output low 0.791 V → M1 VDS 0.404 V →
  common source 0.387 V → tail VDS 0.387 V → 0.

**rppd rather than rsil.** rsil's +3100 ppm/K (kit tc1) and the res_wcs
sheet (7.98 vs 7 Ω/sq) raise its resistance by about 1.5× at ss. `size_cml(1e-3, 0.30, 1.5, "rsil")` is
therefore rejected (listed under "Rejected requests" in the report): at ss
the conducting switch would have 30 mV of margin,
and the maximum V_sw is 0.287 V. The rsil variant in the report, at
V_sw = 0.25 V, swings 0.247 V (tt), 0.342 V (ss) and 0.175 V (ff), against
0.281–0.309 V for rppd. rsil also needs 2 × 7.95 µm of poly. rppd
(+170 ppm/K) is the default.

## Clocked tails as drawn: finger count by simulation (`fascil/sizing/tailfit.py`)

The method sizes the tail from the gm/ID table, which is taken on 2 µm fingers. The
latch cells draw their whole row with one finger width, about 0.94 µm (the row must fit
six gate buses: `fascil.template.stage.FINGER_CAP`), while the clock-high level is V_bias, the
gate of the mirror reference whose fingers are about 2.3 µm wide. The kit's PSP card
has a strong narrow-width term: at V_bias a 0.94 µm finger carries about 0.83 of the
current per µm of a 2.3 µm one. The cells used to draw the sizing's tail width in whole
fingers (1 mA: 48 × 0.94 µm), and the latch then swung 0.20–0.22 V at tt and
0.14–0.18 V at ss (reports/extracted.md before this change).

**Decision: the clocked-tail finger count is sized by simulation at the drawn finger
width.** The alternative, a mirror reference with the tails' finger width, would give the
latches a V_bias of their own: the clock generator, the benches and every buffer share one
V_bias today, and the buffers' tails (2.2–2.4 µm fingers) already carry 0.97–1.00 of
I_tail at it. Keeping one V_bias and fitting the count leaves the bias system alone.

The fit (`make nmos-table` also writes `data/latch_tail_fit.csv`) runs the latch DC bench
of `make op` (data from a driver buffer, track then hold by continuation) on the latch as
drawn: the drawn switching and latching pairs and n tail fingers of the drawn width,
**clocked as a CML driver clocks it**: the clock is a CML buffer's output level-shifted
to the clocked-tail levels, so its high level sits below V_bias by that buffer's own
high-level drop (VDD minus a CML output's high level; the deck adds such a buffer and
subtracts its drop; it costs the 1 mA tail 3 % of its current at tt and 5.5 % at ss, table
below). The count is the smallest n for
which the drawn latch swings at least as much as the sized latch (the table's devices,
clock high = V_bias) **in both states, track and hold, at tt and at ss**. The fit is run
over a grid of tail currents (rppd 200–2000 µA, rsil 200–1030 µA); `tail_fingers`
interpolates k = n* wf / W_sized in I_tail and rounds up, so at a grid point (every
catalogue current is one) it returns the simulated count itself. k comes out between
1.33 and 1.39 over the grid.

Why these conditions. Hold: the sampling pair's tail is off but still leaks about 1 % of
I_tail into the held output, and at 125 °C the cross-coupled pair, not fully switched,
amplifies the loss: with the old count the 1 mA latch held 0.201 V at ss against 0.242 V
in track. The driver's clock: a count fitted at clock high = V_bias exactly (62 fingers
at 1 mA) left the extracted divider short of the required swing at ss in the functional
bench (docs/extraction.md), which, like a real clock buffer, delivers a clock high a few
mV below V_bias, while its extracted outputs settle more slowly than the schematic's. The figures (`make op`, reports/op_point.md,
"Clocked tails as drawn"):

| 1 mA rppd latch | tails | clock | I track tt / ss [µA] | swing track tt / ss [V] | swing hold tt / ss [V] |
|---|---|---|---|---|---|
| sized (table devices) | 19 × 2.39 µm | V_bias | 1015 / 937 | 0.301 / 0.296 | 0.297 / 0.285 |
| old width rule | 48 × 0.94 µm | V_bias | 837 / 761 | 0.249 / 0.242 | 0.230 / 0.201 |
| fit | 66 × 0.94 µm | V_bias | 1127 / 1019 | 0.329 / 0.315 | 0.333 / 0.315 |
| fit | 66 × 0.94 µm | CML driver | 1089 / 963 | 0.319 / 0.300 | 0.321 / 0.294 |

65 fingers miss by 0.0 mV, 66 pass by 3.6 mV (data/latch_tail_fit.csv; the binding
point is the ss track state). One count cannot give exactly I_tail at both corners: the
narrow-finger latch loses more current from tt to ss than the sized one (its switching
pair puts the tail's drain lower), and the driver's clock costs more at ss. With the
fitted count the conducting tail carries 1.09 I_tail at tt and 0.96 I_tail at ss when
clocked by a CML driver (the sized latch: 1.015 / 0.937 at V_bias), 1.13 / 1.02 at
V_bias exactly: the latches draw about 9 % more than I_tail at tt. Catalogue counts:
rppd 0.5 mA 33 × 0.94, 1 mA 66 × 0.94, 2 mA 130 × 0.95; rsil 1 mA 75 × 0.93 µm (with the
gain-1.3 pairs of the next section; 66 × 0.95 µm with the former gain-1.5 pairs). The rsil
rows of the table are fitted at the rsil latch gain: k = 1.53–1.55 (was 1.36–1.38); the
smaller pairs run at twice the density and put the tails' drain lower.

`tests/test_sizing.py` re-simulates the catalogue's 1 mA latch: the table's count passes,
one finger less fails, the old count falls short by more than 30 mV, and the conducting
tail (driver's clock) carries I_tail within ±10 % at tt and ss.

## rsil latch gain (`fascil.sizing.catalogue.LATCH_GAIN`)

The latch-family stages (`cml_dlatch`, `cml_dff`, `cml_div2`: sampling and latching pairs)
are sized with `LATCH_GAIN[res]`: 1.5 for rppd (= `GAIN`), **1.3 for rsil**. The buffers
keep 1.5 for both loads (`cml_buf_1000u_rsil` is unchanged): a chain of buffers must
restore levels, and the buffer bench requires a gain above 1 at every corner.

**Why.** The method's relation (thesis §2.9.2, V_sw = 2 I0 R, gm0(J) = (2|A_v|/V_sw) J +
|A_v| gds0(J)) ties the pair's density to gain / swing. At the rsil swing of 0.25 V,
gain 1.5 needs gm/I_D ≥ 2 × 1.5 / 0.25 = 12 /V plus the gds term: the method lands at
J = 7.26 µA/µm (gm/I_D 13.75 /V), 69 µm pairs (73 × 0.95 µm drawn), twice the rppd pairs
(0.30 V: 14.15 µA/µm, 35 µm). With those pairs the extracted rsil latch and
divider reached only 0.246 / 0.251 V at ss 0.45 T after a rising clock edge at 1 GHz
against the required 0.323 V (reports/settling.md before this change): the outputs carried
83–100 fF (latch) of wiring and drain capacitance, the D inputs 69 µm of gate, and rsil is
1.44 × its tt value at ss, where the DC gain of these pairs is far above 1.5 anyway (DC
swing 0.340–0.380 V). The settle-diag bounds (pairs of a gain-1.3 request, shorter wiring,
no Q-QN coupling: 0.326 / 0.327 V) pointed at the pair size.

**Sizes at 1 mA** (`size_cml(1e-3, 0.25, 1.3, "rsil")`, `fascil.sizing.catalogue.plan(1e-3, "rsil",
"latch")`): J = 13.13 µA/µm, gm/I_D = 11.57 /V, table gain 1.301; pair W 38.08 µm
sized, drawn 41 × 0.93 µm = 38.13 µm each (0.55 × the gain-1.5 pair); the sizing's tail
(45.41 µm) and V_bias (0.617 V at tt) do not change, only the mirror reference's
VDS-matching resistor (194 → 428 Ω; not part of the cells); clocked tails fitted at the new
pairs (previous section) 75 × 0.93 µm = 69.75 µm; loads unchanged (rsil 1 × 31.2 µm, 4
segments, 250 Ω at tt). The dlatch row shrinks from 424 to 314 fingers (cell 246.72 →
190.56 µm wide), the dff's and the divider's from 848 to 628 (493.44 → 381.60 µm and
495.84 → 383.52 µm); the output nets' extracted capacitance falls from 100 / 83 fF to
65 / 53 fF (dlatch Q / QN), Q-QN coupling 30 → 20 fF.

**The requirement is unchanged.** The functional bench's required swing is the worst DC
swing of reports/op_point.md's rsil variant (`make op`: buffer and latch of the gain-1.5
request, 0.340 V at ss, 0.245 V at tt) less 5 %: 0.323 V (ss), 0.233 V (tt). That variant
stays at gain 1.5.

**Measured, extracted (kpex CC, pre_layout=0) functional bench of tests/test_cml_extracted.py**
(smallest swing at the samples 0.45 T after a rising / a falling CK edge; required 0.323 V
ss, 0.233 V tt):

| cell, latch gain | tails | corner | after rise [V] | after fall [V] | CK->Q [ps] | I [mA] | Q / QN [fF] |
|---|---|---|---|---|---|---|---|
| dlatch, 1.5 (before) | 66 × 0.95 | ss | 0.246 | 0.359 | 148 | 1.014 | 100 / 83 |
| div2, 1.5 (before) | 66 × 0.95 | ss | 0.251 | 0.338 | 185 | 2.029 | 173 / 149 |
| dlatch, 1.3 (catalogue) | 75 × 0.93 | tt | 0.295 | 0.287 | 118 | 1.217 | 65 / 53 |
| dlatch, 1.3 (catalogue) | 75 × 0.93 | ss | **0.337** | 0.375 | 112 | 1.070 | 65 / 53 |
| div2, 1.3 (catalogue) | 75 × 0.93 | tt | 0.288 | 0.280 | 103 | 2.423 | 119 / 103 |
| div2, 1.3 (catalogue) | 75 × 0.93 | ss | **0.352** | 0.361 | 132 | 2.139 | 119 / 103 |
| dff, 1.3 (catalogue) | 75 × 0.93 | tt | 0.298 | 0.284 | 85 | 2.430 | 65 / 58 |
| dff, 1.3 (catalogue) | 75 × 0.93 | ss | 0.393 | 0.370 | 107 | 2.151 | 65 / 58 |

Trials (layouts drawn by `cml.cml_dlatch` with the gain and tail count set by hand,
exported from Python, same kpex and bench): gain 1.3 with the old 66 tails: 0.309 V at ss
after rise (fails: the smaller pairs' lower common source costs tail current, hence the
refit); gain 1.2 (30 × 0.95 µm pairs, 80 tails): 0.364 / 0.300 V at ss / tt, CK->Q 128 ps
at ss, 1.14 / 1.30 mA. 1.3 is kept: it passes with the smallest change and keeps more loop
gain for the hold state at ff (below); 1.2 would leave 41 mV of margin at ss instead of
14 mV. Further down the hold suffers: the divider with the pairs of a gain-1.1 request on
the gain-1.3 tails falls to 0.317 V after a falling edge at ss (reports/settling.md,
`pair x0.56`).

**DC states** (the make-op latch bench of `tailfit.latch_ops`, clock from a CML driver for
the drawn latches; swing track / hold [V]):

| latch | tt | ss | ff |
|---|---|---|---|
| sized, gain 1.5 (table devices) | 0.248 / 0.245 | 0.346 / 0.340 | 0.175 / 0.161 |
| drawn, gain 1.5, 66 tails | 0.268 / 0.270 | 0.349 / 0.346 | 0.195 / 0.200 |
| sized, gain 1.3 | 0.238 / 0.231 | 0.343 / 0.340 | 0.158 / **0.075** |
| drawn, gain 1.3, 75 tails (catalogue) | 0.261 / 0.275 | 0.344 / 0.348 | 0.181 / 0.177 |
| sized, gain 1.2 | 0.225 / 0.207 | 0.334 / 0.336 | 0.146 / **0.010** |
| drawn, gain 1.2, 80 tails | 0.253 / 0.277 | 0.337 / 0.351 | 0.173 / 0.160 |

**Limits of the choice.** rsil is 0.7 × its tt value at ff: the table-sized gain-1.3
latch's cross-coupled pair then has a loop gain below 1 and holds only 0.075 V at ff. The
drawn latch holds 0.177 V at ff because its fitted tail carries more than I_tail (the fit
is bound at ss); the ff corner is not part of the functional bench and its transient hold
is not measured. The drawn rsil latches draw 1.22 mA per latch at tt and 1.07 mA at ss in
the functional bench (the rppd latch 1.08 / 0.97 mA). The margin in clock rate is small:
at ss the dlatch still passes the bench (its required swing) at a 957.6 ps period and fails
at 917 ps, i.e. about 1.04 GHz; the divider 1.14 GHz, the dff 1.54 GHz (reports/datasheet.md,
max rate). Other views of the same layout (a partial `make pex-report` run, stopped for
time; reports/extracted.md is not regenerated): with pre_layout=1 on the extracted
devices (the layout's gate capacitance counted twice, docs/extraction.md) the dlatch
reaches 0.319 V at ss and fails, the divider 0.333 V and the dff 0.370 V pass; in RC
(kpex's single-point VSS port, pessimistic) the dlatch passes, 0.296 / 0.326 V at tt / ss
(run alone: in the stopped report run its RC benches returned no data), while the dff
falls to 0.213 V at tt, as the rppd latch family does in RC. A lower gain is an rsil-only remedy:
the rppd cells with pairs of a gain-1.3 request fail the hold swing at ss
(reports/settling.md, `pair x0.60` rows: 0.21 V).

## Current limits (electromigration) of the cells' branch-current paths

A current-mode cell carries its tail current continuously, so every element of a branch
path is sized from that DC current with the kit's figures. They are in
`fascil/tech` (`EM_METAL`, `EM_CUT`, `metal_imax_ma`, `metal_width_for`, `cuts_for`),
typed in from the kit's process specification
(`$PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf`, Rev. 1.2, section 2.15
"Maximum Current Densities", DC, 11 years at 105 °C):

| layer | limit |
|---|---|
| Metal1 | 0.36 mA for w = 0.16–0.36 µm, 1 mA/µm above |
| Metal2–Metal5 | 0.6 mA for w = 0.2–0.3 µm, 2 mA/µm above |
| Cont | 0.3 mA per contact |
| Via1–Via4 | 0.4 mA per cut |
| TopVia1 / TopVia2 | 1.4 / 10 mA per cut |
| TopMetal1 / TopMetal2 | 15 / 16 mA/µm |

The kit's tech LEF (`DCCURRENTDENSITY AVERAGE`) repeats the wide-metal and via figures
(checked by a test) but not the narrow-line caps nor the contact figure; the load heads
used to assume the Via1 figure (0.4 mA) for a contact.

What the cells draw now (`fascil/cells/cml.py`), per branch carrying I_tail:

* **Load heads**: 0.3 mA per contact. Upright rppd loads get wider (1 mA: 1.0 → 1.32 µm,
  four contacts; 2 mA: 2.0 → 2.34 µm; the length follows for the same R); folded rsil
  loads, whose width the fold's height bounds, get a second contact row per head
  (`resload.plan(rows=2)`, 6 contacts at w = 1 µm), so the rsil range stays 200–1030 µA.
* **Output stub and drop**: the output head's Metal1 runs out to a drop beside the load
  (no longer over it), so the drain buses may pass above the VDD heads; stub height and
  drop width from the Metal1 figure (1 mA: 1.0 µm; 2 mA: 2.0 µm).
* **Drop to drain bus**: a row of ⌈I_tail / 0.4 mA⌉ Via1 cuts (1 mA: 3, 2 mA: 5), plus
  Via2 where the bus is doubled on Metal3.
* **Drain and source buses**: Metal2 of the width the current needs (0.5 µm at 1 mA,
  0.2 µm up to 0.6 mA). Where three such buses do not fit under the cell's top (2 mA), each
  is doubled on Metal3 at half the width (0.5 µm Metal2 + 0.5 µm Metal3, Via2 on every
  strap's Via1). The latch's two source buses share one level (they lie side by side
  along the row); the top bus's vias sit low enough to keep the ring's Metal1 space.
* **VSS**: the tails' source columns go down on Metal2 straps (Via1 at both ends) to the
  ring's bottom side, which is joined to the VSS rail; each carries I_tail over the
  tail's source columns (tens of µA). They no longer go up to the ring's top side, whose
  0.26 µm Metal1 (0.36 mA) carried the whole tail current to the ring's sides.
* **VDD straps**: as wide as the load (≥ I_tail at 1 mA/µm); folded rsil: the fold's
  link width.

Each cell's generator keeps a ledger of these elements (current, layer, drawn width or
number of cuts, and where to probe it); `tests/test_cml_cells.py` checks every entry
against the figures and measures the built layout (make cells) at the probe.

Not sized by the cells: the supply rails. Each cell draws only its in-cell rail half
(Metal1, 0.30 µm: 0.36 mA; the shared 0.60 µm rail: 0.6 mA), and a row of current-mode
cells draws several mA along it. The rails carry a cell's current only as far as the
power grid's next tap; the grid (`fascil/block/pdn.tcl`, which today taps the Metal1
rails only at the ends of the rows) has to tap them within that budget. This is left
open for the block flow.

## Tests of the speed sizing (`tests/test_speed.py`, about 15 s)

* Every design point's plans follow its densities and swing at 0.5, 1 and 2 mA; bad
  points (a density outside the table, a swing at VDD_ss, an unknown load or clock
  kind) are refused naming the limit.
* The schematic writers: the clocked tail's gate on CK and source on VSS, the stacked
  clock pair on a tail at V_bias, the wiring budget on every node, the MIM size.
* The saturation gate of `make op`: 50.0 mV passes, 49.9 mV fails, one corner failing
  while the others pass (tt, then ff) is named; the chosen point re-simulated at ss
  passes with the committed margin, a point with denser pairs and tails (25 / 35 uA/um)
  is caught.
* The chosen point's committed fmax still divides and its first failing frequency still
  fails (tt, ss, with the library's clock driver), with the committed supply current;
  the buffer delay at tt is the committed one.

## The clock driver of a drawn divider (`fascil/sim/divclock.py`)

`fascil.sizing.points.clock_drive(latch, dp)` sizes design point `dp`'s clock driver
(by default the chosen point's) for any latch plan, from its tail current, clocked
tails, pair devices and load type; `plans()` builds its own latch's driver with it.
`fascil.sim.divclock` clocks any divider netlist with the ports VDD VSS VB CK CKN Q QN
(a re-sized `cml_div2`, schematic or extracted) with the driver sized for the plan the
cell is drawn from (`fascil.sizing.catalogue.plan(i_tail, res, "latch")`): fmax and the
input sensitivity by the speed study's searches, judged as the speed study's dividers
are. The method is in the module docstring.

Tests (`tests/test_divclock.py`, about 10 s):

* `clock_drive` of every point's own latch is the driver `plans()` gives it (0.5, 1,
  2 mA, rppd and rsil), and the 1 mA drivers are those the speed study ran with; the
  driver of a catalogue latch copies that latch's clocked tails and pair in its replica.
* The deck: the DUT's ports in the netlist's order, the clock network, the clock
  buffer fed by the data buffer, one thread; netlists with other ports are refused.
* The searches on a stand-in point: the fmax bracket within 2 %, the sensitivity on
  the grid frequencies up to fmax, the same with one and two jobs.
* The schematic cml_div2_1000u at tt divides at 2 GHz and not at 10 GHz (fmax 4.93
  GHz); at 2 GHz a required swing 1 mV above the swing it reached fails, 1 mV below
  passes.

## Tests (`tests/test_sizing.py`, about 5 s)

* **Kit resistor model:** the rppd/rsil formula matches the kit subcircuit
  at tt, ss and ff.
* **Table spot check:** the CSV matches a fresh simulation.
* **Rules and the gain relation:** device and resistor rules hold, and the
  gain relation holds at the chosen density.
* **Round trip:** for every report variant, the simulated tt swing (buffer
  and both latch states) is within 10 % of V_sw, and the simulated tt gain
  is within 10 % of the request.
* **Bad requests raise errors that name the limit:**
  * swing above the ss supply limit, and swing at or above VDD;
  * rsil at 0.3 V;
  * density below or above the characterised range;
  * resistor shorter than 0.5 µm or narrower than 0.5 µm;
  * unknown resistor type.
* **Op-point check:** all 12 default operating points (two cells, both
  states, three corners) are saturated where required, and the latch holds
  Q in the hold state.
* **Clocked tails as drawn:** the table's tail count for the 1 mA latch passes the
  fit criterion, one finger less fails (above).
* **Negative control:** loads 2.5× too long push the switch into triode at
  ss, and the check must flag it.

## Not covered here

* Layout parasitics; this is pre-layout sizing (`pre_layout=1`).
* Transient speed.
* Mismatch.
* The clock level generator and the bias reference current source, which is
  ideal in the decks.
