* cml_demux12_500u: SCFL 1:2 DEMUX (thesis Fig. 3.18) of five clocked-tail latches,
* I_tail = 0.5 mA per tail, V_sw = 0.30 V, rppd loads.
* Branch 1, master-slave: A1 transparent while CK is high, A2 while CK is low: Q1 takes D
* at the falling edge of CK.  Branch 0, master-slave-slave: B1 transparent while CK is
* low, B2 while CK is high, B3 while CK is low: Q0 takes D at the rising edge and shows
* it from the following falling edge on, aligned with Q1.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(0.5e-3,
* max_wf=0.95, clocked=True) (as cml_div2_500u). Not derived from layout.
* VB: bias track passes through, unused. Clocked tails: finger count sized by
* simulation at the drawn finger width (fascil.sizing.tailfit), as cml_div2_500u.
.SUBCKT cml_demux12_500u VDD VSS VB D DN CK CKN Q0 Q0N Q1 Q1N
* A1: sampling pair on D/DN, clocked by CK; latching pair clocked by CKN
M1A1 A1N D S1A1 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M2A1 A1 DN S1A1 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M3A1 A1N A1 S2A1 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M4A1 A1 A1N S2A1 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M5A1 S1A1 CK VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
M6A1 S2A1 CKN VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
RPA1 VDD A1 VSS rppd w=0.64u l=1.23u b=0 m=1
RNA1 VDD A1N VSS rppd w=0.64u l=1.23u b=0 m=1
* A2: sampling pair on A1/A1N, clocked by CKN; latching pair clocked by CK
M1A2 Q1N A1 S1A2 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M2A2 Q1 A1N S1A2 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M3A2 Q1N Q1 S2A2 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M4A2 Q1 Q1N S2A2 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M5A2 S1A2 CKN VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
M6A2 S2A2 CK VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
RPA2 VDD Q1 VSS rppd w=0.64u l=1.23u b=0 m=1
RNA2 VDD Q1N VSS rppd w=0.64u l=1.23u b=0 m=1
* B1: sampling pair on D/DN, clocked by CKN; latching pair clocked by CK
M1B1 B1N D S1B1 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M2B1 B1 DN S1B1 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M3B1 B1N B1 S2B1 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M4B1 B1 B1N S2B1 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M5B1 S1B1 CKN VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
M6B1 S2B1 CK VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
RPB1 VDD B1 VSS rppd w=0.64u l=1.23u b=0 m=1
RNB1 VDD B1N VSS rppd w=0.64u l=1.23u b=0 m=1
* B2: sampling pair on B1/B1N, clocked by CK; latching pair clocked by CKN
M1B2 B2N B1 S1B2 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M2B2 B2 B1N S1B2 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M3B2 B2N B2 S2B2 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M4B2 B2 B2N S2B2 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M5B2 S1B2 CK VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
M6B2 S2B2 CKN VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
RPB2 VDD B2 VSS rppd w=0.64u l=1.23u b=0 m=1
RNB2 VDD B2N VSS rppd w=0.64u l=1.23u b=0 m=1
* B3: sampling pair on B2/B2N, clocked by CKN; latching pair clocked by CK
M1B3 Q0N B2 S1B3 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M2B3 Q0 B2N S1B3 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M3B3 Q0N Q0 S2B3 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M4B3 Q0 Q0N S2B3 VSS sg13_lv_nmos w=17.86u l=0.13u ng=19 m=1
M5B3 S1B3 CKN VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
M6B3 S2B3 CK VSS VSS sg13_lv_nmos w=31.02u l=0.13u ng=33 m=1
RPB3 VDD Q0 VSS rppd w=0.64u l=1.23u b=0 m=1
RNB3 VDD Q0N VSS rppd w=0.64u l=1.23u b=0 m=1
.ENDS cml_demux12_500u
