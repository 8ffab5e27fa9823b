* cml_dlatch_1000u_rsil: SCFL D-latch with clocked tails (docs/sizing.md), I_tail = 1 mA
* per tail, rsil loads at V_sw = 0.25 V, clock swing 0.30 V (the rsil variant of
* reports/op_point.md). Transparent while CK is high.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(1e-3, "rsil",
* max_wf=0.95, clocked=True) (switching pair re-fingered to fit the template row):
* pairs sized for gain 1.3 (fascil.sizing.catalogue.LATCH_GAIN, rsil latch family;
* docs/sizing.md "rsil latch gain"), 41 x 0.93 um; clocked tails 75 x 0.93 um. Each
* load is the sizing's 4 series segments of w=1 x l=7.8 um, written as one resistor
* of the total length (the kit LVS merges series strips). Not derived from layout.
* VB: the template's bias track passes through the cell; the latch does not use it.
* Clocked tails: finger count sized by simulation at the drawn finger width (the latch
* clocked as from a CML driver, swings at least as the sized latch in track and hold
* at tt and ss: fascil.sizing.tailfit).
.SUBCKT cml_dlatch_1000u_rsil VDD VSS VB D DN CK CKN Q QN
* sampling pair: D high pulls QN low, Q follows D
M1 QN D S1 VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M2 Q DN S1 VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
* latching pair, cross-coupled
M3 QN Q S2 VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M4 Q QN S2 VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
* clocked tails: CK steers the current to the sampling pair, CKN to the latching pair
M5 S1 CK VSS VSS sg13_lv_nmos w=69.75u l=0.13u ng=75 m=1
M6 S2 CKN VSS VSS sg13_lv_nmos w=69.75u l=0.13u ng=75 m=1
RP VDD Q VSS rsil w=1u l=31.2u b=0 m=1
RN VDD QN VSS rsil w=1u l=31.2u b=0 m=1
.ENDS cml_dlatch_1000u_rsil
