* two instances of a level, each joining two leaves on its inner net N
.subckt leafa A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u
.ends
.subckt mid A VSS
xa A N VSS leafa
xb N A VSS leafa
.ends
.subckt quarail P VSS
x0 P VSS mid
x1 P VSS mid
.ends
