* A netlist cut short: no .ends, so no output.
.subckt noends D G S B
X1 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
