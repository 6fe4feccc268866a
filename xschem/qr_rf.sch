v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {qr_rf} -400 -700 0 0 0.5 0.5 {}
T {Quarail feedback resistors of one channel: Rf of the P-side TIA from INMP to FBP, Rf of the N-side TIA from INMN to FBN.} -400 -640 0 0 0.25 0.25 {}
T {Each Rf is eight rhigh segments in series, each its own instance so that each draws its own mismatch; drawn as dABBA...ABBAd with a dummy at each end.} -400 -618 0 0 0.25 0.25 {}
T {Rf 8 x 2u/31.25u: G = Gm x Rf = 10 V/V with the typical Gm of about 56 uS; the segment length is the one number to change.} -400 -596 0 0 0.25 0.25 {}
T {500 um2 of rhigh an Rf: dRf/Rf about 0.33 % sigma, so that Rf mismatch times the trimmed CM bump stays a small part of the offset-step residual.} -400 -574 0 0 0.25 0.25 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=INMP}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=FBP}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=INMN}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=FBN}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RA1 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=INMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=A1}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RA2 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=A1}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=A2}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RA3 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 sig_type=std_logic lab=A2}
C {lab_pin.sym} 800 30 0 0 {name=l6 sig_type=std_logic lab=A3}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RA4 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1200 30 0 0 {name=l8 sig_type=std_logic lab=A4}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RA5 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 sig_type=std_logic lab=A4}
C {lab_pin.sym} 1600 30 0 0 {name=l10 sig_type=std_logic lab=A5}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=RA6 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 sig_type=std_logic lab=A5}
C {lab_pin.sym} 2000 30 0 0 {name=l12 sig_type=std_logic lab=A6}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=RA7 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 sig_type=std_logic lab=A6}
C {lab_pin.sym} 2400 30 0 0 {name=l14 sig_type=std_logic lab=A7}
C {sg13g2_pr/rhigh.sym} 2800 0 0 0 {name=RA8 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l15 sig_type=std_logic lab=A7}
C {lab_pin.sym} 2800 30 0 0 {name=l16 sig_type=std_logic lab=FBP}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RB1 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=INMN}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=B1}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RB2 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l19 sig_type=std_logic lab=B1}
C {lab_pin.sym} 400 330 0 0 {name=l20 sig_type=std_logic lab=B2}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RB3 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l21 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 330 0 0 {name=l22 sig_type=std_logic lab=B3}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=RB4 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l23 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1200 330 0 0 {name=l24 sig_type=std_logic lab=B4}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RB5 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l25 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1600 330 0 0 {name=l26 sig_type=std_logic lab=B5}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=RB6 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l27 sig_type=std_logic lab=B5}
C {lab_pin.sym} 2000 330 0 0 {name=l28 sig_type=std_logic lab=B6}
C {sg13g2_pr/rhigh.sym} 2400 300 0 0 {name=RB7 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l29 sig_type=std_logic lab=B6}
C {lab_pin.sym} 2400 330 0 0 {name=l30 sig_type=std_logic lab=B7}
C {sg13g2_pr/rhigh.sym} 2800 300 0 0 {name=RB8 w=2u l=31.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l31 sig_type=std_logic lab=B7}
C {lab_pin.sym} 2800 330 0 0 {name=l32 sig_type=std_logic lab=FBN}
T {Segment 2u/31.25u: about 22 kOhm at typical, 27 C. The 2 um width is set by the mismatch (area), the length by Rf.} 0 -100 0 0 0.25 0.25 {}
