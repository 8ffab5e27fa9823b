* cml_buf_500u: CML buffer (thesis Fig. 3.22), I_tail = 0.5 mA, V_sw = 0.30 V, rppd loads.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(0.5e-3, max_wf=2.4). Not derived
* from layout.
.SUBCKT cml_buf_500u VDD VSS VB INP INN OUTP OUTN
M1 OUTN INP S VSS sg13_lv_nmos w=17.68u l=0.13u ng=8 m=1
M2 OUTP INN S VSS sg13_lv_nmos w=17.68u l=0.13u ng=8 m=1
MT S VB VSS VSS sg13_lv_nmos w=22.1u l=0.13u ng=10 m=1
RP VDD OUTP VSS rppd w=0.64u l=1.23u b=0 m=1
RN VDD OUTN VSS rppd w=0.64u l=1.23u b=0 m=1
.ENDS cml_buf_500u
