* ----------------------------------------------------------------------------------------------------------------
* quarail_open.spice  Quarail macro with the TIA loops open
* ----------------------------------------------------------------------------------------------------------------
* The far end of each feedback resistor is a port (VFBPc, VFBNc); quarail joins it to its output, and the
* stability bench drives it through its loop-gain probe.

.subckt quarail_open VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 VFBP0 VFBN0 INP1 INN1 VOUTP1 VOUTN1 VFBP1 VFBN1
+ T00 T01 T02 T03 T10 T11 T12 T13

* shared bias
xbias VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA qr_bias

* channels
xch0  VDD VSS INP0 INN0 VOUTP0 VOUTN0 VFBP0 VFBN0 VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA
+ T00 T01 T02 T03 qr_channel
xch1  VDD VSS INP1 INN1 VOUTP1 VOUTN1 VFBP1 VFBN1 VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA
+ T10 T11 T12 T13 qr_channel

* Bias nets run across the macro to both channels: estimated wire loads of ~400 um of Metal2 each (plain
* capacitors standing for routing parasitics, not devices).
cwnb    NB    VSS 40f
cwpb    PB    VSS 40f
cwvswn  VSWN  VSS 40f
cwvswp  VSWP  VSS 40f
cwpfold PFOLD VSS 40f
cwpcas  PCAS  VSS 40f
cwncas  NCAS  VSS 40f
cwnfold NFOLD VSS 40f
cwnoa   NOA   VSS 40f
cwvref  VREF  VSS 40f
.ends quarail_open
