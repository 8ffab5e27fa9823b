* cml_dlatch_1000u: SCFL D-latch with clocked tails (docs/sizing.md: the three-level
* latch of thesis Fig. 3.24 does not keep its devices saturated at ss, 1.08 V), I_tail =
* 1 mA per tail, V_sw = 0.30 V, rppd loads. Transparent while CK is high.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(1e-3, max_wf=0.95)
* (switching pair re-fingered to fit the template row). Not derived from layout.
* VB: the template's bias track passes through the cell; the latch does not use it.
* Clocked tails: finger count sized by simulation at the drawn finger width (the latch
* clocked as from a CML driver, swings at least as the sized latch in track and hold
* at tt and ss: fascil.sizing.tailfit).
.SUBCKT cml_dlatch_1000u VDD VSS VB D DN CK CKN Q QN
* sampling pair: D high pulls QN low, Q follows D
M1 QN D S1 VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M2 Q DN S1 VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
* latching pair, cross-coupled
M3 QN Q S2 VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M4 Q QN S2 VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
* clocked tails: CK steers the current to the sampling pair, CKN to the latching pair
M5 S1 CK VSS VSS sg13_lv_nmos w=62.04u l=0.13u ng=66 m=1
M6 S2 CKN VSS VSS sg13_lv_nmos w=62.04u l=0.13u ng=66 m=1
RP VDD Q VSS rppd w=1.32u l=1.27u b=0 m=1
RN VDD QN VSS rppd w=1.32u l=1.27u b=0 m=1
.ENDS cml_dlatch_1000u
