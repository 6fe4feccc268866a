* ----------------------------------------------------------------------------------------------------------------
* quarail_open.spice  Quarail macro with the TIA loops open
* ----------------------------------------------------------------------------------------------------------------
* The far end of each feedback resistor is a port (VFBPc, VFBNc); quarail joins it to its output, and the
* stability bench drives it through its loop-gain probe.

.subckt quarail_open VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 VFBP0 VFBN0 INP1 INN1 VOUTP1 VOUTN1 VFBP1 VFBN1
+ T00 T01 T02 T03 T10 T11 T12 T13 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15

* shared bias
xbias VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA qr_bias

* channels
xch0  VDD VSS INP0 INN0 VOUTP0 VOUTN0 VFBP0 VFBN0 VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA
+ T00 T01 T02 T03 S00 S01 S02 S03 S04 S05 qr_channel
xch1  VDD VSS INP1 INN1 VOUTP1 VOUTN1 VFBP1 VFBN1 VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA
+ T10 T11 T12 T13 S10 S11 S12 S13 S14 S15 qr_channel

* Bias nets and VREF run across the macro to both channels: the wiring that the assembled macro's extraction
* puts on each beyond the leaves' own, rounded up (make wire-loads; plain capacitors standing for routing
* parasitics, not devices). The fold's and op-amps' nets cross both input stages.
cwnb    NB    VSS 105f
cwpb    PB    VSS 110f
cwvswn  VSWN  VSS 115f
cwvswp  VSWP  VSS 110f
cwpfold PFOLD VSS 380f
cwpcas  PCAS  VSS 435f
cwncas  NCAS  VSS 435f
cwnfold NFOLD VSS 420f
cwnoa   NOA   VSS 270f
cwvref  VREF  VSS 305f
.ends quarail_open
