* cml_replica_bias_500u: replica bias of the 0.5 mA CML buffer family: drives
* the bias track VB so that the buffers' steered current times their load is
* VDD - VREF (= V_sw, 0.30 V), at every corner. VREF: the swing reference input.
* Hand-written from the circuit (fascil/cells/replica_bias.py docstring); the replica is
* cml_buf_500u (cdl/cml_buf_500u.cdl: pair 8 x 2.21 um, tail 10 x 2.21 um, loads rppd
* 0.64 x 1.23 um) divided by k = 2. Not derived from layout.
.SUBCKT cml_replica_bias_500u VDD VSS VB VREF
* replica: tail on VB, conducting switch (gate VDD), off switch (gate VREF)
MRT CS VB VSS VSS sg13_lv_nmos w=11.05u l=0.13u ng=5 m=1
MSN X VDD CS VSS sg13_lv_nmos w=8.84u l=0.13u ng=4 m=1
MSF XO VREF CS VSS sg13_lv_nmos w=8.84u l=0.13u ng=4 m=1
* replica loads: two strips of the buffer's load in series each (2 R, heads included)
RA1 VDD XA VSS rppd w=0.64u l=1.23u b=0 m=1
RA2 XA X VSS rppd w=0.64u l=1.23u b=0 m=1
RB1 VDD XB VSS rppd w=0.64u l=1.23u b=0 m=1
RB2 XB XO VSS rppd w=0.64u l=1.23u b=0 m=1
* error amplifier: NMOS pair (L = 1 um) on a tail that follows VB, PMOS mirror load
MA G1 VREF S1 VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
MB G X S1 VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
MT2 S1 VB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MPA G1 G1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
MPB G G1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
* output: PMOS source into the diode MD, whose gate and drain are VB
MP VB G VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 m=1
MD VB VB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
* compensation: PMOS capacitor from G to VDD
MPC VDD G VDD VDD sg13_lv_pmos w=8u l=3u ng=4 m=1
* start-up: pulls VB up while the replica carries no current (CS near VDD - Vt)
MSU VDD CS VB VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ENDS cml_replica_bias_500u
