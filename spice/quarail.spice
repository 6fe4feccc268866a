* quarail: the macro's top level. quarail_open (bias block and one channel) with each TIA's feedback resistor
* closed on its own output. The trim code sits on the pins T3..T0 (reset code 8 = 1000). IBIAS is a 1 uA
* current that the chip sinks into the pin; VREF is the chip's mid-rail reference (VDD/2), which drives only
* the op-amps' non-inverting inputs.
.subckt quarail VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 T0 T1 T2 T3
xo VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 VOUTP0 VOUTN0 T0 T1 T2 T3 quarail_open
.ends quarail
