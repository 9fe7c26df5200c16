* Known answers for layout/extract.tcl (tests/extract_test.tcl), written as Magic writes a cell.
.subckt fingers VDD VSS D1 D2 D3 G P S
* three fingers of one device, drain and source alternating: D1 gets 1+7+11p, 2+8+12u;
* S gets 3+5+13p, 4+6+14u
X1 D1 G S VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X2 S G D1 VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=1u pre_layout=0
X3 D1 G S VSS sg13_lv_nmos ad=11p pd=12u as=13p ps=14u w=10u l=1u pre_layout=0
* the same gate, another drain: its own device
X4 D2 G S VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
* the same nodes as X1, another finger width or length: their own devices
X5 D1 G S VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X6 D1 G S VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=2u pre_layout=0
* two HV pmos fingers with no areas: one instance, still with none
X7 D3 P VDD VDD sg13_hv_pmos w=4u l=0.5u pre_layout=0
X8 VDD P D3 VDD sg13_hv_pmos w=4u l=0.5u pre_layout=0
* two npn13G2 units in parallel: two instances
XQ1 VDD D2 D3 VSS npn13g2 nx=1
XQ2 VDD D2 D3 VSS npn13g2 nx=1
* shorted dummies: left out
X9 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
X10 VSS VSS VSS VSS npn13g2 nx=1
* passed through
X11 D1 VSS cap_cmim l=10.4u w=10.4u
X12 VDD D1 VSS rppd l=1.66u w=2u
Cw0 D1 VSS 1.5e-15
Cw1 D2 G 2.25e-16
Rfloat0 net_1 0 1e15
.ends fingers
