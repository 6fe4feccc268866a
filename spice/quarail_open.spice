* quarail_open: the macro with both TIA loops open. One bias block (qr_bias) and one channel (qr_channel); the
* far end of each feedback resistor is a port (VFBP0, VFBN0), which quarail joins to its output and the
* stability bench drives through its loop-gain probe. Nothing else differs from the closed macro.
* The bias nets run across the macro: estimated wire loads of ~200 um of Metal2 each (plain capacitors standing
* for routing parasitics, not devices).
.subckt quarail_open VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 VFBP0 VFBN0 T0 T1 T2 T3
xbias VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA qr_bias
xch0  VDD VSS INP0 INN0 VOUTP0 VOUTN0 VFBP0 VFBN0 VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA T0 T1 T2 T3 qr_channel
cwnb    NB    VSS 20f
cwpb    PB    VSS 20f
cwvswn  VSWN  VSS 20f
cwvswp  VSWP  VSS 20f
cwpfold PFOLD VSS 20f
cwpcas  PCAS  VSS 20f
cwncas  NCAS  VSS 20f
cwnfold NFOLD VSS 20f
cwnoa   NOA   VSS 20f
cwvref  VREF  VSS 20f
.ends quarail_open
