# The Fascil cell template

Every number here is a constant in `fascil/template/__init__.py` (the one place in
code); values that follow from a kit rule are computed there from the PDKMaster tech
object (`fascil/tech`), so this page quotes them but the code never retypes them.
Coordinates in µm, origin at the cell's lower-left corner.

![empty current-mode template cell, 8 sites](img/template.png)

*`make figures` redraws this picture with `klayout -zz` from the `frame` PCell
(8 sites = 3.84 µm wide).*

## Rows and sites

| item | value | reason |
|---|---|---|
| cell height | **7.56** | 18 horizontal tracks of 0.42 µm (tech LEF Metal1/3/5 pitch, offset 0), so horizontal tracks line up in every row; twice the kit's 3.78 µm row |
| site width | **0.48** (`FascilSite`) | the tech LEF Metal2/4 pitch (vertical, offset 0): vertical tracks fall on site edges |
| cell width | integer number of sites | checked by `template.check_width()` |
| orientation | rows alternate by flipping about x (VSS meets VSS, VDD meets VDD); cells may also be mirrored about y (LEF `SYMMETRY X Y`) | what OpenROAD does with rows; the abutment array exercises all four orientations |

## Supply rails (Metal1)

| rail | where | width |
|---|---|---|
| VSS | centred on the bottom edge, y = 0 | **0.60** (0.30 inside each of the two rows that share it) |
| VDD | centred on the top edge, y = 7.56 | **0.60** |

The kit's rails are 0.44 µm; ours are wider because a current-mode cell draws its full
tail current (0.5–2 mA) continuously, not only when it switches. Each cell draws only
its in-cell half (0 … 0.30 and 7.26 … 7.56); the pin shape is that half. A rail ≥ 0.30
µm wide is "wide metal" for Metal1 (space 0.22 µm instead of 0.18 µm), which the cells'
own Metal1 keeps from it.

## NWell: the CMOS half

| item | value | reason |
|---|---|---|
| NWell edge | **y = 3.78** (half height) in every cell with a CMOS part: row cells and the CMOS half of mixed cells (converters); NWell from there to the top edge, across the full width | the upper half holds the PMOS, the lower half the NMOS; all such cells abut with one continuous NWell, and flipped rows (VDD to VDD) merge their bands across the shared rail |
| ntap strip (cells with NWell and no tap cell) | n+ Activ y = 6.95 … 7.25, 0.335 from the left/right edges, contacts to a Metal1 strip joined to the VDD rail | Activ 0.31 µm inside the NWell (`Activ.min_well_enclosure`), below the rail (`draw_nwell_band`) |
| current-mode cells | **no NWell** | their whole height inside the ptap ring is p-substrate for pairs, tails, mirrors and loads; a row cell's NWell ending at the shared edge stays 0.335 µm from the ring's p+ Activ, more than the 0.31 µm `Activ.min_substrate_enclosure` needs, so a current-mode cell and a row cell abut side by side in one row (tested: every row cell next to every current-mode cell, both sides, with a tap cell beside it, is DRC clean) |

An earlier draft gave current-mode cells the NWell band too; it left only 2.1 µm of
height for the NMOS rows inside the ring, less than one wired row of fingers needs
(finger + gate buses below + source/drain buses above, about W + 3.4 µm with
`fascil/primitives/mosrow.py`). Without it the inside is 5.7 µm tall.

**What this costs: current-mode cells and row cells do not share stacked rows.** When
two stacked rows (flipped, VDD to VDD) hold row cells whose NWell bands end at
different x beside current-mode cells, the merged NWell forms a staircase; the kit deck
generates nBuLay from NWell (shrunk 1.495 µm, grown 0.495 µm) and flags the notch of
that staircase (NBL.b, seen in the abutment array at a 0.08 µm offset). A block
therefore places current-mode cells in rows (or regions) of their own, or keeps a row
of fill/tap-only row cells between them and CMOS rows; the abutment array checks
current-mode cells stacked among themselves and mixed rows one row at a time. Two ways
out were tried and measured: an NWell strip along the VDD edge of current-mode cells
(0.31 µm: below NW.a alone; 0.62 µm: the same staircase one level up) and row-cell
NWell reaching 0.31 µm past the VDD edge (the same NBL.b notch). A current-mode cell
with the full NWell half needs a denser wiring scheme than `mosrow` (source/drain buses
over the diffusion, gate buses on Metal3): left for a later release.

## Bias track (Metal3)

| item | value | reason |
|---|---|---|
| net / pin | `VB`, Metal3 pin shape with text | |
| y | **1.68** (Metal3 track 4: 4 × 0.42) | on a tech-LEF track, in the substrate half where the tail and mirror gates sit |
| width | **0.20** (`Metal3.min_width`) | a gate bias carries no DC current; one track wide so the router keeps tracks 3 and 5 |
| extent | full cell width, edge to edge | abutted cells chain the bias without routing |

## CMOS outputs (Metal2)

Vertical Metal2 tracks at x = k × 0.48 (tech LEF pitch 0.48, offset 0), k = 1 … n−1
inside a cell of n sites (the edge tracks are shared between neighbours and left
empty); width 0.20 (`Metal2.min_width`). `template.metal2_tracks(width)` lists them.

## Edge keep-out

Every shape except the rails, the NWell band and the bias track keeps half its layer's
spacing rule from the cell's left and right edges, so any two cells abut:

| layer | keep-out |
|---|---|
| Activ | 0.105 (½ × 0.21) |
| GatPoly | 0.09 (½ × 0.18) |
| Metal1 | 0.09 (½ × 0.18; 0.11 beside Metal1 ≥ 0.30 µm wide) |
| Metal2, Metal3 | 0.105 |
| pSD | 0.155 (½ × 0.31) |

## The ptap ring (current-mode cells)

| item | value | reason |
|---|---|---|
| ring | closed loop of p+ Activ (pSD) with a row of contacts and Metal1, tied to VSS, drawn by `guardring.draw_ring` (contacts keep Cnt.b at the corners) | every current-mode cell is ringed by ptap to ground |
| Activ width | **0.30** | one contact (0.16) plus the Activ enclosure of Cont (0.07) on each side |
| Metal1 width | **0.26** | contact plus 0.05 end enclosure; kept below 0.30 µm so the 0.18 µm (not 0.22 µm) Metal1 space applies between the rings of two abutted cells |
| outer edge inset | **0.335** from the left, right and bottom edges | the pSD around the ring (0.18 µm implant enclosure) then stays 0.155 µm (half the pSD space) inside the cell: any neighbour, ring or row cell, abuts without a pSD or Activ conflict |
| top of the ring | Activ **y = 7.06** | the ring's Metal1 (top at 7.04) keeps the 0.22 µm wide-metal space (M1.e) from the VDD rail (7.26) |
| inside, free for devices | Activ from y = 0.845 to 6.55 (ring + Activ space 0.21) | |
| join to VSS | the bottom side's Metal1 is joined to the VSS rail | |
| supply crossings | where a cell's load takes VDD up to the rail in Metal1, the top side keeps its Activ but leaves out contacts and Metal1 over the strap's width plus the wide-metal space (`draw_ring(top_gaps=...)`) | a Metal1 VDD strap as wide as the load carries its current; Via1 onto the 0.30 µm in-cell rail half cannot keep the Via1/Metal2 spaces to a flipped row's vias |
| narrowest frame | 5 sites (2.40 µm) | two ring sides, their inset, and between them two pSD enclosures plus the pSD space (rule pSD.b); the `frame` PCell refuses fewer, naming the rule |

**Two abutted current-mode cells do not merge their ring sides:** each keeps its own
side, 0.67 µm apart Activ-to-Activ, and they share the VSS rail (which both rings join). Sharing a single ring side across the edge would save about
0.6 µm per abutment, but would force every row cell to keep its n+ Activ clear of a
ptap in the neighbour; the inset ring lets row cells and current-mode cells abut in
any order. Latch-up rule LU.b (every n+ Activ within 20 µm of a pSD tie) is met by
construction, since no device inside the ring of a 7.56 µm cell is more than 3 µm from it.

## Mixed cells: a current-mode part and a CMOS part (the converters)

The CML/CMOS converters (`cmos2cml`, `cml2cmos_da`, `cml2cmos_sb`,
`fascil/cells/conv.py`, `docs/converters.md`) hold current-steering devices and CMOS
gates in one cell. Each part is drawn as if it were a cell of its own, and the two meet
the way a current-mode cell and a row cell abut:

| item | value | reason |
|---|---|---|
| parts | a **current-mode part** and a **CMOS part** side by side, each a whole number of sites wide, meeting at a site edge | the meeting edge is then the abutment of a current-mode cell and a row cell, which the template already keeps DRC clean (ring p+ Activ 0.335 µm from the edge, NWell ending at it) |
| current-mode part | the template's ptap ring to VSS (inset 0.335, top at 7.06, bottom joined to the VSS rail) around the pair, the tail and the loads; **no NWell inside the ring** | as in every current-mode cell: the ring ties the substrate under the current-steering devices and keeps the CMOS switching away from them (the thesis rings its full-custom parts with substrate contacts, 3.5.4) |
| CMOS part | NWell from **y = 3.78** to the top edge over the part's whole width, reaching the cell's side edge; NMOS below, PMOS above, drawn by the row-cell strip generator (`fascil/cmos/rowcells.py`) | the rule of every cell with a CMOS part; a row cell abutted on that side continues the NWell |
| ntap | a vertical n+ bar (0.30 µm Activ, contacts, Metal1 into the VDD rail) 0.335 µm from the CMOS part's outer edge, y = 4.09 … 7.25, in a 2-site section of its own | the strip's PMOS reach up to y = 7.10 (as in the row cells), so the horizontal ntap strip (6.95 … 7.25) has no room; with the bar and the ring a mixed cell carries its own taps and needs no tap cell |
| one-sided fingers | the strip may hold PMOS fingers with no NMOS below them (`RowSpec` gates `(None, net)`): the converters' PMOS current-mirror load | the mirror has no NMOS partner; the NMOS diffusion is cut there |
| order | `cmos2cml`: CMOS part left (input A), ring right; `cml2cmos_*`: ring left, CMOS part right (output OUT) | signals run left to right |
| links between the parts | over the ring's side in Metal2 (a drain bus run on to the strip's Metal2 line) or Metal3 (horizontal, Via2 at both ends; tracks 7 and 8, y = 2.94 / 3.36, or a drain bus's own y) | the ring is Activ and Metal1 only; Metal3 crosses the strip's vertical Metal2 lines |
| bias | the VB Metal3 track over the full width, also where the circuit does not use it (`cml2cmos_sb`) | abutted cells chain the bias without routing |
| CMOS output | the output's Metal2 line on a track x = k × 0.48 is the pin | as in the row cells |
| LEF | CLASS BLOCK with the current-mode cells (`lef/fascil_cml.lef`) | a mixed cell is no row cell: it is not on the row cells' tap pattern and carries a ring |

**Placement.** A mixed cell abuts current-mode cells, row cells and other mixed cells
side by side in one row, in any order and orientation. Like row cells it is **not
stacked** (flipped rows, VDD to VDD) with current-mode cells: its NWell ends inside the
cell, and the merged NWell of two stacked rows would make the staircase the kit's
nBuLay generation flags (NBL, above). The abutment array therefore places mixed cells
in its single rows (`fascil_abut_rows<k>`, alternating orientation): on both sides of
every current-mode cell and of every tapless row cell (tap cells beyond), beside every
mixed cell in both orders, and beside the tap cell (`fascil/verify/arrays.py`,
`Entry.mixed` in `fascil/catalog.py`).

**What it costs.** The lower half under the PMOS mirror stays empty (about 1.3 µm of
width), and the ntap section takes 2 sites; a CMOS part as a plain row cell beside a
current-mode cell would need a tap cell instead (3 sites) and two cells for one
function.

## Checks

`make test` builds the `frame` PCell at 5 and 8 sites, places them in the abutment
array (`fascil_abut`: every ordered pair of cells side by side in a normal row and in a
flipped, alternately mirrored row, plus rows of 4 of each) and runs the kit DRC
(`run_drc.py --no_density`, no rule skipped) on every cell and on the array;
`tests/test_template.py` checks the drawn rails, bias track and ring against these
numbers and the tech LEF's tracks, and the abutment of a frame with NWell-band neighbours.
