* cml_div2_1000u_rsil: SCFL static divide-by-2 (thesis Fig. 3.10): the master-slave
* flip-flop of cml_dff_1000u_rsil with its inverted output fed back (master D = QN, DN = Q),
* I_tail = 1 mA per tail, rsil loads at V_sw = 0.25 V. Q toggles at each rising edge of CK.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(1e-3, "rsil",
* max_wf=0.95, clocked=True), as cml_dlatch_1000u_rsil: pairs sized for gain 1.3
* (fascil.sizing.catalogue.LATCH_GAIN, rsil latch family; docs/sizing.md "rsil latch gain"),
* 41 x 0.93 um; clocked tails 75 x 0.93 um. Each load 4 x 7.8 um of w=1 um rsil in
* series, written as one resistor of the total length. Not derived from layout.
* VB: bias track passes through, unused.
* Clocked tails: finger count sized by simulation at the drawn finger width (the latch
* clocked as from a CML driver, swings at least as the sized latch in track and hold
* at tt and ss: fascil.sizing.tailfit).
.SUBCKT cml_div2_1000u_rsil VDD VSS VB CK CKN Q QN
* master latch: sampling pair on the fed-back QN/Q, clocked by CKN; latching pair clocked by CK
M1M QMN QN S1M VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M2M QM Q S1M VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M3M QMN QM S2M VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M4M QM QMN S2M VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M5M S1M CKN VSS VSS sg13_lv_nmos w=69.75u l=0.13u ng=75 m=1
M6M S2M CK VSS VSS sg13_lv_nmos w=69.75u l=0.13u ng=75 m=1
RPM VDD QM VSS rsil w=1u l=31.2u b=0 m=1
RNM VDD QMN VSS rsil w=1u l=31.2u b=0 m=1
* slave latch: sampling pair on QM/QMN, clocked by CK; latching pair clocked by CKN
M1S QN QM S1S VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M2S Q QMN S1S VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M3S QN Q S2S VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M4S Q QN S2S VSS sg13_lv_nmos w=38.13u l=0.13u ng=41 m=1
M5S S1S CK VSS VSS sg13_lv_nmos w=69.75u l=0.13u ng=75 m=1
M6S S2S CKN VSS VSS sg13_lv_nmos w=69.75u l=0.13u ng=75 m=1
RPS VDD Q VSS rsil w=1u l=31.2u b=0 m=1
RNS VDD QN VSS rsil w=1u l=31.2u b=0 m=1
.ENDS cml_div2_1000u_rsil
