* fascil_dff_x1: positive-edge D flip-flop (Q takes D at the rising CLK edge).
* Hand-written from the circuit: two latches of fascil_dlatch_x1's style (two
* inverters and two transmission gates each), master transparent while CLK is low,
* slave transparent while CLK is high, one clock inverter inside the cell, D through
* an input inverter, Q buffered by an output inverter.  Every device 0.74/0.13 (N),
* 1.00/0.13 (P), as the latch (P/N = 1.35: inverter trip at mid-supply at tt).
*   CLK -> CLKN (clock inverter); D -> Dn (input inverter)
*   master: TG1m Dn - X1 (NMOS gate CLKN, PMOS gate CLK: on while CLK is low)
*           X1 -> X1B (I1); X1B -> fb1 (I2); TG2m fb1 - X1 (NMOS CLK, PMOS CLKN)
*   slave:  TG1s X1B - X2 (NMOS gate CLK, PMOS gate CLKN: on while CLK is high)
*           X2 -> X2B (I3); X2B -> fb2 (I4); TG2s fb2 - X2 (NMOS CLKN, PMOS CLK)
*   X2B -> Q (I5, output inverter: Q = X2 = X1B = D at the rising edge)
.SUBCKT fascil_dff_x1 D CLK Q VDD VSS
MNC CLKN CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPC CLKN CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MND Dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPD Dn D VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNT1M Dn CLKN X1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT1M Dn CLK X1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN1 X1B X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 X1B X1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN2 fb1 X1B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 fb1 X1B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNT2M fb1 CLK X1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT2M fb1 CLKN X1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNT1S X1B CLK X2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT1S X1B CLKN X2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN3 X2B X2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 X2B X2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN4 fb2 X2B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 fb2 X2B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNT2S fb2 CLKN X2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT2S fb2 CLK X2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN5 Q X2B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 Q X2B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS fascil_dff_x1
