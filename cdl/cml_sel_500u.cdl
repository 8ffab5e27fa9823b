* cml_sel_500u: CML 2:1 selector with switched tails (thesis Fig. 3.29 left),
* I_tail = 0.5 mA, V_sw = 0.30 V, rppd loads. OUT = S ? A : B (S/SN CMOS levels).
* Two differential pairs on one load pair, each on its own tail; the tail gates GA/GB are
* switched between the bias track VB (pass device) and VSS (pull-down) by S/SN.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(5e-4, max_wf=0.95,
* clocked=True) (the latch's row: switching pairs re-fingered, tails sized by simulation
* at the drawn finger width, fascil.sizing.tailfit). Not derived from layout.
.SUBCKT cml_sel_500u VDD VSS VB A AN B BN S SN OUTP OUTN
* pair A: A high pulls OUTN down
M1 OUTN A SA VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M2 OUTP AN SA VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
* pair B
M3 OUTN B SB VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M4 OUTP BN SB VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
* switched tails
M5 SA GA VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
M6 SB GB VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
* tail switches (pass devices two 2 um fingers, pull-downs one):
* GA = VB while S is high, VSS while SN is high; GB the other way round
MWA GA S VB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
MWB GA SN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MWC GB SN VB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
MWD GB S VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* loads, VDD to each output (substrate terminal on VSS)
RP VDD OUTP VSS rppd w=0.64u l=1.23u b=0 m=1
RN VDD OUTN VSS rppd w=0.64u l=1.23u b=0 m=1
.ENDS cml_sel_500u
