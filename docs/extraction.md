# Parasitic extraction and functional benches of the current-mode cells

Every figure quoted here is in `reports/extracted.md`, which `make pex-report` regenerates; nothing below is typed in
from elsewhere.

## Extraction (`fascil/verify/pex.py`)

One driver calls klayout-pex (`.venvs/py312/bin/kpex`, 2.5D analytical engine, one
thread):

```python
from fascil.verify.pex import extract, PexError
net = extract("cml_dff_1000u", Path("build/gds/cml_dff_1000u.gds"), Path("build/pex/x"),
              mode="CC")          # or "RC"; pre_layout=0 (default), 1, or None
```

It returns the SPICE netlist whose `.SUBCKT` is the top cell with the layout's pin names
(kpex's LVS step takes connectivity and names from the layout's labels; no schematic is
needed, and the driver passes none unless asked). Any failure - kpex's exit status, no
netlist, no `.SUBCKT <cell>`, time-out - raises `PexError` naming kpex's log. There is
no fall-back to a schematic. (`fascil/sim/char_rowcells.py` calls the same driver and
keeps its own CDL fall-back for the Liberty run, as before.)

Note on kpex's log: kpex always prints "ERROR : Netlists don't match" from its LVS step,
because it compares one device per finger with the schematic's `ng=` devices; it does not
use that comparison and neither does the driver. The cells' real LVS is `make lvs`.

`make pex` extracts every current-mode catalogue cell (the `cml_*` entries of
`fascil/catalog.py`, so later variants come in by themselves) in CC and RC mode into
`build/pex/<cell>/`, and records kpex's time per cell (`kpex_<mode>.seconds`).
`catalogue_netlist(cell, mode)` re-uses an extraction while it is newer than the GDS
(with a lock, so parallel test workers extract once).

kpex time per cell (one thread, two at a time on a shared machine, LVS step included) is
the last table of the report: from about 15 s (cml_buf_500u, 26 fingers) to 80-130 s
(cml_dff/cml_div2_1000u, 496 fingers) in CC, and 1.5 to 3 times that in RC; it varies by
some tens of percent from run to run with the machine's load.

## pre_layout=0 for extracted devices

The kit's `sg13_lv_nmos` subcircuit has `pre_layout=1` by default: the gate overlap
`lov` is 9 nm longer and `dlq` 20 nm shorter than with `pre_layout=0`
(`sg13g2_moslv_parm.lib`), which adds gate-drain/gate-source capacitance standing in for
the layout that a schematic does not have. The extracted netlist already carries the
layout's capacitances (poly and Metal to the contacts and wires around them), so keeping
`pre_layout=1` on it counts that layout capacitance twice. **Decision: extracted MOS
instances get `pre_layout=0`** (`extract(..., pre_layout=0)`, the default; the driver
appends the parameter to every MOS instance line). Schematic benches keep the kit
default 1, as the sizing does.

Measured (report, "pre_layout" table; same CC netlist, both settings): `pre_layout=1` on
the extracted netlist adds 8-12 % delay to the buffers and 11-14 % to the latch, flip-flop
and divider at tt and ss; the swing does not change (within 7 mV). So the choice matters
for speed figures (the divider's maximum toggle rate), not for logic or swing.

The kit's poly resistors have a similar switch, `postsim` (it removes the estimated
body capacitance and, in RC, the contact resistance). It stays 0: kpex treats the
resistor body as a device and extracts no capacitance for it, so there is nothing
counted twice in CC mode.

## CC or RC

RC mode adds the wire resistance. kpex attaches each port at one point (the pin label),
so the cell's VSS and VDD reach the bench through the rail from the label, not along the
whole rail as in a row; the RC figures are therefore pessimistic for the supplies. With
that caveat, RC changes (report, "RC against CC"):

Figures below: the `make pex-report` run of 2026-12-16 on the merged latch layout (66 x
0.94 um clocked tails per 1 mA; its progress lines, the report's tables where written).

* buffers: delay +4 to +12 %, and the supply current falls 3 % (0.5 mA), 5 % (1 mA) and
  9 % (2 mA) at tt: the tail's source sees the VSS path as degeneration. All buffers keep
  the required swing in RC.
* dlatch, dff and div2 (1 mA, rppd): kpex RC now extracts them (the consistency failure
  of the earlier layout, a clocked tail's VSS straps reaching VSS only through the ptap
  diffusion, is gone), but in RC their current falls 16-22 % (dlatch 0.85 mA, dff 1.82,
  div2 1.80 mA at tt) and **the swing falls below the requirement** at tt and ss (dlatch
  0.257/0.234 V, dff 0.242/0.214 V, div2 0.238/0.211 V against 0.281/0.256 V): the
  single-point VSS port of kpex (above) degenerates the long rows' tails. Whether a row's
  distributed VSS restores it is open; a finding for the cells' owner.

CC is therefore the mode of the functional benches and the tests; RC is measured in the
report.

## Functional benches (`fascil/sim/functional.py`)

For one cell, one netlist (extracted or schematic) and one corner (tt: mos_tt + res_typ,
1.2 V, 27 C; ss: mos_ss + res_wcs, 1.08 V, 125 C):

* **Stimulus**: PRBS7 data; for clocked cells a clock of period 1000 ps for 8 cycles, D
  changing twice a cycle (1/8 period after each clock edge, so the transparent and the
  holding phase both see data move); the divider starts from Q = 0 (forced in the model,
  `.ic` in ngspice: a divider starts in either state). Samples: just before every clock
  edge (clocked), at 90 % of each bit (buffer).
* **Expected outputs**: the cell's Verilog model (`verilog/cml_*.v`) in Icarus on the same
  stimulus (`expected()` writes and runs the bench); samples where the model gives `x`
  (the flip-flop before its first edge) are not checked.
* **Drive and load**: each differential input comes from a schematic CML buffer of the
  1 mA design (ideal 20 ps ramps at the data levels VDD / VDD - V_sw into it), the clock
  from such a buffer level-shifted (behavioural source) to the clocked-tail levels: high
  = V_bias, the gate node of the sizing's mirror reference (ideal I_ref), low = V_bias -
  V_clk (docs/sizing.md). Each output drives a schematic 1 mA buffer. VB = V_bias. The
  cell's VDD has its own source (supply current).
* **Check** (`check_cell(cell, netlist, corner) -> Result`): at every sample,
  sign(V(Q) - V(QN)) must equal the model's Q (`logic_ok`) and |V(Q) - V(QN)| must reach
  the required swing (`swing_ok`); `passed` needs both. The buffer also gets a DC
  transfer check: differential input swept +-V_sw at the data common mode, gain at
  balance > 1 (a chain of buffers must restore levels), offset within 10 % of V_sw,
  saturated output at least the required swing.

**Swing and tolerance.** Design swing 0.30 V single-ended (0.60 V differential). The
required swing is a written limit of the spec, `swing.functional` in
`spec/targets.toml` (per load type and corner, read through `fascil.spec.limit` when
the bench runs): the worst DC swing that the sizing's own benches measured for the
cell's resistor family at that corner (`make op`: rppd 0.296 V at tt, 0.269 V at ss,
i.e. the design itself accepts -10 % at ss), less 5 %: the sizing's DC benches give
each variant its own reference and read settled operating points, while this bench
biases every cell from the 1 mA mirror and samples a transient (tail currents differ by
up to 3 % between the two). Required: 0.281 V at tt, 0.256 V at ss (rppd); 0.233 V at
tt, 0.323 V at ss (rsil). A missing entry stops the bench with an error naming the
spec key.

**Damage.** `swap_nets(netlist, cell, a, b, out)` crosses two nets inside the cell (the
ports stay). The tests check that the bench rejects, on logic, the extracted buffer with
INP/INN crossed, the latch with D/CK crossed and the divider with CK/CKN crossed. (Q/QN
crossed in the divider is not a fault the bench can see: a divider's output polarity
is arbitrary.)

**Several outputs.** A cell may have more than one output pair (`Cell.outs`): the 1:2
DEMUX `cml_demux12_500u` is checked at both, Q0 (the bit of the rising clock
edge) and Q1 (the bit of the falling edge), each against its own output of the Verilog
model at every sample and each loaded by a buffer; its CK->Q delay is taken from the
falling edge, after which both outputs change. tests/test_cml_demux.py checks that the
bench rejects the DEMUX (hand CDL) with Q0 and Q1 crossed. Its data-rate limit is
`make eye` (reports/demux_eye.md).

## Results (report, first table)

* Buffers (0.5, 1, 2 mA): extracted and schematic match the model with the required
  swing at tt and ss. Extraction adds 13-14 % (0.5 mA), 20 % (1 mA) and 35-38 % (2 mA) to
  the IN->OUT delay (18-33 ps schematic).
* cml_dlatch, cml_dff, cml_div2 (1 mA, rppd): with the clocked tails fitted by simulation
  (docs/sizing.md, 66 x 0.94 um per 1 mA) they **match the model and reach the required
  swing at tt and ss, schematic and extracted** (extracted: dlatch 0.310/0.286 V, dff
  0.312/0.281 V, div2 0.308/0.273 V at tt/ss against 0.281/0.256 V); the supply current is
  1.08 mA per latch at tt (in the CC view; in RC they miss it, a row of the unmet list,
  `make unmet`).
* The rsil family (0.25 V swing): the latch family's pairs are sized for gain 1.3
  (`fascil.sizing.catalogue.LATCH_GAIN`, docs/sizing.md "rsil latch gain"); extracted, the
  dlatch, dff and div2 **reach the required swing at tt and ss** (dlatch 0.287/0.337 V,
  dff 0.284/0.370 V, div2 0.280/0.352 V at tt/ss against 0.233/0.323 V, the spec's
  `swing.functional` for rsil: the worst rsil DC swing of `make op`, 0.245/0.340 V,
  less 5 %; the rsil variant there stays the gain-1.5 request). With the former gain-1.5 pairs (69 um) they missed
  at ss (dlatch 0.246 V, div2 0.251 V extracted, the dlatch 0.314 V even as schematic),
  and the dlatch and divider were held back. The rsil buffer keeps gain 1.5: its
  schematic misses its requirement by 1 mV at tt and 9 mV at ss, its extracted netlist
  passes. The extracted cml_div2_500u reaches 0.269 V at ss against 0.256 V
  (reports/settling.md; 0.253 V before the bus-order change below).
* Extraction slows the latch family well beyond the thesis's 20-30 %: CK->Q +32 % (tt) /
  +70 % (ss) for the dlatch, +42 % / +15 % for the dff, +58 % / +59 % for the 1 mA divider.
  The divider's fmax falls 44-53 % (reports/divider.md).

## Latch family at ss: settling and output coupling (`make settle-diag`)

`make settle-diag` (`fascil/sim/settling.py`, about 5 min once extracted) runs the
functional bench at ss on the extracted latch, divider (rsil and 0.5 mA rppd) and on
copies of their netlists with the wiring capacitance removed, the Q-QN coupling
removed, or part of the pair fingers dropped (the pair a request for the stage's gain
less 0.2 would draw), and writes reports/settling.md.

Findings with the former gain-1.5 rsil pairs (69 um, 73 fingers; the figures of the
report before the rsil latch gain, after the bus-order change below), which held
cml_dlatch_1000u_rsil and cml_div2_1000u_rsil back:

* **The shortfall was settling, not DC.** The samples 0.45 T after a falling CK edge
  reached the requirement in every rsil cell (dlatch 0.359 V, div2 0.338 V against
  0.323 V); those 0.45 T after a rising edge did not (0.246 V, 0.251 V).
* **rsil cells were about twice as slow as rppd ones**: gain 1.5 at a 0.25 V swing needs
  gm/I_D >= 12 /V, i.e. 7 uA/um instead of 14, and the rsil load is 1.44 x its tt value
  at ss (rppd 1.06 x). Without any wiring capacitance the latch still missed (0.319 V).
* **Wiring**: the output nets carried 83-100 fF (rsil latch), 30 fF of it between Q and
  QN. With only the Q-QN coupling removed: +33 to +40 mV.
* **Bound**: pairs of a gain-1.3 request (0.55 x the fingers), wiring scaled with the
  shorter row (0.69 x) and no Q-QN coupling: 0.326 V (dlatch) and 0.327 V (div2) at ss.
  The same pair fraction in rppd cells fails (hold swing 0.21 V at ss).

**Remedy (docs/sizing.md "rsil latch gain")**: the rsil latch family is sized for gain
1.3 (41 x 0.93 um pairs, clocked tails refitted to 75 x 0.93 um). Report now: extracted
at ss the dlatch reaches 0.337 V after a rising edge and 0.375 V after a falling one,
the divider 0.352 / 0.361 V (required 0.323 V); Q / QN carry 65 / 53 fF (dlatch) and
119 / 103 fF (divider), Q-QN 20 / 34 fF. Going further down (the `pair x0.56` rows: the
pair of a gain-1.1 request on the gain-1.3 tails) no longer helps the divider: its samples
after a falling edge (hold) fall to 0.317 V; the cross-coupled pair needs the loop gain.

**Bus order (this change).** The latch stage's gate buses go D, Q, DN, QN (D/DN span
only the sampling pair, Q/QN only the latching pair, so each complementary pair is two
levels apart; in the master-slave cells the master's D/DN are the slave's outputs), and
the divider's feedback runs Q on the Metal3 track over the source bus instead of next to
QN. Q-QN coupling: cml_div2_500u 36 -> 19 fF, its worst ss sample 0.253 -> 0.269 V
(required 0.256 V); rsil dlatch 38 -> 30 fF (0.237 -> 0.246 V), rsil div2 0.235 ->
0.251 V, rsil dff 0.318 -> 0.324 V. Putting the source bus between the two drain buses
as well (tried) halves the drain-bus coupling too but puts Q on the outermost level,
whose stretches to the loads and jumpers pass under the ring's Metal2 bridges (M2.b/M2.e);
that needs the bridges or the stretches rerouted.

## Targets and tests

| target | does | time |
|---|---|---|
| `make pex` | kpex CC and RC of every current-mode cell into build/pex/ (exits 1 while dff/div2 RC fail) | ~8 min with 2 jobs |
| `make functional` | the extracted benches at tt and ss | ~3 min |
| `make pex-report` | fresh CC+RC extraction, 44 benches, reports/extracted.md | ~15 min with 2 jobs |
| `make test-pex` | tests/test_cml_extracted.py | ~6.5 min with 2 workers |
| `make settle-diag` | latch family at ss on extracted and modified netlists, reports/settling.md | ~5 min with 2 jobs (after extraction) |

`tests/test_cml_extracted.py` (in `make test`): every current-mode cell extracted (CC,
pre_layout=0) and checked at tt and ss, the three crossed-net netlists rejected, the
expected sequence checked against the model's rules, bad parameters refused. On this
machine (8 cores shared with other sessions) it took 395 s with `-n 2`, kpex included
(extraction is about half of it).
