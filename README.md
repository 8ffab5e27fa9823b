# Fascil — FAst SCfl Interface Library

KLayout PCells for current-mode (SCFL/CML) primitives and cells on IHP SG13G2, the
CML/CMOS converters and the CMOS row cells around them. Geometry is generated with
PDKMaster + c4m-pdk-ihpsg13g2 and wrapped as KLayout PCells; every cell is checked with
the kit's own DRC and LVS decks.

## The two commands

```sh
make          # set up everything (three venvs) and build every cell into build/
make test     # set up, build, and run the test suite (kit DRC/LVS included) — what CI runs
```

`.ci/run` calls `make test`. Needs a machine of the `chip` kind: KLayout, ngspice,
the IHP kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), `/opt/eda/bin/python` for
the kit's `run_drc.py`/`run_lvs.py`, Python 3.11, `/usr/bin/python3` (3.13) and
Python 3.12 (pyenv). Nothing else is installed by hand: `make setup` creates

| venv | interpreter | holds | used for |
|---|---|---|---|
| `.venvs/py311` | python3.11 | `requirements-py311.txt`: PDKMaster, c4m-flexcell, c4m-pdk-ihpsg13g2, pdkmaster-io-klayout, klayout (module), pytest | the package, drivers, tests |
| `.venvs/py313` | /usr/bin/python3 (3.13) | `requirements-klayout.txt`: the same PDKMaster packages | inside the `klayout` application, via `KLAYOUT_PYTHONPATH` (klayout ignores `PYTHONPATH`) |
| `.venvs/py312` | Python 3.12 | `requirements-pex.txt`: klayout-pex | parasitic extraction (`kpex`) |

All versions are pinned. Every package the mission names is served by PyPI here; none
was replaced.

## What is in the library

| cells | where | checks |
|---|---|---|
| current-mode: `cml_buf` (0.5, 1, 2 mA), `cml_dlatch`, `cml_dff` (1 mA), `cml_div2` (0.5, 1, 2 mA), rppd loads; rsil variants `cml_buf_1000u_rsil`, `cml_dlatch_1000u_rsil`, `cml_dff_1000u_rsil`, `cml_div2_1000u_rsil` (the rsil latch family's pairs are sized for gain 1.3, `fascil.cells.cml.LATCH_GAIN`: docs/sizing.md "rsil latch gain", `reports/settling.md`); `cml_demux12` (1:2 DEMUX, 0.5 mA, rppd) | `fascil/cells/cml.py`, `fascil/cells/demux.py`; sizes from `fascil/sizing` (latch clocked tails fitted by simulation: `fascil/sizing/tailfit.py`); `reports/cells.md` | kit DRC alone and in the abutment array, kit LVS against `cdl/cml_*.cdl`, Verilog models `verilog/cml_*.v`, LEF blocks `lef/fascil_cml.lef`, extracted functional benches at tt/ss (`reports/extracted.md`), divider sweep `reports/divider.md`, DEMUX eye `reports/demux_eye.md` |
| clock control (issue 9): `cml_div2_iq` (divider with its 0/90 degree outputs), `cml_phase` (phase shifter), `cml_xor` (EXOR bit rotator), `cml_sel` (2:1 selector), `cml_replica_bias` (drives VB so the buffers' swing holds across corners) | `fascil/cells/clkctl.py`, `fascil/cells/replica_bias.py`; `reports/clock_control.md`, `reports/replica_bias.md` | as the current-mode cells above, plus `tests/test_clkctl.py` |
| row cells: `fascil_inv_x1/x4`, `fascil_buf_x1/x4`, `fascil_dlatch_x1` (D-latch), `fascil_dff_x1` (positive-edge D flip-flop), `fascil_tiehi/tielo`, `fascil_tap`, `fascil_fill1/2/4/8` | `fascil/cmos/`; `docs/rowcells.md` | kit DRC between tap cells and in rows, kit LVS, LEF `lef/fascil_rowcells.lef`, Liberty `lib/fascil_rowcells_{tt,ss,ff}.lib` (typical, slow 1.08 V 125 °C, fast 1.32 V −40 °C) read by OpenSTA, arc re-simulation at tt and ff, OpenROAD block (`make block`, clocked flip-flop, setup checked at ss, hold at ff), `reports/row_cells.md` against the kit's cells |
| CML/CMOS converters (mixed cells): `cmos2cml_500u`, `cml2cmos_da` (differential amplifier + inverters), `cml2cmos_sb` (self-biased) | `fascil/cells/conv.py`; `docs/converters.md`; template: `docs/template.md` "Mixed cells" | kit DRC alone and in the array's single rows, kit LVS against `cdl/`, Verilog models, LEF blocks in `lef/fascil_cml.lef`, extracted functional benches (tt/ss), `reports/converters.md` |
| primitives: `diffpair`, `resload`, `pmosload`, `mirror`, `guardring` | `fascil/primitives/`; `docs/pcells.md` | 60+ parameter sets, kit DRC and LVS each |

The template (7.56 µm rows, 0.48 µm site, rails, bias track, NWell, ptap ring) is in
`docs/template.md`, the sizing method in `docs/sizing.md`.

## Other targets

| target | does |
|---|---|
| `make cells` | builds every catalogue cell (`fascil/catalog.py`) through the KLayout PCell library into `build/gds/`, the driver self-test layouts into `build/cases/`, and the abutment array `build/gds/fascil_abut.gds` |
| `make drc` | kit DRC (`run_drc.py --no_density`, no rule skipped) on every built cell and the array, in parallel (`JOBS=`), a line per cell and a table |
| `make lvs` | kit LVS (`run_lvs.py --run_mode=deep`) of every built cell against its hand-written CDL in `cdl/` |
| `make figures` | redraws `docs/img/template.png` and one picture per PCell |
| `make pcell-doc` | rewrites `docs/pcells.md` from the PCell registry |
| `make cells-report` | rewrites `reports/cells.md` (size, devices, current, power of the current-mode cells) |
| `make lef-rowcells` / `make char-rowcells` | regenerate the row cells' LEF / Liberty at tt, ss and ff (kpex + ngspice, minutes per corner; `ROWCELL_CORNERS=ff` rewrites one corner's file alone) |
| `make lef` / `make lef-cml` / `make lib` / `make rowcells` | all LEF / the current-mode LEF blocks `lef/fascil_cml.lef` / the row cells' Liberty (as `make char-rowcells`) / builds the cells |
| `make block` / `make test-block` | OpenROAD block `tests/cases/block.v` on our SITE (own floorplan, tracks and PDN Tcl in `fascil/block/`): place, taps, fill, route, timing at tt/ss/ff against the block clock `clk` (setup checked at ss, hold at ff; the flip-flop's D checks and output path at each corner), merged GDS, kit DRC and LVS |
| `make row-cells-report` | `reports/row_cells.md`: our row cells against the kit's (area, input capacitance, delay, leakage at typ) |
| `make latch-trip` | the row latch's trip point (P/N ratio check) |
| `make pex` / `make functional` / `make pex-report` (`make pex-report-again`: the report from the last run's extraction and waveforms, nothing re-simulated) / `make test-pex` | kpex extraction of every cell into `build/pex/` / extracted functional benches (tt, ss) / `reports/extracted.md` (extracted vs schematic) / the extraction tests alone (`docs/extraction.md`) |
| `make settle-diag` | latch family at ss: the functional bench on extracted netlists and on copies without wiring C / Q-QN coupling / with smaller pairs, `reports/settling.md` (`docs/extraction.md`) |
| `make char-div` / `make char-div-report` / `make test-div` | the divider sweep (fmax, self-oscillation, sensitivity curve, extracted and schematic, tt/ss; ~90 min with JOBS=2) -> `reports/divider.md` + `reports/img/divider_sensitivity.png` / the report again / the divider tests |
| `make tail-fit` | the clocked-tail finger fit alone -> `data/latch_tail_fit.csv` (`TAILFIT_RES=rsil`: one load type's rows; `make nmos-table` runs it too) |
| `make cml-limits` | builds the current-mode cells at both ends of their tail-current range (rppd 200-2000 uA, rsil 200-1030 uA), kit DRC on each, and checks that the first values outside are refused |
| `make xor` / `make lef-check` / `make arc-check` | the CI gate's checks alone (`mk/gate.mk`): no cell equal to a kit cell (XOR of Activ, GatPoly, Metal1), LEF pins on their layout shapes, one Liberty arc per row cell re-simulated within 10 % at tt and at ff (each against its own file, and faster at ff); `make test` also plants damage on copies in `build/ci/damage/` (`fascil/verify/damage.py`) and ends with the summary table (`make ci-summary` prints it again) |
| `make eye` / `make eye-report` | 2^7-1 PRBS eye sweep through the extracted `cml_demux12_500u` at tt and ss up to failure (`mk/eye.mk`, `fascil/sim/eye.py`; slow, not in `make test`) -> `reports/demux_eye.md` + one PNG per corner / the report again from `build/eye/` |
| `make char-conv` / `make test-conv` | the converter table `reports/converters.md` (delay, duty-cycle distortion, supply current; extracted, tt/ss, 0.1-1.25 GHz; about 1.5 min) / the converter tests alone |
| `make datasheet` / `make datasheet-report` / `make datasheet-check` | `reports/datasheet.md` + `reports/datasheet.csv` + `reports/datasheet_brackets.json`: per current-mode catalogue cell and corner (tt, ss) swing, supply current, power, delay, maximum rate (extracted) and area, and a divider of kit `sg13g2_dfrbp_1` flip-flops for comparison (`mk/datasheet.mk`, `fascil/sim/datasheet.py`; needs `make cells`; reuses `make char-div`'s fmax of the same layout, runs everything else it lacks; full searches from the start) / the files again from `build/datasheet/` / what `make test` does: every figure measured afresh, each rate search started at its committed bracket (the passing point must still pass, the failing one still fail), the three files written to `build/ci/datasheet/report/` and compared with `reports/` (any difference fails CI) |
| `make clock-control` / `make replica-bias` / `make test-clkctl` | the extracted chain divider -> phase shifter -> EXOR bit rotator at tt and ss (input clock `CLKCTL_FREQS`, default 2 and 3 GHz): the four phases and their phase error -> `reports/clock_control.md` (about 15 min) / buffer swing at tt/ss/ff with a fixed VB, the ideal-current mirror and the replica bias, loop start-up and VREF step -> `reports/replica_bias.md` (about 4 min) / the clock-control tests alone (`mk/clkctl.mk`) |
| `make clean` / `make distclean` | remove `build/` / also the venvs |

Targets from `mk/*.mk`: `make nmos-table` (sg13_lv_nmos gm/ID table) and `make op`
(DC operating-point report), described in `docs/sizing.md`.

## Using the PCells in KLayout

```sh
KLAYOUT_PYTHONPATH=$PWD/.venvs/py313/lib/python3.13/site-packages:$PWD \
  klayout -zz -r scripts/fascil_lib.py        # batch: registers and lists library "Fascil"
KLAYOUT_PYTHONPATH=... klayout -e -rm scripts/fascil_lib.py   # GUI: library "Fascil" in the cell browser
```

A PCell refuses a parameter below a rule with an error that names the parameter and
the rule, and draws nothing.

## Layout of the repository

| path | what |
|---|---|
| `fascil/tech` | kit facts from the c4m-pdk-ihpsg13g2 tech object; the PDKMaster ↔ SPICE device-name map (`sg13g2_lv_nmos` ↔ `sg13_lv_nmos`); corners; kit paths |
| `fascil/template` | the template's numbers (`docs/template.md`) and the drawing of its rails, NWell band, ptap ring and bias track |
| `fascil/layout` | PDKMaster drawing helpers (contacts meeting M1.d, taps, GDS export) |
| `fascil/primitives` | primitive PCells: `diffpair`, `resload`, `pmosload`, `mirror`, `guardring` (`docs/pcells.md`); `mosrow` draws wired rows of MOS fingers |
| `fascil/pcells` | PCell registry, the KLayout library wrapper, the `frame` (empty template) PCell, figures |
| `fascil/verify` | kit DRC and LVS drivers, abutment arrays and tap-cell wrapping, the `make drc`/`make lvs` runner |
| `fascil/cells` | current-mode cells assembled from `mosrow` rows and `resload` loads in the template |
| `fascil/cmos`, `fascil/views` | CMOS row cells; the LEF writer |
| `verilog/`, `lef/`, `lib/`, `reports/` | models, committed views, short generated reports |
| `fascil/sizing`, `fascil/sim` | sizing method and ngspice benches (`docs/sizing.md`) |
| `fascil/catalog.py` | the fixed cells `make cells` builds, with their LVS reference |
| `cdl/` | hand-written cell schematics (LVS references, never generated from layout) |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself |
| `docs/` | template, sizing and PCell documentation |

Generated files (GDS, reports of runs, extraction output, waveforms) go to `build/`,
which git ignores.
