* a wire-load name on a line that is not a two-node capacitor
.subckt mid A VSS
cwn N VSS VDD 5f
.ends
