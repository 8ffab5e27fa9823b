* cml_xor_500u: EXOR bit rotator (thesis Fig. 3.29 right, paper Fig. 4 bottom):
* passes the clock D or its inverse. I_tail = 0.5 mA, V_sw = 0.30 V, rppd loads.
* OUT = D XOR INV (INV/INVN CMOS levels, DC): both pairs on D/DN, pair B with its drains
* crossed; the tail gates GA/GB are switched between the bias track VB and VSS.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(5e-4, max_wf=0.95,
* clocked=True). Not derived from layout.
.SUBCKT cml_xor_500u VDD VSS VB D DN INV INVN OUTP OUTN
* pair A: straight, D high pulls OUTN down
M1 OUTN D SA VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M2 OUTP DN SA VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
* pair B: crossed, D high pulls OUTP down
M3 OUTP D SB VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M4 OUTN DN SB VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
* switched tails
M5 SA GA VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
M6 SB GB VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
* tail switches (pass devices two 2 um fingers, pull-downs one):
* pair A on while INVN is high (INV low), pair B while INV is high
MWA GA INVN VB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
MWB GA INV VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MWC GB INV VB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
MWD GB INVN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
RP VDD OUTP VSS rppd w=0.64u l=1.23u b=0 m=1
RN VDD OUTN VSS rppd w=0.64u l=1.23u b=0 m=1
.ENDS cml_xor_500u
