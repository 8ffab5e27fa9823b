* fascil_inv_x4: inverter, drive 4 (4x the x1 widths, two fingers per device).
* Hand-written from the circuit (Y = not A).
.SUBCKT fascil_inv_x4 A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2 m=1
MP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=2 m=1
.ENDS fascil_inv_x4
