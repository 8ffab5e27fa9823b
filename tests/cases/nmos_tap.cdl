* Hand-written reference for tests/cases/verify_cases.py:nmos_tap (not from layout).
.SUBCKT nmos_tap D G S VSS
M1 D G S VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS nmos_tap
