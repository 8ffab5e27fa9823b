* cml_phase_500u: phase shifter (thesis Fig. 3.29 left, paper Fig. 4 middle):
* selects the divider's in-phase output D0 or its 90 degree output D90.
* I_tail = 0.5 mA, V_sw = 0.30 V, rppd loads. OUT = P90 ? D90 : D0 (P90/P90N CMOS levels).
* The selector circuit of cml_sel_500u: two pairs on one load pair, each on its own tail;
* the tail gates GA/GB are switched between the bias track VB and VSS by P90N/P90.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(5e-4, max_wf=0.95,
* clocked=True). Not derived from layout.
.SUBCKT cml_phase_500u VDD VSS VB D0 D0N D90 D90N P90 P90N OUTP OUTN
* pair A: in-phase input
M1 OUTN D0 SA VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M2 OUTP D0N SA VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
* pair B: 90 degree input
M3 OUTN D90 SB VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M4 OUTP D90N SB VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
* switched tails
M5 SA GA VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
M6 SB GB VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
* tail switches (pass devices two 2 um fingers, pull-downs one):
* pair A on while P90N is high (P90 low), pair B while P90 is high
MWA GA P90N VB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
MWB GA P90 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MWC GB P90 VB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
MWD GB P90N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
RP VDD OUTP VSS rppd w=0.64u l=1.23u b=0 m=1
RN VDD OUTN VSS rppd w=0.64u l=1.23u b=0 m=1
.ENDS cml_phase_500u
