* fascil_buf_x4: buffer, drive 4: a drive-2 inverter (one finger 1.48/2.24 um)
* driving a drive-4 inverter (two fingers).  Hand-written from the circuit (X = A).
.SUBCKT fascil_buf_x4 A X VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=2 m=1
.ENDS fascil_buf_x4
