# CML/CMOS converters

Three mixed cells in the 7.56 µm template (layout scheme: `docs/template.md`, "Mixed
cells"), generator `fascil/cells/conv.py`, hand CDL in `cdl/`, Verilog models in
`verilog/`, LEF blocks in `lef/fascil_cml.lef`. Sources: the thesis' SCFL-to-CMOS
interface ("High-Speed MOS ICs for a Signal Processor Input Interface ...", 3.5.1 Design of Buffers, Latches, and Logic Interface, Figure 3.26: buffers and level shifters, then a CMOS
inverter pair that "acts as a proper amplifier to convert the signal into real CMOS
levels") and the DEMUX architecture of the paper ("9.5 Gbit/s 20 Channel 1:8 DEMUX ...", II. Interface Architecture, Fig. 2/4).

| cell | PCell (parameters) | function | W × H (µm) | devices |
|---|---|---|---|---|
| `cmos2cml_500u` | `cmos2cml(i_tail_ua=200…2000, res="rppd")` | CMOS A → CML OUTP/OUTN (OUTP = A) | 24.48 × 7.56 | 2 inverters + the `cml_buf_500u` pair, tail, rppd loads |
| `cml2cmos_da` | `cml2cmos_da()` | CML INP/INN → CMOS OUT (OUT = INP) | 11.04 × 7.56 | differential amplifier (NMOS pair, tail on VB, PMOS mirror) + 2 inverters |
| `cml2cmos_sb` | `cml2cmos_sb()` | CML INP/INN → CMOS OUT (OUT = INP) | 12.48 × 7.56 | the same amplifier, self-biased (tail gate on the mirror's diode node) + 2 inverters |

Pins: VDD, VSS (Metal1 rails), VB (Metal3 bias track), A / INP / INN (Metal1), OUTP /
OUTN (Metal2 drain buses), OUT (Metal2 on a track).

## Circuits

**cmos2cml.** Two inverters (N 1.48 / P 2.0 µm, P/N 1.35: the trip point near VDD/2 as
in the row latch) make AN and AB = A. They drive the pair of a CML buffer **rail to
rail**: the pair, the tail (gate on VB) and the rppd loads are exactly `cml_buf_<I>u`'s
(the buffer's plan, `fascil.cells.cml.stage_plan`), so the output has the CML levels (VDD, VDD − I_tail R)
and the tail sees the VDS it was sized for (the pair's on-device, gate at VDD, puts the
common source where docs/sizing.md puts it). Driving both pair gates from inverters (one
inverter delay apart, but each gate edge through an inverter) rather than A directly
keeps the two output edges alike. The 0.5 mA catalogue variant keeps the pair (17.7 µm
per device) small enough for the inverters; its output drives a CML input of the 1 mA
design (the benches load it with one).

**cml2cmos_da.** NMOS pair M1/M2 (2.0 µm each) on a tail MT (2 × 2.0 µm) on VB, with a
PMOS current-mirror load MP1 (diode, node N1) / MP2 (2.0 µm each): a differential
amplifier with a single-ended output O1 that follows INP and swings most of the supply
(O1's low level is the pair's common source, not 0 V). Two inverters (N 0.74 / P 2.0
µm) restore CMOS levels and drive the load: O1 → O2 → OUT. This replaces the thesis'
source-follower level shifters (which need their own currents): the mirror load does
the differential-to-single-ended conversion and the level shift in one stage.

**cml2cmos_sb.** The same amplifier with the tail's gate on N1 (a self-biased
amplifier, after Bazes, JSSC 1991): N1 = VDD − V_SG(MP1) sets the tail current, which
sets N1, so the cell needs no bias (its VB track only passes through) and the tail
(4 × 2.0 µm) follows the PMOS across corners. When INP is low, M1 is off, N1 rises and
the tail pulls O1's low level further down than with a fixed tail.

## Layout

Current-mode part in a ptap ring (the pair and tail as one `mosrow` row, like
`cml_buf`; `cmos2cml` adds the upright rppd loads), CMOS part a row-cell strip
(`fascil/cmos/rowcells.py`: N 0.36 … from the VSS rail, P up to 7.10) under its own
NWell with an ntap bar. The mirror's PMOS fingers have no NMOS under them (one-sided
gates). Links: `cmos2cml` takes AB and AN from the strip's Metal2 lines over Metal3
(tracks 7 and 8) to Metal2 jumpers beside the pair's gate buses; the `cml2cmos` cells
run O1's drain bus (Metal2) straight on to the mirror's O1 line and N1 over Metal3.

## Checks (all in `make test`)

* kit DRC of each cell alone; the abutment array's single rows with mixed cells
  (`fascil_abut_rows37` … `39` in the current catalogue): every current-mode cell and
  every tapless row cell with a converter on both sides, every ordered pair of
  converters, the tap cell; kit LVS against the hand CDL; the XOR kit-likeness check;
  the LEF check;
* `tests/test_converters.py`: CDL sizes against the generator, the PCell's parameter
  errors, the template (one NWell box from 3.78 up reaching a side edge, none inside
  the ring, OUT on a Metal2 track), the table's measurement on synthetic waveforms,
  and each extracted converter following a 1.25 GHz square wave at tt (edges within a
  quarter period, |DCD| < 5 %);
* `tests/test_cml_extracted.py` (catalogue-driven): each extracted converter against
  its Verilog model at tt and ss on the functional bench of `fascil/sim/functional.py`
  (PRBS data, 1 ns bits): a CML output's |V(OUTP) − V(OUTN)| at least the required
  CML swing, a CMOS output within 10 % of VDD of its rail at every sample; the bench
  must also reject a netlist with INP/INN (cml2cmos_sb) or OUTP/OUTN (cmos2cml)
  crossed.

## Converter table (`make char-conv`)

`reports/converters.md`: delay of both output edges, duty-cycle distortion and supply
current at tt and ss, extracted, square-wave input from 0.1 GHz up to 1.25 GHz: the
thesis' 1:8 DEMUX runs its three 1:2 stages at 10, 5 and 2.5 Gbit/s with half-rate
clocks, and the SCFL-to-CMOS interface sits before the third stage, so the converter
carries 2.5 Gbit/s data (1.25 GHz for a 1010 pattern) and the 1.25 GHz clock.

At the third stage's 1.25 GHz (from `reports/converters.md`, extracted):

| cell | corner | t_rise / t_fall (ps) | DCD (%) | I_VDD (mA) |
|---|---|---|---|---|
| cmos2cml_500u | tt / ss | 144.2 / 150.3, 220.4 / 218.1 | +1.20, +0.39 | 0.546, 0.467 |
| cml2cmos_da | tt / ss | 136.0 / 164.9, 200.8 / 197.2 | +3.62, −0.45 | 0.097, 0.087 |
| cml2cmos_sb | tt / ss | 157.8 / 154.2, 295.2 / 270.4 | −0.46, −3.11 | 0.095, 0.056 |

The DCD is (t_fall − t_rise) / T: it grows with frequency from a near-constant edge
skew (0.1 GHz: within ±0.3 %). The self-biased converter's current (and speed) falls
at ss, where its tail follows the slower PMOS; the VB-biased one holds its current from
the mirror reference.
