* the level with its estimated wire load on N
.subckt mid A VSS
xa A N VSS leafa
xb N A VSS leafa
cwn N VSS 5f
.ends
