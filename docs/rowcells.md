# CMOS row cells

Tapless CMOS cells on the Fascil template (`docs/template.md`): height 7.56 µm, site
`FascilSite` 0.48 µm, VSS/VDD rails (inside halves, 0.30 µm) on Metal1, NWell from
y = 3.78 to the top across the full width, taps only in the tap cell (like the kit's
library).  Layout generated shape by shape by `fascil/cmos/rowcells.py` (no kit cell,
no generator library); every number comes from `fascil.tech` / `fascil.template`.

| cell | sites | circuit (cdl/) | pins |
|---|---|---|---|
| `fascil_inv_x1` | 4 | N 0.74/0.13, P 1.12/0.13 | A (Metal1), Y (Metal2 track) |
| `fascil_inv_x4` | 5 | N 2.96 (2 fingers), P 4.48 (2 fingers) | A, Y |
| `fascil_buf_x1` | 5 | two x1 inverters | A, X |
| `fascil_buf_x4` | 6 | x2 stage (1 finger 1.48/2.24) + x4 stage (2 fingers) | A, X |
| `fascil_tiehi` | 4 | diode NMOS holds the PMOS gate low; PMOS ties H to VDD | H |
| `fascil_tielo` | 4 | diode PMOS holds the NMOS gate high; NMOS ties L to VSS | L |
| `fascil_tap` | 3 | ptap (pSD) joined to VSS along the bottom, ntap strip joined to VDD in the NWell band | VDD, VSS |
| `fascil_fill{1,2,4,8}` | 1, 2, 4, 8 | rails and NWell only | VDD, VSS |
| `fascil_dlatch_x1` | 11 | D-latch, transparent while CLK is high: 14 devices, N 0.74/0.13, P 1.00/0.13 (see below) | D, CLK (Metal1), Q (Metal2 track) |
| `fascil_dff_x1` | 15 | D flip-flop, positive edge: two latches of the D-latch's style, 22 devices, N 0.74/0.13, P 1.00/0.13 (see below) | D, CLK (Metal1), Q (Metal2 track) |

PCells (registered by `fascil/cmos/pcells.py`): `inv(drive=1|4)`, `buf(drive=1|4)`,
`tiehi`, `tielo`, `tap`, `fill(sites=1|2|4|8)`, `dlatch(drive=1)`, `dff(drive=1)`.  Verilog models in `verilog/`.

## Layout scheme

* One diffusion strip per device type: NMOS from y = 0.36 (half the Activ space from the
  row edge) upward, PMOS from y = 7.10 downward (its pSD encloses the gates by the
  0.30 µm gate-implant rule and still keeps half the pSD space, 0.155, from the top
  edge, so flipped rows never make pSD slivers). Strip ends keep 0.335 µm from the
  side edges (pSD half-space + pSD enclosure of Activ), so the cells abut each other
  and the current-mode cells (whose ring pSD keeps the same 0.155).
* Source/drain columns at the contacted pitch 0.51 µm (contact + 2 × Cnt–gate space +
  L). Supply columns: a Metal1 strap into the rail. Signal columns: a 0.21 µm strap
  (Via1 enclosure) kept the wide-metal space (0.22) from the rails, a Via1 at the
  contact nearest the gap, and one vertical Metal2 line per signal net.
* The output's Metal2 line lies on an inner track x = k · 0.48 (the cell width and the
  strip position are chosen so the output column is within 0.145 µm of a track;
  a short Metal1 pad carries the via onto the track). That Metal2 is the output pin.
* Gates are vertical poly fingers from NMOS to PMOS. Each gate net has a *level* in the
  gap on a Metal1 track (y = k · 0.42, two tracks apart): poly pad + contact, a poly bar
  over its fingers, and Metal1 — the input pin, or a line to the Via1 of its driving
  column (buffer internal node, tie-cell diode).

## The D-latch `fascil_dlatch_x1`

Circuit (`cdl/fascil_dlatch_x1.cdl`, thesis Figure 3.25: two inverters and two
transmission gates), transparent while CLK is high, holding while CLK is low:

    CLK -> CLKN (clock inverter, inside the cell)     D -> Dn (input inverter)
    TG1: Dn - X, on while CLK is high (NMOS gate CLK, PMOS gate CLKN)
    X -> XB (I1), XB -> fb (I2), TG2: fb - X, on while CLK is low (NMOS CLKN, PMOS CLK)
    X -> Q (I3, output inverter): Q = D while transparent

Decisions: **Q only, buffered** (I3 drives the load, so the storage loop X/XB never
sees it; no QN — a second output would either load the loop or cost two more devices,
and nothing in the project asks for it; the kit's `sg13g2_dlhq_1` is Q-only too).
**D through an input inverter**: D is then a gate input like every other row-cell
input (Liberty input capacitance, no kick-back from the storage node into the D net),
and Q = not X = D needs no further inversion.  14 devices, all N 0.74/0.13 and
P 1.00/0.13.

**P/N sizing for a mid-supply trip.**  In SG13G2 the lv PMOS is nearly as strong as
the NMOS: the thesis' P/N = 2 puts the trip above VDD/2.  `make latch-trip`
(`fascil.sim.char_rowcells --trip`, ngspice DC sweep of one inverter, 1 mV steps):

| wn / wp (um) | P/N | trip tt (V, % of 1.2 V) | trip ss (V, % of 1.08 V) |
|---|---|---|---|
| 0.74 / 0.74 | 1.00 | 0.5841 (48.7 %) | 0.5264 (48.7 %) |
| 0.74 / 0.9 | 1.22 | 0.5943 (49.5 %) | 0.5353 (49.6 %) |
| 0.74 / 0.95 | 1.28 | 0.5971 (49.8 %) | 0.5377 (49.8 %) |
| 0.74 / 1 | 1.35 | 0.5997 (50.0 %) | 0.5400 (50.0 %) |
| 0.74 / 1.05 | 1.42 | 0.6022 (50.2 %) | 0.5422 (50.2 %) |
| 0.74 / 1.12 | 1.51 | 0.6055 (50.5 %) | 0.5450 (50.5 %) |
| 0.74 / 1.48 | 2.00 | 0.6195 (51.6 %) | 0.5571 (51.6 %) |

P/N = 1.00/0.74 = 1.35 switches at 0.5997 V at tt (VDD/2 = 0.600 V) and at 50.0 % of
VDD at ss too; the test suite re-simulates the tt point (within 5 mV of VDD/2) and
checks the CDL's widths against the generator's.

**Layout** (11 sites, 5.28 × 7.56 µm; generator `RowSpec` extended, the other cells
unchanged — their LEF is byte-identical): one strip with one diffusion break
(`BREAK`: the Activ ends, the columns keep the contacted pitch, Activ space 0.21):

    Q |X| VSS |X| XB  (break)  VSS |XB| fb |CLKN/CLK| X |CLK/CLKN| Dn |D| VSS |CLK| CLKN

A transmission gate is a *split gate* `(NMOS net, PMOS net)`: two poly fingers at one
x, the NMOS one ending at its net's level, the PMOS one starting at its net's level
above it.  The gate levels are given explicitly (`stack`, bottom to top, two Metal1
tracks apart): CLKN, CLK, CLKN, X, XB + D.  CLK's level joins the PMOS finger of TG2
and the NMOS finger of TG1 with one poly bar (and the clock inverter's finger by
Metal1); CLKN sits on two levels, below and above CLK, both reaching its Metal2 line;
XB and D share the top level side by side (the generator refuses overlapping nets on
a level, split gates whose PMOS level is not above the NMOS one, and more).  Q is the
Metal2 on the track x = 0.48; D's Metal1 pin reaches over the VSS column beside it
(`pin_access`), where no Metal2 runs, so that a router's Via1 lands clear of the Dn
and CLKN lines; CLK's Metal1 line crosses that column anyway.

**Liberty** (`make char-rowcells`, same kpex netlist and benches as the other cells):
`latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }`, `function : "IQ"`;
D -> Q (combinational, positive unate, measured transparent: CLK held high) and
CLK -> Q (rising_edge, non unate: D set while opaque, CLK rises), both 5 × 5 slew ×
load; setup_falling / hold_falling on D against CLK, rise and fall constraints over
CLK slew × D slew (0.01, 0.1, 0.6 ns), each by bisection to 1 ps.  **Criterion**
(10 % of VDD): setup = the latest D edge (50 %) before CLK's falling 50 % point whose
new value Q reaches within 10 % of the rail and still holds 1 ns before the end of the
3 ns window; hold = the earliest D edge after the falling CLK (negative: before it)
that never moves the held Q by 10 % of VDD or more.  Pin caps from the sources'
charge; internal power of Q per edge for D and CLK, of CLK edges that leave Q alone
and of D edges while opaque (`when : "!CLK"`), a full cycle split evenly; leakage in
six states (`when` over D, CLK, Q) from one transient that closes the latch into each
held state.  Constraint trials run with a 2 ps step (pass/fail on the settled Q; the
D and CLK edges are PWL breakpoints), the delay benches with 0.5 ps.

From the committed Liberty files (`make char-rowcells`; figures at slew 0.1 ns and
5 fF, constraints at CLK slew = D slew = 0.1 ns; read with `fascil.views.libcompare`,
the tt row is also in `reports/row_cells.md` next to the kit's `sg13g2_dlhq_1`):

| corner | D->Q rise / fall | CLK->Q rise / fall | setup D rise / fall | hold D rise / fall | C_D / C_CLK | leakage |
|---|---|---|---|---|---|---|
| tt (1.20 V, 27 °C) | 149.6 / 176.6 ps | 135.5 / 176.5 ps | 151.4 / 123.1 ps | −117.2 / −96.7 ps | 4.25 / 7.60 fF | 0.318 nW |
| ss (1.08 V, 125 °C) | 218.8 / 259.3 ps | 196.0 / 259.3 ps | 202.2 / 173.8 ps | −157.2 / −132.8 ps | 4.07 / 7.32 fF | 1.710 nW |
| ff (1.32 V, −40 °C) | 109.6 / 123.1 ps | 100.6 / 123.6 ps | 118.2 / 88.9 ps | −87.9 / −69.3 ps | 4.45 / 7.90 fF | 0.518 nW |

CLK drives three gates (clock inverter, TG1's NMOS, TG2's PMOS), hence its 7.6 fF
against the kit's 2.3 fF (the kit buffers its GATE input); the kit's cell also has a
min_pulse_width on GATE, ours has none yet.

OpenSTA (`tests/cases/rowcells_sta.*`) times din -> u7/D against the falling clk with
the library setup time and a path through u7/Q to lq, at each corner (tt, ss, ff);
the routed block (`tests/cases/block.v`, `make block`) holds one latch (D = n1,
CLK = input `en`; `en` has no clock in the block's constraints, so the block's setup
and hold checks do not cover the latch — `rowcells_sta` does).

## The flip-flop `fascil_dff_x1`

Circuit (`cdl/fascil_dff_x1.cdl`, written by hand): a positive-edge master-slave D
flip-flop of **two latches of the D-latch's style** (transmission gates with inverter
feedback, every device N 0.74/0.13, P 1.00/0.13, so the inverters trip at mid-supply as
the latch's do), one clock inverter, D through an input inverter, Q buffered:

    CLK -> CLKN (clock inverter)                      D -> Dn (input inverter)
    master, transparent while CLK is low:
      TG1m: Dn - X1 (NMOS gate CLKN, PMOS gate CLK);  X1 -> X1B (I1);  X1B -> fb1 (I2)
      TG2m: fb1 - X1 (NMOS CLK, PMOS CLKN): closes the master's loop while CLK is high
    slave, transparent while CLK is high:
      TG1s: X1B - X2 (NMOS CLK, PMOS CLKN);  X2 -> X2B (I3);  X2B -> fb2 (I4)
      TG2s: fb2 - X2 (NMOS CLKN, PMOS CLK): closes the slave's loop while CLK is low
    X2B -> Q (I5, output inverter): Q = X2 = X1B = D of the last rising CLK edge

22 devices.  Decisions: **transmission-gate latches, not clocked inverters**: the
generator already draws transmission gates as split gates, the latch's sizing and trip
point carry over unchanged, and the five gate levels of the latch suffice.  **The
slave is driven by X1B**, the output of the master's forward inverter I1 (a driven
node, not the storage node X1, which a transmission gate alone holds), and its value
is already D, so **Q is taken from X2B through I5**: the output never loads either
storage loop, and Q = D without another inversion.  **One clock inverter inside**:
CLK drives five gates (the clock inverter, TG1m's and TG2s's PMOS, TG2m's and TG1s's
NMOS).  Right after the rising CLK edge, until CLKN has fallen (one inverter delay),
TG1m's NMOS still conducts while TG1s already does; a new D would have to pass the
input inverter, TG1m, I1 and TG1s in that time to race through.  That race is what the
hold time measures (negative at every corner, see below: D may change before the edge).
No reset, no QN (nothing in the project asks for them; the kit's closest cell,
`sg13g2_dfrbpq_1`, is Q-only too, with an active-low reset).

**Layout** (15 sites, 7.20 × 7.56 µm, the same generator and rules as the latch; no
kit cell): one strip with one diffusion break,

    Q |X2B| VSS |X2| X2B  (break)  VSS |X2B| fb2 |CLKN/CLK| X2 |CLK/CLKN| X1B |X1| VSS
      |X1B| fb1 |CLK/CLKN| X1 |CLKN/CLK| Dn |D| VSS |CLK| CLKN

the slave on the left (I5 and I3 share a VSS column, I4 starts after the break), the
master and the clock inverter on the right.  The gate levels are the latch's five,
bottom to top: CLKN, CLK, CLKN (the four split gates: the NMOS finger of a
(CLKN, CLK) gate ends at the lower CLKN level, that of a (CLK, CLKN) gate at the CLK
level, whose one Metal1 line joins all five CLK gates), then X2B and X1B side by side,
then X2, X1 and D side by side.  Q is the Metal2 on the track x = 0.48; D's Metal1 pin
reaches over the VSS column beside it (no Metal2 there), as the latch's does.

**Liberty** (`make char-rowcells`, same kpex netlist flow and benches as the latch,
`fascil/sim/char_rowcells.py`, `FLOPS`): `ff (IQ, IQN) { next_state : "D";
clocked_on : "CLK"; }`, Q `function : "IQ"`; one arc CLK -> Q (rising_edge,
non unate, 5 × 5 slew × load: a set-up clock pulse stores D = 0, D rises while CLK is
low, CLK rises, Q rises; then CLK falls, D falls, CLK rises, Q falls; Q is checked not
to move before each edge); setup_rising / hold_rising on D against CLK, rise and fall
constraints over CLK slew × D slew (0.01, 0.1, 0.6 ns), each by bisection to 1 ps.
**Criterion**: the latch's (10 % of VDD), with a **push-out bound on setup**.  A set-up
pulse stores the old D, CLK rises at 4 ns and stays high; setup = the latest D edge
(50 %) before CLK's rising 50 % point whose new value Q reaches within 10 % of the rail,
still holds 1 ns before the end of the 3 ns window, **and** crosses 50 % no more than
10 % later (`PUSHOUT`) than with D settled 1.5 ns ahead; hold = the earliest D edge
after the edge (negative: before it) that never moves Q off the old value by 10 % of
VDD.  Why the bound: with the latch's level criterion alone, a flip-flop's setup and
hold meet at one point — measured at tt in a first run, setup + hold = 1 ps (the
bisection's step) at all nine table points, e.g. 92.8 / −91.8 ps (D rising, slews
0.1 ns), where the CLK -> Q delay grows without bound (the master resolving a
half-captured value).  With the bound the same point gives 108.4 / −91.8 ps: a capture
window of 16.6 ps and a CLK -> Q at most 10 % slower than the table's.  Pin caps from the sources' charge (D:
toggling while CLK is low, the master following it; CLK: its edges in the CLK -> Q
bench); internal power of Q per CLK -> Q edge, of CLK edges that leave Q alone and of
D edges while CLK is low (`when : "!CLK"`), a full cycle split evenly; leakage in the
eight D / CLK / Q states from one transient.  No D -> Q arc (the cell has none).

From the committed Liberty files (figures at slew 0.1 ns and 5 fF, constraints at
CLK slew = D slew = 0.1 ns, read with `fascil.views.libcompare`; the tt row is also in
`reports/row_cells.md` next to the kit's `sg13g2_dfrbpq_1`):

| corner | CLK->Q rise / fall | setup D rise / fall | hold D rise / fall | C_D / C_CLK | leakage |
|---|---|---|---|---|---|
| tt (1.20 V, 27 °C) | 220.8 / 171.4 ps | 108.4 / 167.0 ps | −91.8 / −149.4 ps | 4.26 / 11.03 fF | 0.468 nW |
| ss (1.08 V, 125 °C) | 327.7 / 251.3 ps | 168.0 / 232.4 ps | −140.6 / −203.1 ps | 4.08 / 10.66 fF | 2.610 nW |
| ff (1.32 V, −40 °C) | 155.4 / 122.5 ps | 73.2 / 124.0 ps | −63.5 / −109.4 ps | 4.46 / 11.44 fF | 0.790 nW |

CLK -> Q rises slower than it falls: a rising X2 passes TG1s's NMOS first and its
PMOS only once CLKN has fallen.  CLK drives five gates, hence its 11 fF against the
kit's 2.8 fF.  The capture window (setup + hold) is
16.6 / 17.6 ps at tt (D rising / falling, slews 0.1 ns).  `make arc-check`
re-simulates the CLK -> Q arc on a fresh extraction: 220.8 / 171.4 ps at tt,
327.7 / 251.3 ps at ss and 155.4 / 122.5 ps at ff, equal to the files' values to
0.1 ps (`reports/arc_check.md`).

OpenSTA (`tests/cases/rowcells_sta.*`) times din -> u9/D against the rising clk with
the library setup and hold times and the path u9/CLK -> u9/Q -> fq, at each corner;
the routed block (`tests/cases/block.v`, `make block`) clocks one flip-flop from its
`clk` input (`docs/block.md`).

## Checks (`tests/test_rowcells.py`, `tests/test_rowcells_views.py`)

* kit DRC (`run_drc.py --no_density`, no rule skipped): the tap cell and fill2/4/8 alone;
  every other cell between two tap cells (`tap | cell | tap`); the abutment row (all
  cells side by side, taps at both ends, and the row flipped about x at y = 2 × 7.56 above
  it, alternate cells mirrored about y). Alone, a tapless cell with devices only fails
  the latch-up rules LU.a/LU.b (no tap within 20 µm) and fill1 only NW.a (0.48 µm wide
  NWell) — both by design; they are therefore checked between taps, as the issue asks.
* kit LVS (`run_lvs.py --run_mode=deep`) of each cell with devices against its CDL:
  the cell flattened between two tap cells (taps hold no devices) under its own name,
  because a tapless cell's PWell/NWell reach VSS/VDD only through a tap.
* template geometry per cell (width on the site grid, rails, NWell edge, output pin on
  an inner Metal2 track), the cells are 7.56 µm tall (no kit cell is), PCells registered.
* LEF regenerated from the layout equals `lef/fascil_rowcells.lef` byte for byte.
* Liberty, for each of the three files (tt, ss, ff): tables 5 × 5 with finite positive
  values; the header's corner, models, VDD and temperature are `fascil.sim.ngspice`'s
  for that corner; OpenSTA (`sta`) reads each `.lib` with no warning or error,
  links `tests/cases/rowcells_sta.v` (every cell: the test checks each instance linked
  to its Liberty cell) and reports the path buf_x1 → inv_x1 → inv_x4 → buf_x4 with a
  finite arrival (tie, tap and fill cells have no timing arc).  Across the files
  (`test_liberty_corners_order`): the same 28 delay/transition tables, and at every
  table point ff < tt < ss; inv_x1's delay at slew 0.1 ns / 5 fF at ff lies between
  50 % and 95 % of tt's.  The routed block is timed at the three corners, setup
  checked at ss and hold at ff (`docs/block.md`).
* Liberty arc re-simulated (`make arc-check`, `fascil/verify/arccheck.py`, in `make test`
  through `tests/test_gate_views.py`): each cell with an arc is extracted again from
  this build's layout and its cell_rise / cell_fall at slew 0.1 ns and the middle load
  simulated at tt, ss and ff, each within 10 % of its own file (re-simulated / Liberty
  within 0.90 .. 1.10, both ends included; the flip-flop's arc is CLK -> Q, by its own
  bench `dff_clk_q`); the ss arc must be slower and the ff arc faster than the tt arc
  (simulated and in the tables); a copy of the tt, the ss and the ff file with
  inv_x1's delay halved must fail, and 11 % slow or fast fails.  `make arc-check`
  writes `reports/arc_check.md` (per cell and corner: Liberty value, re-simulated value,
  ratio, verdict), which the spec's `rowcell.arc_resim` reads.
* the latch: its CDL's device widths are the generator's and an inverter of them trips
  within 5 mV of VDD/2 at tt; the CDL simulated in ngspice latches (transparent, holds
  against D toggling, takes D again); the generator's strip has the CDL's devices; bad
  split gates / shared levels / pin reach are refused; the Liberty latch group, its
  arcs and 3 × 3 constraints (setup + hold > 0 everywhere); OpenSTA times din → u7/D
  (time borrowing against the falling clk, library setup and hold) and u7/Q → lq;
  the Verilog model passes `tests/cases/fascil_dlatch_tb.v` (Icarus); the block
  netlist uses every logic row cell.
* the flip-flop: its CDL has 22 devices of the latch's widths and the generator's
  strip draws exactly them (gate and source/drain nets per device, four split gates,
  one break, 15 sites); the CDL simulated in ngspice takes D at each rising CLK edge
  only (D toggling while CLK is high or low never reaches Q); drive 2 is refused; the
  Liberty ff group, its single CLK -> Q arc and 3 × 3 setup_rising / hold_rising
  constraints (setup + hold > 0 everywhere), eight leakage states; OpenSTA times
  din → u9/D against the rising clk (library setup and hold) and u9/CLK → u9/Q → fq;
  the Verilog model passes `tests/cases/fascil_dff_tb.v` (Icarus); DRC between taps,
  in the abutment row and LVS as every other cell (the parametrisations run over all
  cells).
* `make row-cells-report` → `reports/row_cells.md`: area, input capacitance, delay at
  slew 0.1 ns / load 5 fF (x1) or 20 fF (x4) and leakage of our cells against the kit's
  (sg13g2_inv_1/4, buf_1/4, tiehi/lo, fill_1…8, dlhq_1 with its own latch table,
  dfrbpq_1 with its own flip-flop table) from
  the two typ Liberty files
  (`fascil/views/libcompare.py`); tested to regenerate identically.

## Views

* `make lef-rowcells` → `lef/fascil_rowcells.lef` (`fascil/views/lef.py rowcells`;
  `make lef` writes it and the current-mode blocks' `lef/fascil_cml.lef`): SITE
  FascilSite (CORE, 0.48 × 7.56, SYMMETRY Y) and one MACRO per cell from its GDS read with
  klayout.db: a pin is the Metal1/Metal2 connected (through Via1) to the pin text's shape;
  OBS is the rest of Metal1/Metal2; SIZE from prBoundary; CLASS CORE / CORE TIEHIGH /
  CORE TIELOW / CORE WELLTAP / CORE SPACER.
* `make char-rowcells` → `lib/fascil_rowcells_tt.lib` (tt: mos_tt, res_typ, 1.20 V, 27 °C),
  `lib/fascil_rowcells_ss.lib` (ss: mos_ss, res_wcs, 1.08 V, 125 °C) and
  `lib/fascil_rowcells_ff.lib` (ff: mos_ff, res_bcs, 1.32 V, −40 °C), one file per corner
  of `fascil.sim.ngspice.CORNERS` by the same code (`fascil/sim/char_rowcells.py`,
  `LIB_CORNERS`; `make char-rowcells ROWCELL_CORNERS=ff` rewrites one file alone).
  The three corners take 23 minutes with `JOBS=2` (about 8 per corner, most of it the
  latch's setup/hold bisections); that run rewrote the tt and ss files byte for byte.
  With the flip-flop, `JOBS=3`: tt 15.5 min, ss and ff 27.6 min together; every other
  cell's part of all three files came out byte for byte as before (the files differ
  only by the flip-flop's cell and its netlist line in the header).
  The ss file is the one setup is checked against, the ff file hold: kpex 2.5D (mode CC) netlists of each cell between taps
  (the Liberty header names the netlist used per cell; a failed extraction stops the
  run with an error, never falls back to the schematic — tested with a failing kpex),
  ngspice benches over input slew (0.01 … 0.6 ns, 20–80 %) × load
  (0.5 … 30 fF for x1, 2 … 120 fF for x4): cell_rise/fall, rise/fall_transition,
  internal power (cycle supply energy − C·V², half per edge), input capacitance
  (charge over a swing / VDD), leakage per input state; max_transition /
  max_capacitance = the table edges. Tie cells are checked to hold their level.

| at slew 0.1 ns, load 5 fF | ff rise / fall | tt rise / fall | ss rise / fall |
|---|---|---|---|
| inv_x1 | 47.0 / 46.5 ps | 64.6 / 61.1 ps | 84.2 / 80.0 ps |
| buf_x1 | 70.1 / 71.3 ps | 95.2 / 98.9 ps | 131.2 / 136.6 ps |
