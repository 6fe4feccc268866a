* qr_channel: one Quarail channel. Input stage (qr_input, N and P pairs with steering and output common-mode
* compensation), folded cascode (qr_fold) and the two transimpedance stages (qr_tia). The far end of each TIA's
* feedback resistor is a port (VFBP, VFBN): quarail joins it to its own output, and the stability bench opens
* the loop there. VOUTP - VOUTN = Gm Rf (VINP - VINN).
* Until a block is drawn, the nets between blocks carry estimated wire loads: plain capacitors that stand for
* routing parasitics (not devices), sized for ~100 um of Metal2 at ~0.1 fF/um plus the pins.
.subckt qr_channel VDD VSS INP INN VOUTP VOUTN VFBP VFBN VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA T0 T1 T2 T3
xin   VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTP FTN FBP FBN qr_input
xfold VDD VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN qr_fold
xtia  VDD VSS OUTP OUTN VOUTP VOUTN VFBP VFBN VREF NOA qr_tia
* estimated wire loads: fold nodes (input stage to fold), fold outputs (fold to TIA), inputs
cwftp FTP VSS 15f
cwftn FTN VSS 15f
cwfbp FBP VSS 15f
cwfbn FBN VSS 15f
cwop  OUTP VSS 10f
cwon  OUTN VSS 10f
cwinp INP VSS 10f
cwinn INN VSS 10f
.ends qr_channel
