* cml_buf_2000u: CML buffer (thesis Fig. 3.22), I_tail = 2 mA, V_sw = 0.30 V, rppd loads.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(2e-3, max_wf=2.4). Not derived
* from layout.
.SUBCKT cml_buf_2000u VDD VSS VB INP INN OUTP OUTN
M1 OUTN INP S VSS sg13_lv_nmos w=70.8u l=0.13u ng=30 m=1
M2 OUTP INN S VSS sg13_lv_nmos w=70.8u l=0.13u ng=30 m=1
MT S VB VSS VSS sg13_lv_nmos w=89.68u l=0.13u ng=38 m=1
RP VDD OUTP VSS rppd w=2.34u l=1.09u b=0 m=1
RN VDD OUTN VSS rppd w=2.34u l=1.09u b=0 m=1
.ENDS cml_buf_2000u
