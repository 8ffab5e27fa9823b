# Schematics written from the sizing plan against the hand CDL

Written by `make schematics` (fascil/verify/netcompare.py). For every catalogue current-mode cell, the schematic its PCell writes from its parameters (fascil/cells/schematic.py, from the plan the drawing reads) is compared with the hand-written CDL in cdl/ as a netlist (KLayout's NetlistComparer: connectivity, every device's model, W and L within 0.005 um, fingers and multiplier exact; the top cell's ports by name and order). The hand CDL stays the independent reference.

## Written schematic against hand CDL

| cell | pcell | differences | first difference |
|---|---|---|---|
| cml_buf_500u | cml_buf | 0 | - |
| cml_buf_1000u | cml_buf | 0 | - |
| cml_buf_2000u | cml_buf | 0 | - |
| cml_dlatch_1000u | cml_dlatch | 0 | - |
| cml_dff_1000u | cml_dff | 0 | - |
| cml_div2_1000u | cml_div2 | 0 | - |
| cml_buf_1000u_rsil | cml_buf | 0 | - |
| cml_dff_1000u_rsil | cml_dff | 0 | - |
| cml_dlatch_1000u_rsil | cml_dlatch | 0 | - |
| cml_div2_1000u_rsil | cml_div2 | 0 | - |
| cml_div2_500u | cml_div2 | 0 | - |
| cml_div2_2000u | cml_div2 | 0 | - |
| cml_demux12_500u | cml_demux12 | 0 | - |
| cmos2cml_500u | cmos2cml | 0 | - |
| cml2cmos_da | cml2cmos_da | 0 | - |
| cml2cmos_sb | cml2cmos_sb | 0 | - |
| cml_div2_iq_1000u | cml_div2_iq | 0 | - |
| cml_phase_500u | cml_phase | 0 | - |
| cml_xor_500u | cml_xor | 0 | - |
| cml_sel_500u | cml_sel | 0 | - |
| cml_replica_bias_500u | cml_replica_bias | 0 | - |

21 cells, 0 with differences.
