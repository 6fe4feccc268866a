v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=INM}
C {opin.sym} -600 -240 0 0 {name=p5 lab=OUT}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=NOA}
T {qr_opamp: two-stage Miller op-amp with a class-AB output for the transimpedance stages, all biased from NOA.} -600 -700 0 0 0.35 0.35 {}
T {Ports VDD VSS INP INM OUT NOA. INP = VREF (VDD/2); INM is the TIA summing node; OUT sinks and sources 2.5 uA.} -600 -660 0 0 0.35 0.35 {}
T {NOA unit: sg13_lv_nmos w=2u l=4u at 0.25 uA (qr_bias diode). Each unit is its own instance, never m.} -600 -620 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=40u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {M3 diode load, 400 um2: PMOS flicker scales with 1/(W L); strong inversion (gm ~2.7 uS < gm1) keeps its share low. Two fingers of 5 um, so that M3 and M4 are drawn in common centroid} 60 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M4 l=40u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -150 0 0 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {M4 mirror output, same as M3 (matched pair: their mismatch is input offset x gm3/gm1)} 60 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=INM}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M1 input on INM (inverting), 400 um2 in 2 fingers of 10 um for 1/f: ~1.8 uVrms 0.5-150 Hz each (noise_4 at fast_hot, R11); moderate inversion, gm ~6 uS; Cgg ~1.7 pF on the summing node} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=20u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 180 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 150 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 150 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M2 input on INP (non-inverting), matched to M1} 60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MT1 tail unit 1 of 2 (0.25 uA), NOA unit device} 60 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MT2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 480 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l23 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 20 450 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MT2 tail unit 2 of 2: first stage 0.5 uA} 60 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MQT l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l25 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 1020 -270 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -300 0 0 {name=l27 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 1020 -300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MQT NOA unit: 0.25 uA into the PQ diode} 1060 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MQP l=40u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -120 0 0 {name=l30 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 980 -150 0 0 {name=l31 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 1020 -150 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MQP quiet PMOS reference, W/L 0.2: strong inversion and 320 um2, because its copy MPX feeds X, where its noise current counts as noise/gm1; a longer one (l=80u) stalled the start-up transient} 1060 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MQC l=40u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l34 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 980 0 0 0 {name=l35 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 1020 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MQC copy of MQP (0.25 uA) into the NQ diode; its noise reaches Y through MNY} 1060 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MQN l=40u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l37 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1020 180 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 150 0 0 {name=l39 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1020 150 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {MQN quiet NMOS reference, W/L 0.4, 640 um2: Vds,sat 0.144 V fits under Y; at W/L 0.1 (0.187 V) MNY fell out of saturation at fast_hot and sank 17 nA short (R12)} 1060 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPX l=40u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -270 0 0 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l43 sig_type=std_logic lab=PQ}
C {lab_pin.sym} 2020 -300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {MPX floating-pair source into X, MQP unit (0.25 uA): the NOA and MQP noise it copies leaves Y again through MNY and cancels} 2060 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 0 {name=MFP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 -120 0 0 {name=l46 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1980 -150 0 0 {name=l47 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 2020 -150 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {MFP floating PMOS from X to Y: with MFN it holds VDD - X and Y at the output devices' quiescent Vgs, and lets either gate swing to a rail} 2060 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MFN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 30 0 0 {name=l50 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1980 0 0 0 {name=l51 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 2020 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MFN floating NMOS from X to Y, the other half of the pair} 2060 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MNY l=40u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2020 180 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 150 0 0 {name=l55 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 2020 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MNY floating-pair sink from Y, MQN unit (0.25 uA); wider does not help: at 20 um Y fell as MNY sank 13 nA more than MPX gave, and the margin rose 3 mV only} 2060 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MRP l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 330 0 0 {name=l58 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1980 300 0 0 {name=l59 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2020 300 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {MRP diode, M6 unit: VDD - ABP = Vsg(M6 unit) + Vsg(MFP) at 0.25 uA each; 40 um2, because its flicker noise moves both output gates} 2060 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 450 0 0 {name=MRFP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 0 {name=l61 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2020 480 0 0 {name=l62 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 1980 450 0 0 {name=l63 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 2020 450 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {MRFP1 MFP replica 1 of 2: two units at 0.25 uA match MFP at its ~0.125 uA} 2060 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MRFP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l65 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2020 630 0 0 {name=l66 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 1980 600 0 0 {name=l67 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 2020 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {MRFP2 MFP replica 2 of 2} 2060 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MRT l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 0 {name=l69 sig_type=std_logic lab=ABP}
C {lab_pin.sym} 2020 780 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 750 0 0 {name=l71 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2020 750 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MRT NOA unit: 0.25 uA down the P stack} 2060 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MRS l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -270 0 0 {name=l74 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 2980 -300 0 0 {name=l75 sig_type=std_logic lab=PR}
C {lab_pin.sym} 3020 -300 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {MRS copy of MRP (0.25 uA) down the N stack} 3060 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -150 0 0 {name=MRFN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 0 {name=l77 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 3020 -120 0 0 {name=l78 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2980 -150 0 0 {name=l79 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 3020 -150 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {MRFN1 MFN replica 1 of 2: ABN = Vgs(MN unit) + Vgs(MFN)} 3060 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MRFN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l81 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 3020 30 0 0 {name=l82 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2980 0 0 0 {name=l83 sig_type=std_logic lab=ABN}
C {lab_pin.sym} 3020 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {MRFN2 MFN replica 2 of 2} 3060 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MRN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 0 {name=l85 sig_type=std_logic lab=NR}
C {lab_pin.sym} 3020 180 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 150 0 0 {name=l87 sig_type=std_logic lab=NR}
C {lab_pin.sym} 3020 150 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {MRN diode, MN unit} 3060 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=M6A l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 -270 0 0 {name=l90 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3980 -300 0 0 {name=l91 sig_type=std_logic lab=X}
C {lab_pin.sym} 4020 -300 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {M6A output source unit 1 of 2 (idle 0.25-0.53 uA each over the corners); W/L 5 for the pair: 2.5 uA at Vsd 0.1 V with X pulled to ~0.3 V} 4060 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -150 0 0 {name=M6B l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -180 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 -120 0 0 {name=l94 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3980 -150 0 0 {name=l95 sig_type=std_logic lab=X}
C {lab_pin.sym} 4020 -150 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {M6B output source unit 2 of 2} 4060 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4020 30 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 0 0 0 {name=l99 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4020 0 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {MN1 output sink unit 1 of 2, weak inversion at rest; W/L 1 at 1 um wide, so that its idle Vgs, which is Y and MNY's Vds, keeps MNY 26 mV or more over its Vds,sat at fast_hot and the fast crossings (R12: 0.1 mV at 2u/1u); 0.7u/1u gave 40 mV but cost the loop 3 deg of phase margin} 4060 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 150 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 120 0 0 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4020 180 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 150 0 0 {name=l103 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4020 150 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {MN2 output sink unit 2 of 2: sinks the whole fold current (2 uA and more) at every corner} 4060 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5200 -300 0 0 {name=RZ1 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 -330 0 0 {name=l105 sig_type=std_logic lab=X}
C {lab_pin.sym} 5200 -270 0 0 {name=l106 sig_type=std_logic lab=Z1}
T {RZ1 to RZ5 nulling resistor, rppd ~127 kOhm (500 squares): > 1/gm(M6 + MN) moves the Miller zero into the left half plane near 300 kHz, where it cancels the Rf x C(INM) pole. Five series strips of 100 squares, as drawn} 5200 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5350 -300 0 0 {name=RZ2 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5350 -330 0 0 {name=l111 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 5350 -270 0 0 {name=l112 sig_type=std_logic lab=Z2}
C {sg13g2_pr/rppd.sym} 5500 -300 0 0 {name=RZ3 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 -330 0 0 {name=l113 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 5500 -270 0 0 {name=l114 sig_type=std_logic lab=Z3}
C {sg13g2_pr/rppd.sym} 5650 -300 0 0 {name=RZ4 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5650 -330 0 0 {name=l115 sig_type=std_logic lab=Z3}
C {lab_pin.sym} 5650 -270 0 0 {name=l116 sig_type=std_logic lab=Z4}
C {sg13g2_pr/rppd.sym} 5800 -300 0 0 {name=RZ5 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 -330 0 0 {name=l117 sig_type=std_logic lab=Z4}
C {lab_pin.sym} 5800 -270 0 0 {name=l118 sig_type=std_logic lab=Z}
C {sg13g2_pr/cap_cmim.sym} 5200 -100 0 0 {name=CC1A model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 -130 0 0 {name=l119 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5200 -70 0 0 {name=l120 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 5350 -100 0 0 {name=CC1B model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5350 -130 0 0 {name=l121 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5350 -70 0 0 {name=l122 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 5500 -100 0 0 {name=CC1C model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5500 -130 0 0 {name=l123 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5500 -70 0 0 {name=l124 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 5650 -100 0 0 {name=CC1D model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5650 -130 0 0 {name=l125 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5650 -70 0 0 {name=l126 sig_type=std_logic lab=OUT}
T {CC1A to CC1D Miller cap, four cap_cmim units of 22.5 x 22.5 um (3.0 pF), because Magic's generator takes at most 30 um a side; top plate (c0) on Z, bottom plate (c1) on the low-impedance OUT} 5200 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5200 100 0 0 {name=CC2A model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 70 0 0 {name=l127 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5200 130 0 0 {name=l128 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 5350 100 0 0 {name=CC2B model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5350 70 0 0 {name=l129 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5350 130 0 0 {name=l130 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 5500 100 0 0 {name=CC2C model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5500 70 0 0 {name=l131 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5500 130 0 0 {name=l132 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 5650 100 0 0 {name=CC2D model=cap_cmim w=22.5u l=22.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5650 70 0 0 {name=l133 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5650 130 0 0 {name=l134 sig_type=std_logic lab=OUT}
T {CC2A to CC2D second half: Cc = 6.1 pF sets the loop's unity-gain frequency, 105-120 kHz} 5200 180 0 0 0.25 0.25 {}
