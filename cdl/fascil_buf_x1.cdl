* fascil_buf_x1: buffer, drive 1: two x1 inverters in series (X = A).
* Hand-written from the circuit.
.SUBCKT fascil_buf_x1 A X VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS fascil_buf_x1
