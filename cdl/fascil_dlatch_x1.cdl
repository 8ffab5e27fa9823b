* fascil_dlatch_x1: D-latch, transparent while CLK is high (Q follows D), holds while
* CLK is low.  Hand-written from the circuit (thesis Figure 3.25: two inverters and two
* transmission gates) with the clock inverted inside, D through an input inverter
* and Q buffered by an output inverter.  Every device 0.74/0.13 (N), 1.00/0.13 (P):
* P/N = 1.35 puts the inverters' trip at mid-supply at tt (docs/rowcells.md).
*   CLK -> CLKN (clock inverter); D -> Dn (input inverter)
*   TG1 Dn - X  (NMOS gate CLK, PMOS gate CLKN: on while CLK is high)
*   X -> XB (I1); XB -> fb (I2); TG2 fb - X (NMOS gate CLKN, PMOS gate CLK)
*   X -> Q (I3, output inverter: Q = not X = D)
.SUBCKT fascil_dlatch_x1 D CLK Q VDD VSS
MNC CLKN CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPC CLKN CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MND Dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPD Dn D VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNT1 Dn CLK X VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT1 Dn CLKN X VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN1 XB X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 XB X VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN2 fb XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 fb XB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNT2 fb CLKN X VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MPT2 fb CLK X VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 Q X VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS fascil_dlatch_x1
