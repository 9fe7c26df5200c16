* A device whose model layout/extract.tcl does not know: it must not pass unread.
.subckt unknown D G S B
X1 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X2 D S dantenna l=1u w=1u
.ends unknown
