* cml_div2_iq_1000u: the static divide-by-2 of cml_div2_1000u with the master latch's
* outputs QM/QMN as pins too: QM toggles at each falling edge of CK, Q takes it
* at the next rising edge, so Q lags QM by 90 degrees of the output (a half input
* period). I_tail = 1 mA per tail, V_sw = 0.30 V, rppd loads.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(1e-3, max_wf=0.95)
* (as cml_dlatch_1000u). Not derived from layout. VB: bias track passes through, unused.
* Clocked tails: finger count sized by simulation at the drawn finger width (the latch
* clocked as from a CML driver, swings at least as the sized latch in track and hold
* at tt and ss: fascil.sizing.tailfit).
.SUBCKT cml_div2_iq_1000u VDD VSS VB CK CKN Q QN QM QMN
* master latch: sampling pair on the fed-back QN/Q, clocked by CKN; latching pair clocked by CK
M1M QMN QN S1M VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M2M QM Q S1M VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M3M QMN QM S2M VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M4M QM QMN S2M VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M5M S1M CKN VSS VSS sg13_lv_nmos w=62.04u l=0.13u ng=66 m=1
M6M S2M CK VSS VSS sg13_lv_nmos w=62.04u l=0.13u ng=66 m=1
RPM VDD QM VSS rppd w=1.32u l=1.27u b=0 m=1
RNM VDD QMN VSS rppd w=1.32u l=1.27u b=0 m=1
* slave latch: sampling pair on QM/QMN, clocked by CK; latching pair clocked by CKN
M1S QN QM S1S VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M2S Q QMN S1S VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M3S QN Q S2S VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M4S Q QN S2S VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M5S S1S CK VSS VSS sg13_lv_nmos w=62.04u l=0.13u ng=66 m=1
M6S S2S CKN VSS VSS sg13_lv_nmos w=62.04u l=0.13u ng=66 m=1
RPS VDD Q VSS rppd w=1.32u l=1.27u b=0 m=1
RNS VDD QN VSS rppd w=1.32u l=1.27u b=0 m=1
.ENDS cml_div2_iq_1000u
