* ----------------------------------------------------------------------------------------------------------------
* quarail.spice  Quarail macro, two channels, loops closed
* ----------------------------------------------------------------------------------------------------------------
* IBIAS is a 1 uA current sunk into the pin; VREF is the chip's mid-rail reference (VDD/2) and drives only the
* op-amps' non-inverting inputs. Trim pins Tcb: channel c, bit b (Tc0 the LSB; reset code 8 = Tc3 high). Step pins
* Scb: channel c, bit b of the offset-step code (Sc0 the LSB; reset code 32 = Sc5 high).
.subckt quarail VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1
+ T00 T01 T02 T03 T10 T11 T12 T13 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15
xo VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 VOUTP1 VOUTN1
+ T00 T01 T02 T03 T10 T11 T12 T13 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail_open
.ends quarail
