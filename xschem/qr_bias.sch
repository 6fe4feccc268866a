v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -1260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -1220 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -900 -1180 0 0 {name=p4 lab=NB}
C {opin.sym} -900 -1140 0 0 {name=p5 lab=PB}
C {opin.sym} -900 -1100 0 0 {name=p6 lab=VSWN}
C {opin.sym} -900 -1060 0 0 {name=p7 lab=VSWP}
C {opin.sym} -900 -1020 0 0 {name=p8 lab=PFOLD}
C {opin.sym} -900 -980 0 0 {name=p9 lab=PCAS}
C {opin.sym} -900 -940 0 0 {name=p10 lab=NCAS}
C {opin.sym} -900 -900 0 0 {name=p11 lab=NFOLD}
C {opin.sym} -900 -860 0 0 {name=p12 lab=NOA}
T {qr_bias: every bias net of the channel, from IBIAS alone} -600 -1700 0 0 0.5 0.5 {}
T {IBIAS, 1 uA sunk into the pin, runs through the cascode diode MK1-MK5 straight into the NB reference MNB1-MNB5.} -600 -1620 0 0 0.2 0.2 {}
T {Every other current is a long-channel mirror copy of IBIAS: NB copies feed PB, PFOLD and the PCAS replica;} -600 -1590 0 0 0.2 0.2 {}
T {PFOLD copies feed NFOLD (through the NCAS replica) and NOA. Nothing here is self-biased: with IBIAS = 0 every} -600 -1560 0 0 0.2 0.2 {}
T {branch is off, and no loop can hold a current of its own. The VSWN/VSWP divider runs from VDD alone.} -600 -1530 0 0 0.2 0.2 {}
T {Current at tt, 1.2 V, 27 C: IBIAS 1.0 + PB 0.2 + PFOLD 0.5 + NFOLD 0.5 + NOA 0.25 + PCAS replica 0.1} -600 -1500 0 0 0.2 0.2 {}
T {+ divider 0.06 = 2.62 uA, 0.12 uA over the 2.5 uA budget: the unit currents alone make 2.45 uA.} -600 -1470 0 0 0.2 0.2 {}
T {VSWN/VSWP: nine identical diodes at equal current give 4/9 and 5/9 VDD at any temperature (measured} -600 -1440 0 0 0.2 0.2 {}
T {0.4444/0.5556 VDD at 0/70 C, 1.14/1.32 V, tt/ss/ff); the switch gates leak ~25 pA against 60 nA here.} -600 -1410 0 0 0.2 0.2 {}
T {Fingers: no finger wider than 10 um (wider single fingers leave the model range and carry far too little).} -600 -1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MK1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 2 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -870 2 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -900 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -900 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {IBIAS cascode diode 1/5, 0.2 uA each: gate of MK6-MK8, so the PB and PFOLD feeds sit at the NB diode Vds} 120 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MK2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 2 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -720 2 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -750 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -750 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {IBIAS cascode diode 2/5, 0.2 uA each: gate of MK6-MK8, so the PB and PFOLD feeds sit at the NB diode Vds} 120 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MK3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 2 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -570 2 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -600 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -600 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {IBIAS cascode diode 3/5, 0.2 uA each: gate of MK6-MK8, so the PB and PFOLD feeds sit at the NB diode Vds} 120 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MK4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 2 0 {name=l25 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -420 2 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -450 0 0 {name=l27 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -450 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {IBIAS cascode diode 4/5, 0.2 uA each: gate of MK6-MK8, so the PB and PFOLD feeds sit at the NB diode Vds} 120 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MK5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l29 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -270 2 0 {name=l30 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -300 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -300 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {IBIAS cascode diode 5/5, 0.2 uA each: gate of MK6-MK8, so the PB and PFOLD feeds sit at the NB diode Vds} 120 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNB1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 2 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -120 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l35 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -150 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {NB reference unit 1/5 (tail unit w=0.5u l=20u), IBIAS straight in: 0.2 uA each} 120 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 30 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 0 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {NB reference unit 2/5 (tail unit w=0.5u l=20u), IBIAS straight in: 0.2 uA each} 120 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNB3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 2 0 {name=l41 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 180 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l43 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 150 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {NB reference unit 3/5 (tail unit w=0.5u l=20u), IBIAS straight in: 0.2 uA each} 120 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNB4 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l45 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 330 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l47 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 300 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {NB reference unit 4/5 (tail unit w=0.5u l=20u), IBIAS straight in: 0.2 uA each} 120 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MNB5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 2 0 {name=l49 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 480 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l51 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 450 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {NB reference unit 5/5 (tail unit w=0.5u l=20u), IBIAS straight in: 0.2 uA each} 120 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MPB l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -930 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -870 2 0 {name=l54 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1380 -900 0 0 {name=l55 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 -900 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {PB reference: one P tail unit (w=4u l=5u) at its unit 0.2 uA} 1520 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -750 0 0 {name=MK6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -780 2 0 {name=l57 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 -720 2 0 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1380 -750 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 -750 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {cascode: holds n1 at the NB diode Vds (uncascoded at 0.8 V the copy runs 4 % high)} 1520 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MN1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 2 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 -570 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -600 0 0 {name=l63 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 -600 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {NB unit copy: 0.2 uA for PB} 1520 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPF l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -270 2 0 {name=l66 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 1380 -300 0 0 {name=l67 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 1420 -300 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {PFOLD reference: one fold-source unit (w=16u l=16u) at its unit 0.5 uA} 1520 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MK7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 2 0 {name=l69 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 1420 -120 2 0 {name=l70 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 -150 0 0 {name=l71 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 -150 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {cascode 1/2 of the 0.5 uA PFOLD feed} 1520 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MK8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 2 0 {name=l73 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 1420 30 2 0 {name=l74 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 0 0 0 {name=l75 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 0 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {cascode 2/2 of the 0.5 uA PFOLD feed} 1520 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MN2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 2 0 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 180 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 150 0 0 {name=l79 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 150 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {NB unit copy, 0.2 uA of the 0.5 uA PFOLD feed} 1520 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 2 0 {name=l81 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 330 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l83 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 300 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {NB unit copy, 0.2 uA of the 0.5 uA PFOLD feed} 1520 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=MN5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 2 0 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 480 2 0 {name=l86 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1380 450 0 0 {name=l87 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 450 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {upper of two NB units in series: the last 0.1 uA (2.5 units in all)} 1520 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MN4 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 2 0 {name=l89 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1420 630 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l91 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 600 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {lower of two NB units in series} 1520 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -900 0 0 {name=MP1 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -930 2 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -870 2 0 {name=l94 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 2780 -900 0 0 {name=l95 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 2820 -900 2 0 {name=l96 sig_type=std_logic lab=VDD}
T {PFOLD unit copy: 0.5 uA for NFOLD, through MNC} 2920 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -750 0 0 {name=MNC l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -780 2 0 {name=l97 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 2820 -720 2 0 {name=l98 sig_type=std_logic lab=NFOLD}
C {lab_pin.sym} 2780 -750 0 0 {name=l99 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 2820 -750 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {NCAS: fold-cascode replica (l=1u) on the NFOLD diode (the sink replica); width sets fold bottom = 0.25 V} 2920 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -600 0 0 {name=MNF l=24u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 2 0 {name=l101 sig_type=std_logic lab=NFOLD}
C {lab_pin.sym} 2820 -570 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -600 0 0 {name=l103 sig_type=std_logic lab=NFOLD}
C {lab_pin.sym} 2820 -600 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {NFOLD reference: one fold-sink unit (w=2u l=24u) at its unit 0.5 uA} 2920 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MP2 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -270 2 0 {name=l106 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2780 -300 0 0 {name=l107 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 2820 -300 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {lower of two PFOLD units in series: half a unit, 0.25 uA for NOA} 2920 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -150 0 0 {name=MP3 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -180 2 0 {name=l109 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2820 -120 2 0 {name=l110 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2780 -150 0 0 {name=l111 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 2820 -150 2 0 {name=l112 sig_type=std_logic lab=VDD}
T {upper of two PFOLD units in series} 2920 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNOA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 2 0 {name=l113 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2820 30 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l115 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2820 0 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {NOA reference: one op-amp unit (w=2u l=4u) at its unit 0.25 uA} 2920 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -900 0 0 {name=MA1 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -930 2 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 -870 2 0 {name=l118 sig_type=std_logic lab=a1}
C {lab_pin.sym} 4180 -900 0 0 {name=l119 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 4220 -900 2 0 {name=l120 sig_type=std_logic lab=VDD}
T {fold-source replica 1/4: four PFOLD units in series knee at ~0.12 uA; fed 0.1 uA, x sits at VDD - 0.07 V} 4320 -912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -750 0 0 {name=MA2 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -780 2 0 {name=l121 sig_type=std_logic lab=a1}
C {lab_pin.sym} 4220 -720 2 0 {name=l122 sig_type=std_logic lab=a2}
C {lab_pin.sym} 4180 -750 0 0 {name=l123 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 4220 -750 2 0 {name=l124 sig_type=std_logic lab=VDD}
T {fold-source replica 2/4: four PFOLD units in series knee at ~0.12 uA; fed 0.1 uA, x sits at VDD - 0.07 V} 4320 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MA3 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 2 0 {name=l125 sig_type=std_logic lab=a2}
C {lab_pin.sym} 4220 -570 2 0 {name=l126 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4180 -600 0 0 {name=l127 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 4220 -600 2 0 {name=l128 sig_type=std_logic lab=VDD}
T {fold-source replica 3/4: four PFOLD units in series knee at ~0.12 uA; fed 0.1 uA, x sits at VDD - 0.07 V} 4320 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -450 0 0 {name=MA4 l=16u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -480 2 0 {name=l129 sig_type=std_logic lab=a3}
C {lab_pin.sym} 4220 -420 2 0 {name=l130 sig_type=std_logic lab=x}
C {lab_pin.sym} 4180 -450 0 0 {name=l131 sig_type=std_logic lab=PFOLD}
C {lab_pin.sym} 4220 -450 2 0 {name=l132 sig_type=std_logic lab=VDD}
T {fold-source replica 4/4: four PFOLD units in series knee at ~0.12 uA; fed 0.1 uA, x sits at VDD - 0.07 V} 4320 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=MPC l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -330 2 0 {name=l133 sig_type=std_logic lab=x}
C {lab_pin.sym} 4220 -270 2 0 {name=l134 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 4180 -300 0 0 {name=l135 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 4220 -300 2 0 {name=l136 sig_type=std_logic lab=VDD}
T {PCAS: fold-cascode replica (l=1u) at 7x its current density: fold top = VDD - 0.15 V} 4320 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MN7 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 2 0 {name=l137 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 4220 30 2 0 {name=l138 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4180 0 0 0 {name=l139 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4220 0 2 0 {name=l140 sig_type=std_logic lab=VSS}
T {upper of two NB units in series: 0.1 uA for the PCAS replica (no cascode: +-5 % moves the fold top 9 mV)} 4320 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 150 0 0 {name=MN6 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 120 2 0 {name=l141 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4220 180 2 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 150 0 0 {name=l143 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4220 150 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {lower of two NB units in series} 4320 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 300 0 0 {name=MD1 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 270 2 0 {name=l145 sig_type=std_logic lab=d1}
C {lab_pin.sym} 5620 330 2 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5580 300 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 300 2 0 {name=l148 sig_type=std_logic lab=d1}
T {divider 1/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9} 5720 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 150 0 0 {name=MD2 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 120 2 0 {name=l149 sig_type=std_logic lab=d2}
C {lab_pin.sym} 5620 180 2 0 {name=l150 sig_type=std_logic lab=d1}
C {lab_pin.sym} 5580 150 0 0 {name=l151 sig_type=std_logic lab=d1}
C {lab_pin.sym} 5620 150 2 0 {name=l152 sig_type=std_logic lab=d2}
T {divider 2/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9} 5720 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MD3 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 2 0 {name=l153 sig_type=std_logic lab=d3}
C {lab_pin.sym} 5620 30 2 0 {name=l154 sig_type=std_logic lab=d2}
C {lab_pin.sym} 5580 0 0 0 {name=l155 sig_type=std_logic lab=d2}
C {lab_pin.sym} 5620 0 2 0 {name=l156 sig_type=std_logic lab=d3}
T {divider 3/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9} 5720 -12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -150 0 0 {name=MD4 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -180 2 0 {name=l157 sig_type=std_logic lab=VSWN}
C {lab_pin.sym} 5620 -120 2 0 {name=l158 sig_type=std_logic lab=d3}
C {lab_pin.sym} 5580 -150 0 0 {name=l159 sig_type=std_logic lab=d3}
C {lab_pin.sym} 5620 -150 2 0 {name=l160 sig_type=std_logic lab=VSWN}
T {divider 4/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9 (VSWN = 4/9 VDD at its source)} 5720 -162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -300 0 0 {name=MD5 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -330 2 0 {name=l161 sig_type=std_logic lab=VSWP}
C {lab_pin.sym} 5620 -270 2 0 {name=l162 sig_type=std_logic lab=VSWN}
C {lab_pin.sym} 5580 -300 0 0 {name=l163 sig_type=std_logic lab=VSWN}
C {lab_pin.sym} 5620 -300 2 0 {name=l164 sig_type=std_logic lab=VSWP}
T {divider 5/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9 (VSWP = 5/9 VDD at its source)} 5720 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -450 0 0 {name=MD6 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -480 2 0 {name=l165 sig_type=std_logic lab=d6}
C {lab_pin.sym} 5620 -420 2 0 {name=l166 sig_type=std_logic lab=VSWP}
C {lab_pin.sym} 5580 -450 0 0 {name=l167 sig_type=std_logic lab=VSWP}
C {lab_pin.sym} 5620 -450 2 0 {name=l168 sig_type=std_logic lab=d6}
T {divider 6/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9} 5720 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -600 0 0 {name=MD7 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -630 2 0 {name=l169 sig_type=std_logic lab=d7}
C {lab_pin.sym} 5620 -570 2 0 {name=l170 sig_type=std_logic lab=d6}
C {lab_pin.sym} 5580 -600 0 0 {name=l171 sig_type=std_logic lab=d6}
C {lab_pin.sym} 5620 -600 2 0 {name=l172 sig_type=std_logic lab=d7}
T {divider 7/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9} 5720 -612 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -750 0 0 {name=MD8 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -780 2 0 {name=l173 sig_type=std_logic lab=d8}
C {lab_pin.sym} 5620 -720 2 0 {name=l174 sig_type=std_logic lab=d7}
C {lab_pin.sym} 5580 -750 0 0 {name=l175 sig_type=std_logic lab=d7}
C {lab_pin.sym} 5620 -750 2 0 {name=l176 sig_type=std_logic lab=d8}
T {divider 8/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9} 5720 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -900 0 0 {name=MD9 l=0.5u w=330u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -930 2 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5620 -870 2 0 {name=l178 sig_type=std_logic lab=d8}
C {lab_pin.sym} 5580 -900 0 0 {name=l179 sig_type=std_logic lab=d8}
C {lab_pin.sym} 5620 -900 2 0 {name=l180 sig_type=std_logic lab=VDD}
T {divider 9/9 from VSS: diode, bulk on own source (own n-well), ~60 nA, Vsg = VDD/9} 5720 -912 0 0 0.2 0.2 {}
