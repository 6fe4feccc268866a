v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qr_fold} -400 -600 0 0 0.5 0.5 {}
T {Quarail folded cascode: current output. The N-pair drains land on the top nodes FTP, FTN, the P-pair drains on the bottom nodes FBP, FBN;} -400 -540 0 0 0.25 0.25 {}
T {OUTP and OUTN go to the transimpedance inputs, held at VREF. PMOS bodies on VDD, NMOS bodies on VSS.} -400 -518 0 0 0.25 0.25 {}
T {Units and bias: doc/design.md (PFOLD 16u/16u at 0.5 uA, NFOLD 2u/24u at 0.5 uA).} -400 -496 0 0 0.25 0.25 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -20 0 0 {name=p3 lab=FTP}
C {iopin.sym} -600 20 0 0 {name=p4 lab=FTN}
C {iopin.sym} -600 60 0 0 {name=p5 lab=FBP}
C {iopin.sym} -600 100 0 0 {name=p6 lab=FBN}
C {ipin.sym} -600 140 0 0 {name=p7 lab=PFOLD}
C {ipin.sym} -600 180 0 0 {name=p8 lab=PCAS}
C {ipin.sym} -600 220 0 0 {name=p9 lab=NCAS}
C {ipin.sym} -600 260 0 0 {name=p10 lab=NFOLD}
C {opin.sym} -600 300 0 0 {name=p11 lab=OUTP}
C {opin.sym} -600 340 0 0 {name=p12 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPFP l=16u w=112u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=FTP}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Top fold source, side P: 7 PFOLD units (14 fingers of 8 um, the unit finger: the kit model scales with width only up to ~10 um a finger), 3.5 uA = the N device (I) plus 1.5 uA of cascode current: at 3 uA (and at 4 uA) the saturated output dipped in overload (R16). Vsd,sat ~0.13 V so that the top node can sit at VDD - 0.15 V (R3); 1792 um2 of gate for flicker (R4).} 130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPCP l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1080 0 2 0 {name=l6 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1120 -30 0 0 {name=l7 sig_type=std_logic lab=FTP}
C {lab_pin.sym} 1120 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {Top cascode, side P: 1.5 uA at every VICM (fold 3.5 uA less the N device and the top compensation sink, I in all). W/L 10 as the PCAS replica, 40 um2: the fold source sits at the edge of saturation when fast and hot, so its cascode's flicker noise reaches the output; at 10 um2 it was 1.03 uVrms input-referred (fast_hot, VICM 0.3 V).} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNFP l=24u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l9 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 2180 0 2 0 {name=l10 sig_type=std_logic lab=NFOLD}
C {lab_pin.sym} 2220 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Bottom fold sink, side P: 7 NFOLD units, 3.5 uA (R16); nearer strong inversion (Vdsat ~0.2 V in the ~0.25 V below the bottom node) for less gm and flicker; 336 um2 (R4).} 2330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MNCP l=3u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3280 0 2 0 {name=l14 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 3320 30 0 0 {name=l15 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 3320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Bottom cascode, side P: 1.5 uA at every VICM. 21 um2 for flicker (0.73 uVrms input-referred at 4u/1u, fast_hot, VICM 0.3 V). W/L 2.3 keeps the bottom node near where the NCAS replica puts it: 8u/2u lifted it 24 mV and left the P inputs 0.10 V at VICM 0.1 V (fast_hot).} 3430 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPFN l=16u w=112u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=FTN}
C {lab_pin.sym} -20 260 2 0 {name=l18 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {Top fold source, side N: 7 PFOLD units (14 fingers of 8 um, the unit finger: the kit model scales with width only up to ~10 um a finger), 3.5 uA = the N device (I) plus 1.5 uA of cascode current: at 3 uA (and at 4 uA) the saturated output dipped in overload (R16). Vsd,sat ~0.13 V so that the top node can sit at VDD - 0.15 V (R3); 1792 um2 of gate for flicker (R4).} 130 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MPCN l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 260 2 0 {name=l22 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1120 230 0 0 {name=l23 sig_type=std_logic lab=FTN}
C {lab_pin.sym} 1120 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {Top cascode, side N: 1.5 uA at every VICM (fold 3.5 uA less the N device and the top compensation sink, I in all). W/L 10 as the PCAS replica, 40 um2: the fold source sits at the edge of saturation when fast and hot, so its cascode's flicker noise reaches the output; at 10 um2 it was 1.03 uVrms input-referred (fast_hot, VICM 0.3 V).} 1230 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=MNFN l=24u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l25 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 2180 260 2 0 {name=l26 sig_type=std_logic lab=NFOLD}
C {lab_pin.sym} 2220 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Bottom fold sink, side N: 7 NFOLD units, 3.5 uA (R16); nearer strong inversion (Vdsat ~0.2 V in the ~0.25 V below the bottom node) for less gm and flicker; 336 um2 (R4).} 2330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 260 0 0 {name=MNCN l=3u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 230 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3280 260 2 0 {name=l30 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 3320 290 0 0 {name=l31 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 3320 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Bottom cascode, side N: 1.5 uA at every VICM. 21 um2 for flicker (0.73 uVrms input-referred at 4u/1u, fast_hot, VICM 0.3 V). W/L 2.3 keeps the bottom node near where the NCAS replica puts it: 8u/2u lifted it 24 mV and left the P inputs 0.10 V at VICM 0.1 V (fast_hot).} 3430 220 0 0 0.2 0.2 {}
