* fascil_inv_x1: inverter, drive 1. Hand-written from the circuit (Y = not A).
.SUBCKT fascil_inv_x1 A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS fascil_inv_x1
