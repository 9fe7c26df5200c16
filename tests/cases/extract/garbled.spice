* A device line that layout/extract.tcl cannot read: a width with no number.
.subckt garbled D G S B
X1 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1Ou l=1u pre_layout=0
.ends garbled
