* Planted schematic fault: gate and drain of M1 exchanged. LVS against the
* nmos_tap layout must NOT match.
.SUBCKT nmos_tap D G S VSS
M1 G D S VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS nmos_tap
