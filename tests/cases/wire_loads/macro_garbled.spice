* macro extracted with a value that is not a capacitance
.subckt quarail P VSS
C0 x0_n VSS 9f
C2 x1_n VSS abc
.ends
