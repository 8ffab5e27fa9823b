* fascil_tielo: tie-low. A diode-connected PMOS holds nhi near VDD; the NMOS, gated
* by nhi, ties L to VSS.  Hand-written from the circuit.
.SUBCKT fascil_tielo L VDD VSS
MN L nhi VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP nhi nhi VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS fascil_tielo
