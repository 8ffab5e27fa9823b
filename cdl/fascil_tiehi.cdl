* fascil_tiehi: tie-high. A diode-connected NMOS holds nlo near VSS; the PMOS, gated
* by nlo, ties H to VDD (no gate oxide on a supply).  Hand-written from the circuit.
.SUBCKT fascil_tiehi H VDD VSS
MN nlo nlo VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP H nlo VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS fascil_tiehi
