* cml_dff_1000u: SCFL master-slave D flip-flop of two clocked-tail latches, I_tail =
* 1 mA per tail, V_sw = 0.30 V, rppd loads. Master transparent while CK is low, slave
* while CK is high: Q takes D at the rising edge of CK.
* Hand-written from the circuit; sizes from fascil.sizing.catalogue.stage_plan(1e-3, max_wf=0.95)
* (as cml_dlatch_1000u). Not derived from layout. VB: bias track passes through, unused.
* Clocked tails: finger count sized by simulation at the drawn finger width (the latch
* clocked as from a CML driver, swings at least as the sized latch in track and hold
* at tt and ss: fascil.sizing.tailfit).
.SUBCKT cml_dff_1000u VDD VSS VB D DN CK CKN Q QN
* master latch: sampling pair on D/DN, clocked by CKN; latching pair clocked by CK
M1M QMN D S1M VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
M2M QM DN S1M VSS sg13_lv_nmos w=35.72u l=0.13u ng=38 m=1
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
.ENDS cml_dff_1000u
