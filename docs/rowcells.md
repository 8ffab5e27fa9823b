# CMOS row cells (issue 7)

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

PCells (registered by `fascil/cmos/pcells.py`): `inv(drive=1|4)`, `buf(drive=1|4)`,
`tiehi`, `tielo`, `tap`, `fill(sites=1|2|4|8)`.  Verilog models in `verilog/`.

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
* Liberty tables 5 × 5 with finite positive values; OpenSTA (`sta`) reads each `.lib`,
  links `tests/cases/rowcells_sta.v` (every cell: the test checks each instance linked
  to its Liberty cell) and reports the path buf_x1 → inv_x1 → inv_x4 → buf_x4 with a
  finite arrival (tie, tap and fill cells have no timing arc).  The routed block is
  timed too (`docs/block.md`).
* `make row-cells-report` → `reports/row_cells.md`: area, input capacitance, delay at
  slew 0.1 ns / load 5 fF (x1) or 20 fF (x4) and leakage of our cells against the kit's
  (sg13g2_inv_1/4, buf_1/4, tiehi/lo, fill_1…8) from the two typ Liberty files
  (`fascil/views/libcompare.py`); tested to regenerate identically.

## Views

* `make lef-rowcells` → `lef/fascil_rowcells.lef` (`fascil/views/lef.py rowcells`;
  `make lef` writes it and the current-mode blocks' `lef/fascil_cml.lef`): SITE
  FascilSite (CORE, 0.48 × 7.56, SYMMETRY Y) and one MACRO per cell from its GDS read with
  klayout.db: a pin is the Metal1/Metal2 connected (through Via1) to the pin text's shape;
  OBS is the rest of Metal1/Metal2; SIZE from prBoundary; CLASS CORE / CORE TIEHIGH /
  CORE TIELOW / CORE WELLTAP / CORE SPACER.
* `make char-rowcells` → `lib/fascil_rowcells_tt.lib` (tt, 1.20 V, 27 °C) and
  `lib/fascil_rowcells_ss.lib` (ss, 1.08 V, 125 °C) (`fascil/sim/char_rowcells.py`,
  about 1–2 minutes on 12 cores): kpex 2.5D (mode CC) netlists of each cell between taps
  (the Liberty header names the netlist used per cell; a failed extraction stops the
  run with an error, never falls back to the schematic — tested with a failing kpex),
  ngspice benches over input slew (0.01 … 0.6 ns, 20–80 %) × load
  (0.5 … 30 fF for x1, 2 … 120 fF for x4): cell_rise/fall, rise/fall_transition,
  internal power (cycle supply energy − C·V², half per edge), input capacitance
  (charge over a swing / VDD), leakage per input state; max_transition /
  max_capacitance = the table edges. Tie cells are checked to hold their level.

| at slew 0.1 ns, load 5 fF | tt rise / fall | ss rise / fall |
|---|---|---|
| inv_x1 | 64.6 / 61.1 ps | 84.2 / 80.0 ps |
| buf_x1 | 95.2 / 98.9 ps | 131.2 / 136.6 ps |
