* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUTP OUTN
X0 OUTP INP tail VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=5u pre_layout=0
X1 tail INP OUTP VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.34p ps=2.68u w=1u l=5u pre_layout=0
X2 OUTP INP tail VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=5u pre_layout=0
X3 OUTN INN tail VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=5u pre_layout=0
X4 OUTN INN tail VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=2u l=5u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=5u pre_layout=0
X6 tail VDD VSS VSS sg13_lv_pmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=5u pre_layout=0
Cw0 OUTP OUTN 1.5e-15
Cw1 tail VSS 2.25e-15
.ends pair
