* cml_buf_1000u: CML buffer (thesis Fig. 3.22), I_tail = 1 mA, V_sw = 0.30 V, rppd loads.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(1e-3, max_wf=2.4) (the sizing
* dataclass with the pair's finger width given to the tail). Not derived from layout.
.SUBCKT cml_buf_1000u VDD VSS VB INP INN OUTP OUTN
* switching pair: INP high pulls OUTN down
M1 OUTN INP S VSS sg13_lv_nmos w=35.4u l=0.13u ng=15 m=1
M2 OUTP INN S VSS sg13_lv_nmos w=35.4u l=0.13u ng=15 m=1
* tail current source, gate on the bias track
MT S VB VSS VSS sg13_lv_nmos w=44.84u l=0.13u ng=19 m=1
* loads, VDD to each output (substrate terminal on VSS)
RP VDD OUTP VSS rppd w=1.32u l=1.27u b=0 m=1
RN VDD OUTN VSS rppd w=1.32u l=1.27u b=0 m=1
.ENDS cml_buf_1000u
