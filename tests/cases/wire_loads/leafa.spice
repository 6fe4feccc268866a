* leafa extracted: 3 fF on A, 4 fF on B (one of them to A)
.subckt leafa A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u
C0 A VSS 2f
C1 B VSS 3f
C2 A B 1f
.ends
