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
T {qr_opamp: two-stage Miller op-amp for the transimpedance stages. First stage 0.5 uA, second 1.5 uA, all from NOA.} -600 -700 0 0 0.35 0.35 {}
T {Ports VDD VSS INP INM OUT NOA. INP = VREF (VDD/2); INM is the TIA summing node; OUT swings VREF +- 0.4 V.} -600 -660 0 0 0.35 0.35 {}
T {NOA unit: sg13_lv_nmos w=2u l=4u at 0.25 uA (qr_bias diode). Each unit is its own instance, never m.} -600 -620 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {M3 diode load, 200 um2: PMOS flicker scales with 1/(W L); strong-ish inversion (gm 3.8 uS < gm1) keeps its share low; Vsg ~0.44 V leaves M1 Vds ~0.38 V} 60 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M4 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -150 0 0 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {M4 mirror output, same as M3 (matched pair: their mismatch is input offset x gm3/gm1)} 60 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=20u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=INM}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M1 input on INM (inverting), 200 um2 for 1/f: ~2.5 uVrms 0.5-150 Hz each; moderate inversion, gm ~6 uS; Cgg ~0.84 pF on the summing node} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=20u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -270 0 0 {name=l26 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 -300 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {M6 output driver, W/L 4: ~28 uS at its 1.5-1.8 uA puts the second pole near 1 MHz past the 5 pF load; Vsg ~0.43 V matches M4's Vsd; sources 3.5 uA with Vsd < 0.2 V} 2060 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=MS1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 -120 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -150 0 0 {name=l31 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2020 -150 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MS1 second-stage sink unit 1 of 6 (0.25 uA each, 1.5 uA): the most the output can sink} 2060 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l35 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2020 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {MS2 second-stage sink unit 2 of 6 (0.25 uA each, 1.5 uA): the most the output can sink} 2060 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MS3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 180 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 150 0 0 {name=l39 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2020 150 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {MS3 second-stage sink unit 3 of 6 (0.25 uA each, 1.5 uA): the most the output can sink} 2060 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MS4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l43 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2020 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {MS4 second-stage sink unit 4 of 6 (0.25 uA each, 1.5 uA): the most the output can sink} 2060 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MS5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 480 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 450 0 0 {name=l47 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2020 450 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {MS5 second-stage sink unit 5 of 6 (0.25 uA each, 1.5 uA): the most the output can sink} 2060 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MS6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 630 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l51 sig_type=std_logic lab=NOA}
C {lab_pin.sym} 2020 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MS6 second-stage sink unit 6 of 6 (0.25 uA each, 1.5 uA): the most the output can sink} 2060 580 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4200 -300 0 0 {name=RZ w=0.5u l=250u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -330 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 4200 -270 0 0 {name=l54 sig_type=std_logic lab=Z}
T {RZ nulling resistor, rppd ~127 kOhm (500 squares): > 1/gm6 (36 kOhm) moves the Miller zero into the left half plane near 300 kHz, where it cancels the Rf x C(INM) pole} 4260 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -100 0 0 {name=CC1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -130 0 0 {name=l55 sig_type=std_logic lab=Z}
C {lab_pin.sym} 4200 -70 0 0 {name=l56 sig_type=std_logic lab=OUT}
T {CC1 Miller cap, cap_cmim 45x45 um, 3.0 pF; bottom plate (c1) on the low-impedance OUT} 4260 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4200 100 0 0 {name=CC2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 70 0 0 {name=l57 sig_type=std_logic lab=Z}
C {lab_pin.sym} 4200 130 0 0 {name=l58 sig_type=std_logic lab=OUT}
T {CC2 second half: Cc = 6.1 pF sets the unity-gain frequency gm1/(2 pi Cc) ~ 140 kHz} 4260 80 0 0 0.25 0.25 {}
