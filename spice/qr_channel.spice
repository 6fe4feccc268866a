* qr_channel: one Quarail channel. Input stage (qr_input, N and P pairs with steering and output common-mode
* compensation), offset-step DAC (qr_step, on the input stage's N replica RN), folded cascode (qr_fold) and the
* two transimpedance stages (qr_tia). The far end of each TIA's
* feedback resistor is a port (VFBP, VFBN): quarail joins it to its own output, and the stability bench opens
* the loop there. VOUTP - VOUTN = Gm Rf (VINP - VINN).
* The nets between blocks carry the wire loads of the assembled macro's straps: plain capacitors that stand for
* routing parasitics (not devices), each the wiring that its extraction puts on the net beyond the leaves' own,
* rounded up (make wire-loads). The fold outputs' straps are counted in qr_tia's summing nodes.
.subckt qr_channel VDD VSS INP INN VOUTP VOUTN VFBP VFBN VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA T0 T1 T2 T3
+ S0 S1 S2 S3 S4 S5
xin   VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTP FTN FBP FBN RN qr_input
xstep VDD VSS RN S0 S1 S2 S3 S4 S5 FBP FBN qr_step
xfold VDD VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN qr_fold
xtia  VDD VSS OUTP OUTN VOUTP VOUTN VFBP VFBN VREF NOA qr_tia
* wire loads: fold nodes (input stage to fold), inputs
cwftp FTP VSS 55f
cwftn FTN VSS 65f
cwfbp FBP VSS 65f
cwfbn FBN VSS 60f
cwinp INP VSS 15f
cwinn INN VSS 15f
.ends qr_channel
