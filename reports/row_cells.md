# Row cells: Fascil against the kit's standard cells (typ)

Written by `make row-cells-report` (`fascil/views/libcompare.py`) from the two
Liberty files; do not edit by hand.  Each cell: **ours / kit's**.

* ours: `lib/fascil_rowcells_tt.lib` (fascil_rowcells_tt: 1.2 V, 27 °C; kpex-extracted netlists, our ngspice benches)
* kit: `sg13g2_stdcell_typ_1p20V_25C.lib` (1.2 V, 25 °C), read only
* delay: `cell_rise` / `cell_fall` (50 % to 50 %) at input slew 0.1 ns and the load given, bilinear interpolation in each library's own table
* input capacitance: the input pin's `capacitance`; leakage: `cell_leakage_power`
  (the mean over input states in both libraries)

| ours | kit | area µm² (ratio) | C_in fF | load | rise ps | fall ps | leakage nW |
|---|---|---|---|---|---|---|---|
| fascil_inv_x1 | sg13g2_inv_1 | 14.515 / 5.443 (2.67) | 4.46 / 2.87 | 5 fF | 64.6 / 56.1 | 61.1 / 54.3 | 0.051 / 0.063 |
| fascil_inv_x4 | sg13g2_inv_4 | 18.144 / 10.886 (1.67) | 15.99 / 11.22 | 20 fF | 61.5 / 51.3 | 56.0 / 50.1 | 0.203 / 0.252 |
| fascil_buf_x1 | sg13g2_buf_1 | 18.144 / 7.258 (2.50) | 4.59 / 2.26 | 5 fF | 95.2 / 95.7 | 98.9 / 96.5 | 0.116 / 0.110 |
| fascil_buf_x4 | sg13g2_buf_4 | 21.773 / 14.515 (1.50) | 8.31 / 3.70 | 20 fF | 100.1 / 129.6 | 108.0 / 114.3 | 0.363 / 0.337 |
| fascil_tiehi | sg13g2_tiehi | 14.515 / 7.258 (2.00) | — / — | — | — / — | — / — | 0.018 / 0.058 |
| fascil_tielo | sg13g2_tielo | 14.515 / 7.258 (2.00) | — / — | — | — / — | — / — | 0.021 / 0.058 |
| fascil_fill1 | sg13g2_fill_1 | 3.629 / 1.814 (2.00) | — / — | — | — / — | — / — | — / 0.000 |
| fascil_fill2 | sg13g2_fill_2 | 7.258 / 3.629 (2.00) | — / — | — | — / — | — / — | — / 0.000 |
| fascil_fill4 | sg13g2_fill_4 | 14.515 / 7.258 (2.00) | — / — | — | — / — | — / — | — / 0.000 |
| fascil_fill8 | sg13g2_fill_8 | 29.030 / 14.515 (2.00) | — / — | — | — / — | — / — | — / 0.000 |
| fascil_tap | (none: no tap cell in the kit's library) | 10.886 / — (—) | — / — | — | — / — | — / — | — / — |
| fascil_dlatch_x1 | sg13g2_dlhq_1 | 39.917 / 30.845 (1.29) | 4.25 / 2.28 | 5 fF | 149.6 / 223.0 | 176.6 / 200.5 | 0.318 / 0.369 |
| fascil_dff_x1 | sg13g2_dfrbpq_1 | 54.432 / 48.989 (1.11) | 4.26 / 1.42 | — | — / — | — / — | 0.468 / 0.511 |

Our cells are 7.56 µm tall (the current-mode template, twice the kit's 3.78 µm
row), so a cell of the same function takes more area; the fill cells show the
pure height ratio.  The tie cells have no timing arc in either library.

## Latches (transparent while the enable is high)

The table above gives the latch's D -> Q delay (transparent).  Here: the
enable pin's capacitance, enable -> Q (rising enable) at slew 0.1 ns and
5 fF, and setup / hold of D against the falling enable at enable
slew = D slew = 0.1 ns (each: D rising, D falling).  Ours from our
criterion (`fascil/sim/char_rowcells.py`: captured value within 10 % of its rail,
held value never 10 % off), the kit's from its own characterisation.

| ours (enable) | kit (enable) | C_en fF | en->Q rise ps | en->Q fall ps | setup ps (D rise, fall) | hold ps (D rise, fall) |
|---|---|---|---|---|---|---|
| fascil_dlatch_x1 (CLK) | sg13g2_dlhq_1 (GATE) | 7.60 / 2.28 | 135.5 / 197.1 | 176.5 / 206.0 | 151.4, 123.1 / 118.3, 44.7 | -117.2, -96.7 / -108.6, -35.6 |

## Flip-flops (positive edge)

The flip-flop has no combinational arc (delay columns above: —; C_in is the D
pin's).  Here: the clock pin's capacitance, clock -> Q (rising clock) at slew
0.1 ns and 5 fF, and setup / hold of D against the rising clock at
clock slew = D slew = 0.1 ns (each: D rising, D falling); ours by the latch's criterion
with setup also bounded by a 10 % clock -> Q push-out (`PUSHOUT`).  The kit has no
flip-flop without reset: its `sg13g2_dfrbpq_1` has an active-low RESET_B (its arcs
from CLK are read; reset arcs left out).

| ours (clock) | kit (clock) | C_clk fF | clk->Q rise ps | clk->Q fall ps | setup ps (D rise, fall) | hold ps (D rise, fall) |
|---|---|---|---|---|---|---|
| fascil_dff_x1 (CLK) | sg13g2_dfrbpq_1 (CLK) | 11.03 / 2.77 | 220.8 / 206.7 | 171.4 / 202.7 | 108.4, 167.0 / 126.7, 121.1 | -91.8, -149.4 / -72.1, -43.2 |
