v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qr_step} -400 -700 0 0 0.5 0.5 {}
T {Quarail offset-step DAC of one channel: a PMOS M-2M ladder on the N replica's gate (RN, I_N / 10 in qr_input)} -400 -640 0 0 0.25 0.25 {}
T {splits a copy of I_N into binary legs of 32, 16, 8, 4, 2 and 1 units and a fixed terminating unit. Each leg is} -400 -618 0 0 0.25 0.25 {}
T {steered by its bit to FBP (bit high) or FBN (bit low) and never switched off, so the DAC's common-mode current} -400 -596 0 0 0.25 0.25 {}
T {is the same at every code. The terminating unit always goes to FBN: at code 32 both sides carry 32 units.} -400 -574 0 0 0.25 0.25 {}
T {I(FBP) - I(FBN) = 2 (code - 32) Iu, with Iu = I_N / 640 (1.25 nA at I_N = 4 uA, 45 uV at the input).} -400 -552 0 0 0.25 0.25 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=RN}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=S0}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=S1}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=S2}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=S3}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=S4}
C {ipin.sym} -600 20 0 0 {name=p9 lab=S5}
C {iopin.sym} -600 60 0 0 {name=p10 lab=FBP}
C {iopin.sym} -600 100 0 0 {name=p11 lab=FBN}
T {Ladder unit 1.6u/100u, W/L 0.016 (a fifth of RN's 0.08): 80 nA in all at I_N = 4 uA, the density of RN, Vov ~0.25 V. 160 um2 for sigma(dVT) 0.17 mV, so that |INL| stays under 0.5 LSB over codes 16 to 48.} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA5 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=X5}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Bit 5 leg (32 units), upper half} 130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MB5 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l5 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1080 0 2 0 {name=l6 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 -30 0 0 {name=l7 sig_type=std_logic lab=X5}
C {lab_pin.sym} 1120 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {Lower half: saturated, its drain at the bottom fold node} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MR1 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2180 0 2 0 {name=l10 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2220 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {Series unit to the next ladder node} 2330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MA4 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l13 sig_type=std_logic lab=X4}
C {lab_pin.sym} -20 260 2 0 {name=l14 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 260 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MB4 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l17 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1080 260 2 0 {name=l18 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 230 0 0 {name=l19 sig_type=std_logic lab=X4}
C {lab_pin.sym} 1120 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 260 0 0 {name=MR2 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l21 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2180 260 2 0 {name=l22 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2220 230 0 0 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2220 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MA3 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l25 sig_type=std_logic lab=X3}
C {lab_pin.sym} -20 520 2 0 {name=l26 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 490 0 0 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 520 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=MB3 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 0 {name=l29 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1080 520 2 0 {name=l30 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 490 0 0 {name=l31 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1120 520 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 520 0 0 {name=MR3 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 550 0 0 {name=l33 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2180 520 2 0 {name=l34 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2220 490 0 0 {name=l35 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2220 520 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MA2 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l37 sig_type=std_logic lab=X2}
C {lab_pin.sym} -20 780 2 0 {name=l38 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 750 0 0 {name=l39 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 780 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=MB2 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 810 0 0 {name=l41 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1080 780 2 0 {name=l42 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 750 0 0 {name=l43 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1120 780 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 780 0 0 {name=MR4 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 810 0 0 {name=l45 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2180 780 2 0 {name=l46 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2220 750 0 0 {name=l47 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2220 780 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MA1 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l49 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 1040 2 0 {name=l50 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 1010 0 0 {name=l51 sig_type=std_logic lab=N4}
C {lab_pin.sym} 20 1040 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1040 0 0 {name=MB1 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l53 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1080 1040 2 0 {name=l54 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 1010 0 0 {name=l55 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1120 1040 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1040 0 0 {name=MR5 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=l57 sig_type=std_logic lab=N5}
C {lab_pin.sym} 2180 1040 2 0 {name=l58 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2220 1010 0 0 {name=l59 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2220 1040 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MA0 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l61 sig_type=std_logic lab=X0}
C {lab_pin.sym} -20 1300 2 0 {name=l62 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 1270 0 0 {name=l63 sig_type=std_logic lab=N5}
C {lab_pin.sym} 20 1300 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {Bit 0 leg (1 unit), upper half} 130 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MB0 l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1330 0 0 {name=l65 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1080 1300 2 0 {name=l66 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 1270 0 0 {name=l67 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1120 1300 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MTA l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l69 sig_type=std_logic lab=XT}
C {lab_pin.sym} -20 1560 2 0 {name=l70 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 1530 0 0 {name=l71 sig_type=std_logic lab=N5}
C {lab_pin.sym} 20 1560 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {Terminating unit (1 unit), upper half} 130 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1560 0 0 {name=MTB l=100u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1590 0 0 {name=l73 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1080 1560 2 0 {name=l74 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 1530 0 0 {name=l75 sig_type=std_logic lab=XT}
C {lab_pin.sym} 1120 1560 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1560 0 0 {name=MST l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1590 0 0 {name=l77 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 2180 1560 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1530 0 0 {name=l79 sig_type=std_logic lab=DT}
C {lab_pin.sym} 2220 1560 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {Always-on switch: the terminating unit sees the legs' drain drop} 2330 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MSP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l81 sig_type=std_logic lab=FBP}
C {lab_pin.sym} -20 1920 2 0 {name=l82 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 20 1890 0 0 {name=l83 sig_type=std_logic lab=D0}
C {lab_pin.sym} 20 1920 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {Bit 0 to FBP when S0 is high} 130 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1920 0 0 {name=MSN0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1950 0 0 {name=l85 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 1920 2 0 {name=l86 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1120 1890 0 0 {name=l87 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1120 1920 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {to FBN when low; one of the two is always on} 1230 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1920 0 0 {name=MI0N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1890 0 0 {name=l89 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 2180 1920 2 0 {name=l90 sig_type=std_logic lab=S0}
C {lab_pin.sym} 2220 1950 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1920 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {Bit inverter, static} 2330 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1920 0 0 {name=MI0P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1950 0 0 {name=l93 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 3280 1920 2 0 {name=l94 sig_type=std_logic lab=S0}
C {lab_pin.sym} 3320 1890 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 1920 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2180 0 0 {name=MSP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l97 sig_type=std_logic lab=FBP}
C {lab_pin.sym} -20 2180 2 0 {name=l98 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 20 2150 0 0 {name=l99 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 2180 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2180 0 0 {name=MSN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2210 0 0 {name=l101 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 2180 2 0 {name=l102 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1120 2150 0 0 {name=l103 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1120 2180 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2180 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2150 0 0 {name=l105 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 2180 2180 2 0 {name=l106 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2220 2210 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2180 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2180 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2210 0 0 {name=l109 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 3280 2180 2 0 {name=l110 sig_type=std_logic lab=S1}
C {lab_pin.sym} 3320 2150 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 2180 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2440 0 0 {name=MSP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l113 sig_type=std_logic lab=FBP}
C {lab_pin.sym} -20 2440 2 0 {name=l114 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 20 2410 0 0 {name=l115 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 2440 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2440 0 0 {name=MSN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2470 0 0 {name=l117 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 2440 2 0 {name=l118 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1120 2410 0 0 {name=l119 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1120 2440 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2440 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2410 0 0 {name=l121 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 2180 2440 2 0 {name=l122 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2220 2470 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2440 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2440 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2470 0 0 {name=l125 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 3280 2440 2 0 {name=l126 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3320 2410 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 2440 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MSP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l129 sig_type=std_logic lab=FBP}
C {lab_pin.sym} -20 2700 2 0 {name=l130 sig_type=std_logic lab=S3B}
C {lab_pin.sym} 20 2670 0 0 {name=l131 sig_type=std_logic lab=D3}
C {lab_pin.sym} 20 2700 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2700 0 0 {name=MSN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2730 0 0 {name=l133 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 2700 2 0 {name=l134 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1120 2670 0 0 {name=l135 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1120 2700 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2700 0 0 {name=MI3N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2670 0 0 {name=l137 sig_type=std_logic lab=S3B}
C {lab_pin.sym} 2180 2700 2 0 {name=l138 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2220 2730 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2700 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2700 0 0 {name=MI3P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2730 0 0 {name=l141 sig_type=std_logic lab=S3B}
C {lab_pin.sym} 3280 2700 2 0 {name=l142 sig_type=std_logic lab=S3}
C {lab_pin.sym} 3320 2670 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 2700 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2960 0 0 {name=MSP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2990 0 0 {name=l145 sig_type=std_logic lab=FBP}
C {lab_pin.sym} -20 2960 2 0 {name=l146 sig_type=std_logic lab=S4B}
C {lab_pin.sym} 20 2930 0 0 {name=l147 sig_type=std_logic lab=D4}
C {lab_pin.sym} 20 2960 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2960 0 0 {name=MSN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2990 0 0 {name=l149 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 2960 2 0 {name=l150 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1120 2930 0 0 {name=l151 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1120 2960 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2960 0 0 {name=MI4N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2930 0 0 {name=l153 sig_type=std_logic lab=S4B}
C {lab_pin.sym} 2180 2960 2 0 {name=l154 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2220 2990 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2960 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2960 0 0 {name=MI4P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2990 0 0 {name=l157 sig_type=std_logic lab=S4B}
C {lab_pin.sym} 3280 2960 2 0 {name=l158 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3320 2930 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 2960 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3220 0 0 {name=MSP5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3250 0 0 {name=l161 sig_type=std_logic lab=FBP}
C {lab_pin.sym} -20 3220 2 0 {name=l162 sig_type=std_logic lab=S5B}
C {lab_pin.sym} 20 3190 0 0 {name=l163 sig_type=std_logic lab=D5}
C {lab_pin.sym} 20 3220 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3220 0 0 {name=MSN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3250 0 0 {name=l165 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 3220 2 0 {name=l166 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1120 3190 0 0 {name=l167 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1120 3220 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3220 0 0 {name=MI5N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3190 0 0 {name=l169 sig_type=std_logic lab=S5B}
C {lab_pin.sym} 2180 3220 2 0 {name=l170 sig_type=std_logic lab=S5}
C {lab_pin.sym} 2220 3250 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 3220 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 3220 0 0 {name=MI5P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 3250 0 0 {name=l173 sig_type=std_logic lab=S5B}
C {lab_pin.sym} 3280 3220 2 0 {name=l174 sig_type=std_logic lab=S5}
C {lab_pin.sym} 3320 3190 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 3220 0 0 {name=l176 sig_type=std_logic lab=VDD}
