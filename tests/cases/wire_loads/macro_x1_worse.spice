* macro extracted: wiring 2 fF on x0_n and 6 fF on x1_n
.subckt quarail P VSS
C0 x0_n VSS 9f
C2 x1_n VSS 7f
C3 x1_n P 6f
.ends
