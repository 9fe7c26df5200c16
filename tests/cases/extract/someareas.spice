* A MOS that gives ad and as but not pd and ps: the kit would take the missing ones as zero.
.subckt someareas D G S B
X1 D G S B sg13_lv_nmos ad=1p as=3p w=10u l=1u pre_layout=0
.ends someareas
