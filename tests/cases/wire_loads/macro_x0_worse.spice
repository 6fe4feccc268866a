* macro extracted: leaves' own 7 fF on each N, wiring 6 fF on x0_n and 2 fF on x1_n
.subckt quarail P VSS
C0 x0_n VSS 7f
C1 x0_n P 6f
C2 x1_n VSS 9f
C3 P VSS 1f
.ends
