v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qr_input} -400 -600 0 0 0.5 0.5 {}
T {Quarail input stage: parallel N and P pairs in weak inversion; constant Gm by steering the inactive pair tail into the active one} -400 -540 0 0 0.25 0.25 {}
T {(switches MSN, MSP and three simple long-channel mirrors: tail bias, MSN to P tail, MSP to N tail; one Vdsat a tail, one Vgs a mirror input).} -400 -518 0 0 0.25 0.25 {}
T {Output common-mode compensation: half of each pair current, mirrored to the opposite side of the folded cascode (top sinks carry I_P/2,} -400 -496 0 0 0.25 0.25 {}
T {bottom sources I_N/2), from replicas built from copies of the actual currents. One 4-bit code scales all four outputs: 2 % units 1, 2, 4, 8.} -400 -474 0 0 0.25 0.25 {}
T {Technique: "A compensation structure for the output common-mode current of a rail-to-rail constant-gm transconductance stage", section II.} -400 -452 0 0 0.25 0.25 {}
T {Unit current of NB and PB: 0.2 uA (doc/design.md). Cells of the compensation: NMOS 0.4u/100u, PMOS 0.8u/50u, 4 % of an output each.} -400 -430 0 0 0.25 0.25 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -20 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 20 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 60 0 0 {name=p5 lab=NB}
C {ipin.sym} -600 100 0 0 {name=p6 lab=PB}
C {ipin.sym} -600 140 0 0 {name=p7 lab=VSWN}
C {ipin.sym} -600 180 0 0 {name=p8 lab=VSWP}
C {ipin.sym} -600 220 0 0 {name=p9 lab=T0}
C {ipin.sym} -600 260 0 0 {name=p10 lab=T1}
C {ipin.sym} -600 300 0 0 {name=p11 lab=T2}
C {ipin.sym} -600 340 0 0 {name=p12 lab=T3}
C {iopin.sym} -600 380 0 0 {name=p13 lab=FTP}
C {iopin.sym} -600 420 0 0 {name=p14 lab=FTN}
C {iopin.sym} -600 460 0 0 {name=p15 lab=FBP}
C {iopin.sym} -600 500 0 0 {name=p16 lab=FBN}
C {iopin.sym} -600 540 0 0 {name=p17 lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=FTP}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {N input (INP): weak inversion, 1 uA at mid-rail and 2 uA near the top rail in W/L 20 (gm/Id ~27 /V); 500 um2 of gate for flicker. Drain to the P side (FTP).} 130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN2 l=5u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l5 sig_type=std_logic lab=FTN}
C {lab_pin.sym} 1080 0 2 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1120 30 0 0 {name=l7 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1120 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {N input (INN): as MN1, drain to the N side (FTN).} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MP1 l=4u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l9 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 2180 0 2 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2220 -30 0 0 {name=l11 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2220 0 0 0 {name=l12 sig_type=std_logic lab=SP}
T {P input (INP): 24 fingers of 10 um (the kit model scales with width only up to ~10 um a finger). W/L 60 gives the P pair the N pair gm/Id (PMOS mobility is lower); 960 um2 for flicker. Bulk on SP: own n-well, no body effect, more tail headroom. Drain to FBP.} 2330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MP2 l=4u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 30 0 0 {name=l13 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 3280 0 2 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 3320 -30 0 0 {name=l15 sig_type=std_logic lab=SP}
C {lab_pin.sym} 3320 0 0 0 {name=l16 sig_type=std_logic lab=SP}
T {P input (INN): as MP1, drain to FBN.} 3430 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSN l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=DSN}
C {lab_pin.sym} -20 260 2 0 {name=l18 sig_type=std_logic lab=VSWN}
C {lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {N-side current switch: W/L 40, twice one N input device, so the hand-over centres at VICM = VSWN; below it MSN takes the N tail. Its noise is common mode: L 2u.} 130 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=MSP l=2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l21 sig_type=std_logic lab=DSP}
C {lab_pin.sym} 1080 260 2 0 {name=l22 sig_type=std_logic lab=VSWP}
C {lab_pin.sym} 1120 230 0 0 {name=l23 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1120 260 0 0 {name=l24 sig_type=std_logic lab=SP}
T {P-side current switch: W/L 120, twice one P input device; above VSWP it takes the P tail. Bulk on SP like the pair.} 1230 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=MTN l=20u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l25 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2180 260 2 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2220 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {N tail: 10 NB units, 2 uA. Narrow and long: a wide weak-inversion tail has a DIBL that moves the N current by 9 % across the top half of the rail, which the replicas cannot see.} 2330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 260 0 0 {name=MTP l=5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 290 0 0 {name=l29 sig_type=std_logic lab=SP}
C {lab_pin.sym} 3280 260 2 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3320 230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {P tail: 10 PB units, 2 uA, weak to moderate inversion for a Vsd,sat of ~0.1 V (P headroom at 1.14 V).} 3430 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MDN l=5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l33 sig_type=std_logic lab=DSN}
C {lab_pin.sym} -20 520 2 0 {name=l34 sig_type=std_logic lab=DSN}
C {lab_pin.sym} 20 490 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {Steering mirror 1 input: takes the current that MSN diverts from the N tail (one Vsg).} 130 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=MON l=5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 550 0 0 {name=l37 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1080 520 2 0 {name=l38 sig_type=std_logic lab=DSN}
C {lab_pin.sym} 1120 490 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 520 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {Steering mirror 1 output: adds the diverted N-tail current to the P tail 1:1, so I_N + I_P = 2I (one Vdsat).} 1230 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 520 0 0 {name=MCNP l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 550 0 0 {name=l41 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2180 520 2 0 {name=l42 sig_type=std_logic lab=DSN}
C {lab_pin.sym} 2220 490 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 520 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {1/10 copy of the diverted current into the P replica (I_P = I + I_MSN - I_MSP).} 2330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 520 0 0 {name=MCNN l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 550 0 0 {name=l45 sig_type=std_logic lab=RN}
C {lab_pin.sym} 3280 520 2 0 {name=l46 sig_type=std_logic lab=DSN}
C {lab_pin.sym} 3320 490 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 520 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {1/10 copy of the diverted current into the N replica node, where it subtracts (I_N = I + I_MSP - I_MSN).} 3430 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MDP l=20u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l49 sig_type=std_logic lab=DSP}
C {lab_pin.sym} -20 780 2 0 {name=l50 sig_type=std_logic lab=DSP}
C {lab_pin.sym} 20 810 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {Steering mirror 2 input: takes the current that MSP diverts from the P tail (NB unit size).} 130 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=MOP l=20u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 0 {name=l53 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1080 780 2 0 {name=l54 sig_type=std_logic lab=DSP}
C {lab_pin.sym} 1120 810 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 780 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Steering mirror 2 output: adds the diverted P-tail current to the N tail 1:1.} 1230 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 780 0 0 {name=MCPP l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 750 0 0 {name=l57 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2180 780 2 0 {name=l58 sig_type=std_logic lab=DSP}
C {lab_pin.sym} 2220 810 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 780 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1/10 copy of the P current that MSP diverts, out of the P replica node (subtracts).} 2330 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 780 0 0 {name=MCPN l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 750 0 0 {name=l61 sig_type=std_logic lab=RN}
C {lab_pin.sym} 3280 780 2 0 {name=l62 sig_type=std_logic lab=DSP}
C {lab_pin.sym} 3320 810 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {1/10 copy of the current steered into the N tail, into the N replica node (adds).} 3430 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MCBP l=5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l65 sig_type=std_logic lab=RP}
C {lab_pin.sym} -20 1040 2 0 {name=l66 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1010 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {1/10 copy of the P tail (one PB unit) into the P replica.} 130 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=MCBN l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 0 {name=l69 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1080 1040 2 0 {name=l70 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1120 1070 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1040 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {1/10 copy of the N tail (one NB unit) into the N replica.} 1230 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1040 0 0 {name=MRP l=100u w=2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1010 0 0 {name=l73 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2180 1040 2 0 {name=l74 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2220 1070 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1040 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {P replica: carries I_P/10 (0.2 uA at mid-rail). Strong inversion (Vov ~0.25 V), 5 cells of 0.4u/100u, the cell of the top sinks (R1).} 2330 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1040 0 0 {name=MRN l=50u w=4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1070 0 0 {name=l77 sig_type=std_logic lab=RN}
C {lab_pin.sym} 3280 1040 2 0 {name=l78 sig_type=std_logic lab=RN}
C {lab_pin.sym} 3320 1010 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 1040 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {N replica: carries I_N/10. Strong inversion, 5 cells of 0.8u/50u, the cell of the bottom sources (R1).} 3430 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MI0N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l81 sig_type=std_logic lab=T0B}
C {lab_pin.sym} -20 1300 2 0 {name=l82 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 1330 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {Trim bit 0 inverter: drives the PMOS switches (on when T0 is high). Static: no supply current.} 130 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MI0P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1330 0 0 {name=l85 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1080 1300 2 0 {name=l86 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1120 1270 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1300 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {Trim bit 0 inverter, pull-up.} 1230 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 0 {name=l89 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2180 1300 2 0 {name=l90 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2220 1330 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1300 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {Trim bit 1 inverter: drives the PMOS switches (on when T1 is high). Static: no supply current.} 2330 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1300 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1330 0 0 {name=l93 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 3280 1300 2 0 {name=l94 sig_type=std_logic lab=T1}
C {lab_pin.sym} 3320 1270 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 1300 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {Trim bit 1 inverter, pull-up.} 3430 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MI2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l97 sig_type=std_logic lab=T2B}
C {lab_pin.sym} -20 1560 2 0 {name=l98 sig_type=std_logic lab=T2}
C {lab_pin.sym} 20 1590 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {Trim bit 2 inverter: drives the PMOS switches (on when T2 is high). Static: no supply current.} 130 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1560 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1590 0 0 {name=l101 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1080 1560 2 0 {name=l102 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1120 1530 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1560 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {Trim bit 2 inverter, pull-up.} 1230 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1560 0 0 {name=MI3N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1530 0 0 {name=l105 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 2180 1560 2 0 {name=l106 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2220 1590 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1560 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {Trim bit 3 inverter: drives the PMOS switches (on when T3 is high). Static: no supply current.} 2330 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1560 0 0 {name=MI3P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1590 0 0 {name=l109 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 3280 1560 2 0 {name=l110 sig_type=std_logic lab=T3}
C {lab_pin.sym} 3320 1530 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 1560 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {Trim bit 3 inverter, pull-up.} 3430 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MKTP0 l=100u w=8.8u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l113 sig_type=std_logic lab=KTP0}
C {lab_pin.sym} -20 1820 2 0 {name=l114 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 1850 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1820 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {Top sink, side P, base: 22 cells = 88 % of I_P/2 (the copies leave the compensation ~3.5 % short: base 88 % puts the typical optimum on code 8). Strong inversion, 880 um2 (R1).} 130 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1820 0 0 {name=MSTP0 l=0.5u w=11u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1790 0 0 {name=l117 sig_type=std_logic lab=FTP}
C {lab_pin.sym} 1080 1820 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1850 0 0 {name=l119 sig_type=std_logic lab=KTP0}
C {lab_pin.sym} 1120 1820 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {Always-on drain switch of the base, scaled with it, so the base and the trim units see the same Vds.} 1230 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MKTP1 l=200u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l121 sig_type=std_logic lab=KTP1}
C {lab_pin.sym} -20 2080 2 0 {name=l122 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 2110 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {Top sink trim unit 1 (1 x 2 % of I_P/2): two cells in series (one 0.4u/200u device); own instance, so its mismatch is its own.} 130 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2080 0 0 {name=MSTP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2050 0 0 {name=l125 sig_type=std_logic lab=FTP}
C {lab_pin.sym} 1080 2080 2 0 {name=l126 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1120 2110 0 0 {name=l127 sig_type=std_logic lab=KTP1}
C {lab_pin.sym} 1120 2080 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {Drain-side switch of trim bit 0 (on when T0 is high).} 1230 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MKTP2 l=100u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l129 sig_type=std_logic lab=KTP2}
C {lab_pin.sym} -20 2340 2 0 {name=l130 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 2370 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {Top sink trim unit 2 (2 x 2 % of I_P/2): 1 cell(s) of 0.4u/100u; own instance, so its mismatch is its own.} 130 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2340 0 0 {name=MSTP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2310 0 0 {name=l133 sig_type=std_logic lab=FTP}
C {lab_pin.sym} 1080 2340 2 0 {name=l134 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1120 2370 0 0 {name=l135 sig_type=std_logic lab=KTP2}
C {lab_pin.sym} 1120 2340 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {Drain-side switch of trim bit 1 (on when T1 is high).} 1230 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MKTP3 l=100u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l137 sig_type=std_logic lab=KTP3}
C {lab_pin.sym} -20 2600 2 0 {name=l138 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 2630 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {Top sink trim unit 4 (4 x 2 % of I_P/2): 2 cell(s) of 0.4u/100u; own instance, so its mismatch is its own.} 130 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2600 0 0 {name=MSTP3 l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 0 {name=l141 sig_type=std_logic lab=FTP}
C {lab_pin.sym} 1080 2600 2 0 {name=l142 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1120 2630 0 0 {name=l143 sig_type=std_logic lab=KTP3}
C {lab_pin.sym} 1120 2600 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {Drain-side switch of trim bit 2 (on when T2 is high).} 1230 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MKTP4 l=100u w=1.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l145 sig_type=std_logic lab=KTP4}
C {lab_pin.sym} -20 2860 2 0 {name=l146 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 2890 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {Top sink trim unit 8 (8 x 2 % of I_P/2): 4 cell(s) of 0.4u/100u; own instance, so its mismatch is its own.} 130 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2860 0 0 {name=MSTP4 l=0.5u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2830 0 0 {name=l149 sig_type=std_logic lab=FTP}
C {lab_pin.sym} 1080 2860 2 0 {name=l150 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1120 2890 0 0 {name=l151 sig_type=std_logic lab=KTP4}
C {lab_pin.sym} 1120 2860 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {Drain-side switch of trim bit 3 (on when T3 is high).} 1230 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MKTN0 l=100u w=8.8u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l153 sig_type=std_logic lab=KTN0}
C {lab_pin.sym} -20 3120 2 0 {name=l154 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 3150 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {Top sink, side N, base: 22 cells = 88 % of I_P/2 (the copies leave the compensation ~3.5 % short: base 88 % puts the typical optimum on code 8). Strong inversion, 880 um2 (R1).} 130 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3120 0 0 {name=MSTN0 l=0.5u w=11u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3090 0 0 {name=l157 sig_type=std_logic lab=FTN}
C {lab_pin.sym} 1080 3120 2 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 3150 0 0 {name=l159 sig_type=std_logic lab=KTN0}
C {lab_pin.sym} 1120 3120 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {Always-on drain switch of the base, scaled with it, so the base and the trim units see the same Vds.} 1230 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MKTN1 l=200u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l161 sig_type=std_logic lab=KTN1}
C {lab_pin.sym} -20 3380 2 0 {name=l162 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 3410 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3380 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {Top sink trim unit 1 (1 x 2 % of I_P/2): two cells in series (one 0.4u/200u device); own instance, so its mismatch is its own.} 130 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3380 0 0 {name=MSTN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3350 0 0 {name=l165 sig_type=std_logic lab=FTN}
C {lab_pin.sym} 1080 3380 2 0 {name=l166 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1120 3410 0 0 {name=l167 sig_type=std_logic lab=KTN1}
C {lab_pin.sym} 1120 3380 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {Drain-side switch of trim bit 0 (on when T0 is high).} 1230 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MKTN2 l=100u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l169 sig_type=std_logic lab=KTN2}
C {lab_pin.sym} -20 3640 2 0 {name=l170 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 3670 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3640 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {Top sink trim unit 2 (2 x 2 % of I_P/2): 1 cell(s) of 0.4u/100u; own instance, so its mismatch is its own.} 130 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3640 0 0 {name=MSTN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3610 0 0 {name=l173 sig_type=std_logic lab=FTN}
C {lab_pin.sym} 1080 3640 2 0 {name=l174 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1120 3670 0 0 {name=l175 sig_type=std_logic lab=KTN2}
C {lab_pin.sym} 1120 3640 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {Drain-side switch of trim bit 1 (on when T1 is high).} 1230 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MKTN3 l=100u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l177 sig_type=std_logic lab=KTN3}
C {lab_pin.sym} -20 3900 2 0 {name=l178 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 3930 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3900 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {Top sink trim unit 4 (4 x 2 % of I_P/2): 2 cell(s) of 0.4u/100u; own instance, so its mismatch is its own.} 130 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3900 0 0 {name=MSTN3 l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3870 0 0 {name=l181 sig_type=std_logic lab=FTN}
C {lab_pin.sym} 1080 3900 2 0 {name=l182 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1120 3930 0 0 {name=l183 sig_type=std_logic lab=KTN3}
C {lab_pin.sym} 1120 3900 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {Drain-side switch of trim bit 2 (on when T2 is high).} 1230 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MKTN4 l=100u w=1.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l185 sig_type=std_logic lab=KTN4}
C {lab_pin.sym} -20 4160 2 0 {name=l186 sig_type=std_logic lab=RP}
C {lab_pin.sym} 20 4190 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4160 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {Top sink trim unit 8 (8 x 2 % of I_P/2): 4 cell(s) of 0.4u/100u; own instance, so its mismatch is its own.} 130 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4160 0 0 {name=MSTN4 l=0.5u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 4130 0 0 {name=l189 sig_type=std_logic lab=FTN}
C {lab_pin.sym} 1080 4160 2 0 {name=l190 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1120 4190 0 0 {name=l191 sig_type=std_logic lab=KTN4}
C {lab_pin.sym} 1120 4160 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {Drain-side switch of trim bit 3 (on when T3 is high).} 1230 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=MKBP0 l=50u w=17.6u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4450 0 0 {name=l193 sig_type=std_logic lab=KBP0}
C {lab_pin.sym} -20 4420 2 0 {name=l194 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 4390 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4420 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {Bottom source, side P, base: 22 cells = 88 % of I_N/2, strong inversion, 880 um2 (R1).} 130 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4420 0 0 {name=MSBP0 l=0.5u w=22u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 4450 0 0 {name=l197 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 1080 4420 2 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 4390 0 0 {name=l199 sig_type=std_logic lab=KBP0}
C {lab_pin.sym} 1120 4420 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {Always-on drain switch of the base, scaled with it.} 1230 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4680 0 0 {name=MKBP1 l=100u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4710 0 0 {name=l201 sig_type=std_logic lab=KBP1}
C {lab_pin.sym} -20 4680 2 0 {name=l202 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 4650 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4680 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {Bottom source trim unit 1 (1 x 2 % of I_N/2): two cells in series (one 0.8u/100u device); own instance.} 130 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4680 0 0 {name=MSBP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 4710 0 0 {name=l205 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 1080 4680 2 0 {name=l206 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1120 4650 0 0 {name=l207 sig_type=std_logic lab=KBP1}
C {lab_pin.sym} 1120 4680 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {Drain-side switch of trim bit 0 (on when T0 is high).} 1230 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4940 0 0 {name=MKBP2 l=50u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4970 0 0 {name=l209 sig_type=std_logic lab=KBP2}
C {lab_pin.sym} -20 4940 2 0 {name=l210 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 4910 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4940 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {Bottom source trim unit 2 (2 x 2 % of I_N/2): 1 cell(s) of 0.8u/50u; own instance.} 130 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4940 0 0 {name=MSBP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 4970 0 0 {name=l213 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 1080 4940 2 0 {name=l214 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1120 4910 0 0 {name=l215 sig_type=std_logic lab=KBP2}
C {lab_pin.sym} 1120 4940 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {Drain-side switch of trim bit 1 (on when T1 is high).} 1230 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=MKBP3 l=50u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5230 0 0 {name=l217 sig_type=std_logic lab=KBP3}
C {lab_pin.sym} -20 5200 2 0 {name=l218 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 5170 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5200 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {Bottom source trim unit 4 (4 x 2 % of I_N/2): 2 cell(s) of 0.8u/50u; own instance.} 130 5160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 5200 0 0 {name=MSBP3 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 5230 0 0 {name=l221 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 1080 5200 2 0 {name=l222 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1120 5170 0 0 {name=l223 sig_type=std_logic lab=KBP3}
C {lab_pin.sym} 1120 5200 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {Drain-side switch of trim bit 2 (on when T2 is high).} 1230 5160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5460 0 0 {name=MKBP4 l=50u w=3.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5490 0 0 {name=l225 sig_type=std_logic lab=KBP4}
C {lab_pin.sym} -20 5460 2 0 {name=l226 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 5430 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5460 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {Bottom source trim unit 8 (8 x 2 % of I_N/2): 4 cell(s) of 0.8u/50u; own instance.} 130 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 5460 0 0 {name=MSBP4 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 5490 0 0 {name=l229 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 1080 5460 2 0 {name=l230 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1120 5430 0 0 {name=l231 sig_type=std_logic lab=KBP4}
C {lab_pin.sym} 1120 5460 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {Drain-side switch of trim bit 3 (on when T3 is high).} 1230 5420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5720 0 0 {name=MKBN0 l=50u w=17.6u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5750 0 0 {name=l233 sig_type=std_logic lab=KBN0}
C {lab_pin.sym} -20 5720 2 0 {name=l234 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 5690 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5720 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {Bottom source, side N, base: 22 cells = 88 % of I_N/2, strong inversion, 880 um2 (R1).} 130 5680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 5720 0 0 {name=MSBN0 l=0.5u w=22u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 5750 0 0 {name=l237 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 5720 2 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 5690 0 0 {name=l239 sig_type=std_logic lab=KBN0}
C {lab_pin.sym} 1120 5720 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {Always-on drain switch of the base, scaled with it.} 1230 5680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5980 0 0 {name=MKBN1 l=100u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6010 0 0 {name=l241 sig_type=std_logic lab=KBN1}
C {lab_pin.sym} -20 5980 2 0 {name=l242 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 5950 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5980 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {Bottom source trim unit 1 (1 x 2 % of I_N/2): two cells in series (one 0.8u/100u device); own instance.} 130 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 5980 0 0 {name=MSBN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 6010 0 0 {name=l245 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 5980 2 0 {name=l246 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1120 5950 0 0 {name=l247 sig_type=std_logic lab=KBN1}
C {lab_pin.sym} 1120 5980 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {Drain-side switch of trim bit 0 (on when T0 is high).} 1230 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6240 0 0 {name=MKBN2 l=50u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6270 0 0 {name=l249 sig_type=std_logic lab=KBN2}
C {lab_pin.sym} -20 6240 2 0 {name=l250 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 6210 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 6240 0 0 {name=l252 sig_type=std_logic lab=VDD}
T {Bottom source trim unit 2 (2 x 2 % of I_N/2): 1 cell(s) of 0.8u/50u; own instance.} 130 6200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 6240 0 0 {name=MSBN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 6270 0 0 {name=l253 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 6240 2 0 {name=l254 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1120 6210 0 0 {name=l255 sig_type=std_logic lab=KBN2}
C {lab_pin.sym} 1120 6240 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {Drain-side switch of trim bit 1 (on when T1 is high).} 1230 6200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6500 0 0 {name=MKBN3 l=50u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6530 0 0 {name=l257 sig_type=std_logic lab=KBN3}
C {lab_pin.sym} -20 6500 2 0 {name=l258 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 6470 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 6500 0 0 {name=l260 sig_type=std_logic lab=VDD}
T {Bottom source trim unit 4 (4 x 2 % of I_N/2): 2 cell(s) of 0.8u/50u; own instance.} 130 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 6500 0 0 {name=MSBN3 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 6530 0 0 {name=l261 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 6500 2 0 {name=l262 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1120 6470 0 0 {name=l263 sig_type=std_logic lab=KBN3}
C {lab_pin.sym} 1120 6500 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {Drain-side switch of trim bit 2 (on when T2 is high).} 1230 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6760 0 0 {name=MKBN4 l=50u w=3.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6790 0 0 {name=l265 sig_type=std_logic lab=KBN4}
C {lab_pin.sym} -20 6760 2 0 {name=l266 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 6730 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 6760 0 0 {name=l268 sig_type=std_logic lab=VDD}
T {Bottom source trim unit 8 (8 x 2 % of I_N/2): 4 cell(s) of 0.8u/50u; own instance.} 130 6720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 6760 0 0 {name=MSBN4 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 6790 0 0 {name=l269 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1080 6760 2 0 {name=l270 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1120 6730 0 0 {name=l271 sig_type=std_logic lab=KBN4}
C {lab_pin.sym} 1120 6760 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {Drain-side switch of trim bit 3 (on when T3 is high).} 1230 6720 0 0 0.2 0.2 {}
