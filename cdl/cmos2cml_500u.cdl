* cmos2cml_500u: CMOS-to-CML converter, I_tail = 0.5 mA, V_sw = 0.30 V, rppd loads.
* Two inverters make AN and AB (= A) from the CMOS input A; they drive the pair of a CML
* buffer rail to rail, so OUTP follows A.  Hand-written from the circuit; inverter sizes
* from fascil.cells.conv.C2C_INV, pair/tail/loads from fascil.sizing.catalogue.stage_plan(0.5e-3,
* max_wf=2.4) (the cml_buf_500u sizes).  Not derived from layout.
.SUBCKT cmos2cml_500u VDD VSS VB A OUTP OUTN
MN1 AN A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MP1 AN A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
MN2 AB AN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
MP2 AB AN VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
M1 OUTN AB S VSS sg13_lv_nmos w=17.68u l=0.13u ng=8 m=1
M2 OUTP AN S VSS sg13_lv_nmos w=17.68u l=0.13u ng=8 m=1
MT S VB VSS VSS sg13_lv_nmos w=22.1u l=0.13u ng=10 m=1
RP VDD OUTP VSS rppd w=0.64u l=1.23u b=0 m=1
RN VDD OUTN VSS rppd w=0.64u l=1.23u b=0 m=1
.ENDS cmos2cml_500u
