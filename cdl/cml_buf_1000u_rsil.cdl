* cml_buf_1000u_rsil: CML buffer (thesis Fig. 3.22), I_tail = 1 mA, rsil loads at
* V_sw = 0.25 V (rsil allows at most 0.287 V at ss: docs/sizing.md), clock not used.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(1e-3, "rsil",
* max_wf=2.4) (the sizing dataclass, 0.25 V swing, the pair's finger width given to the
* tail). Each load is the sizing's 4 series segments of w=1 x l=7.8 um, written as one
* resistor of the total length (the kit LVS merges series strips). Not derived from layout.
.SUBCKT cml_buf_1000u_rsil VDD VSS VB INP INN OUTP OUTN
* switching pair: INP high pulls OUTN down
M1 OUTN INP S VSS sg13_lv_nmos w=69.02u l=0.13u ng=29 m=1
M2 OUTP INN S VSS sg13_lv_nmos w=69.02u l=0.13u ng=29 m=1
* tail current source, gate on the bias track
MT S VB VSS VSS sg13_lv_nmos w=45.22u l=0.13u ng=19 m=1
* loads, VDD to each output (substrate terminal on VSS)
RP VDD OUTP VSS rsil w=1u l=31.2u b=0 m=1
RN VDD OUTN VSS rsil w=1u l=31.2u b=0 m=1
.ENDS cml_buf_1000u_rsil
