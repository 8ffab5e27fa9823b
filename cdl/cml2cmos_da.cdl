* cml2cmos_da: CML-to-CMOS converter, differential amplifier plus inverters.
* NMOS pair M1/M2 on a tail MT biased from VB, PMOS current-mirror load MP1 (diode,
* N1) / MP2 (output O1): O1 follows INP; two inverters restore CMOS levels, OUT follows
* INP.  Hand-written from the circuit; sizes from fascil.cells.conv.AMP.  Not derived
* from layout.
.SUBCKT cml2cmos_da VDD VSS VB INP INN OUT
M1 N1 INP S VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
M2 O1 INN S VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
MT S VB VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 m=1
MP1 N1 N1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MP2 O1 N1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN3 O2 O1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 O2 O1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN4 OUT O2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 OUT O2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ENDS cml2cmos_da
