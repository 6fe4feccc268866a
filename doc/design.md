# Quarail design notes

Quarail is a pair of matched DC-coupled, rail-to-rail biopotential input channels on IHP SG13G2, thin-oxide (sg13_lv) devices
only, for 1.14 to 1.32 V and 0 to 70 C. This page holds the contracts between the blocks: ports, the bias nets and
the unit devices that each bias net drives. Each leaf argues its own sizes beside its devices.

## Hierarchy and port order

| block | file | ports, in order |
|---|---|---|
| qr_bias (leaf) | xschem/qr_bias.sch | VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA |
| qr_input (leaf) | xschem/qr_input.sch | VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTP FTN FBP FBN RN |
| qr_step (leaf) | xschem/qr_step.sch | VDD VSS RN S0 S1 S2 S3 S4 S5 FBP FBN |
| qr_fold (leaf) | xschem/qr_fold.sch | VDD VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN |
| qr_opamp (leaf) | xschem/qr_opamp.sch | VDD VSS INP INM OUT NOA |
| qr_rf (leaf) | xschem/qr_rf.sch | VSS INMP FBP INMN FBN |
| qr_tia | spice/qr_tia.spice | VDD VSS INMP INMN OUTP OUTN FBP FBN VREF NOA |
| qr_channel | spice/qr_channel.spice | VDD VSS INP INN VOUTP VOUTN VFBP VFBN VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA T0 T1 T2 T3 S0 S1 S2 S3 S4 S5 |
| quarail_open | spice/quarail_open.spice | VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 VFBP0 VFBN0 INP1 INN1 VOUTP1 VOUTN1 VFBP1 VFBN1 T00 T01 T02 T03 T10 T11 T12 T13 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 |
| quarail | spice/quarail.spice | VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 |
| quarail_trim_reg | rtl/quarail_trim_reg.sv | clk rst_n csb sdi sdo trim0[3:0] trim1[3:0] step0[5:0] step1[5:0] |

The leaves are netlisted by `make netlist` into build/xschem/CELL.spice. The SPICE levels include nothing: a
deck includes spice/qr_tia.spice, spice/qr_channel.spice, spice/quarail_open.spice and spice/quarail.spice, as
far up as it needs.

qr_tia holds both op-amps of a channel and the drawn pair of feedback resistors qr_rf, whose two resistances
must match (their ratio turns output common-mode current into a differential error). VFBP and VFBN are the far
ends of the two feedback resistors (the qr_tia ports FBP and FBN). quarail_open holds the bias block,
both channels and the wire loads of the bias nets and VREF, with the loops open at these ports; quarail instantiates it once
and joins each VFB port to its output. Trim pin Tcb is bit b of channel c (Tc0 the LSB), driven by trimc[b] of
the register, and step pin Scb is bit b of channel c's step code (Sc0 the LSB), driven by stepc[b]. The stability bench (benches/tia_loop.sp) instantiates quarail_open
and places its loop-gain probe between each output and its FB port, so that it simulates exactly the wiring of
the closed macro. Every other bench instantiates quarail, and a node inside the channel is reached as
xq.xo.xch0.NODE or xq.xo.xch1.NODE, except the two that read Gm as the current through Rf (gm_sweep and the model
bench): they instantiate quarail_open and close each loop through an ammeter.

IBIAS is a current of 1 uA that the chip sinks into the IBIAS pin (the bench supplies it through a real source
impedance); VREF is the chip's mid-rail reference, VDD/2, that drives only MOS gates (the op-amps' non-inverting
inputs).

## Signal convention

- FTP, FTN: top fold nodes (sources of the PMOS cascodes); the N-pair drains land here.
- FBP, FBN: bottom fold nodes (sources of the NMOS cascodes); the P-pair drains land here.
- The N and P devices whose gate is INP both drain to the P side (FTP, FBP); those on INN to the N side.
- OUTP, OUTN: fold current outputs into the TIA inputs (held at VREF by the op-amps). A rise of INP - INN lowers
  the current into OUTP, so VOUTP - VOUTN = +Gm Rf (VINP - VINN) with Gm = d(Iout_n - Iout_p)/dVid ~ 50 uS.

## Bias nets and their unit devices

Each bias net is the gate of a diode-connected reference (or a voltage) made in qr_bias. A consumer copies the
current with the same device, same L, and W scaled by the ratio, drawn as separate instances or fingers (never
`m` where matching between copies matters: copies made with `m` share one mismatch draw).

| net | what it is | unit device | unit current | consumers |
|---|---|---|---|---|
| NB | NMOS diode to VSS | sg13_lv_nmos w=0.5u l=20u | 0.2 uA | N tail 10 units (2 uA); replica copy 1 unit |
| PB | PMOS diode to VDD | sg13_lv_pmos w=4u l=5u | 0.2 uA | P tail 10 units (2 uA); replica copy 1 unit |
| NFOLD | NMOS diode to VSS | sg13_lv_nmos w=2u l=24u | 0.5 uA | bottom fold sinks, 7 units (3.5 uA) a side |
| PFOLD | PMOS diode to VDD | sg13_lv_pmos w=16u l=16u ng=2 | 0.5 uA | top fold sources, 7 units (3.5 uA) a side |
| NOA | NMOS diode to VSS | sg13_lv_nmos w=2u l=4u | 0.25 uA | op-amp tail 2 units (0.5 uA); op-amp internal references 2 units (MQT, MRT) |
| PCAS | voltage | PMOS cascode sg13_lv_pmos w=10u l=1u at 1 uA | - | puts the top fold nodes at VDD - 0.15 V (typical) |
| NCAS | voltage | NMOS cascode sg13_lv_nmos w=4u l=1u at 1 uA | - | puts the bottom fold nodes at 0.25 V (typical) |
| VSWN | voltage | - | - | gate of the N-side current switch: 4/9 VDD |
| VSWP | voltage | - | - | gate of the P-side current switch: 5/9 VDD |

The NB unit is narrow and long (strong-ish inversion) because a wide NMOS in weak inversion has a large DIBL:
its current rose 9 % from 0.45 to 0.9 V of Vds (w=1u l=10u at 0.2 uA, typical), and the N tail sees that swing
as VICM crosses the top half of the rail, which the compensation replicas can't see. w=0.5u l=20u moves 4 %.
The fold units are large for flicker noise (R4): at VICM = 0.3 V the fold sources add 1.72 and the fold sinks
1.80 uVrms input-referred in 0.5-150 Hz (`signoff sim signoff/quarail.toml noise --corner typical`, qr_input
extracted).

Fingers are at most 10 um wide: the kit's MOS model scales with width only up to about that (20 um fingers of the
P pair carried 14 % less than 10 um ones at the same total width). A consumer uses the finger width of its unit.

VSWN and VSWP are fractions of the supply, not replicas of a Vgs, so that the hand-overs stay near mid-rail at
every temperature: a replica's Vgs falls by some 100 mV from 0 to 70 C and would pull each hand-over towards its
CMRR test point (0.3 V and VDD - 0.3 V). At 1.14 V they sit at 0.507 V and 0.633 V, 0.207 V inside each test
point and 0.127 V apart.

## Folded cascode

qr_fold folds the N-pair drains (top nodes FTP, FTN) and the P-pair drains (bottom nodes FBP, FBN) into the two
TIA inputs. Each side has a top source and a bottom sink of 3.5 uA (R16) and two cascodes that carry the
remaining 1.5 uA to OUTP or OUTN. The cascode gates are the PCAS and NCAS replicas of qr_bias, so each cascode's
own Vgs sets where its fold node sits. The devices of one side are given in the following table.

| device | size | current | reason |
|---|---|---|---|
| MPFP, MPFN (top sources) | w=112u l=16u ng=14 (7 PFOLD units) | 3.5 uA | 1792 um2 for flicker noise (R4) |
| MNFP, MNFN (bottom sinks) | w=14u l=24u ng=7 (7 NFOLD units) | 3.5 uA | 336 um2, near strong inversion |
| MPCP, MPCN (top cascodes) | w=20u l=2u ng=2 | 1.5 uA | W/L 10 as the PCAS replica, 40 um2 for flicker noise |
| MNCP, MNCN (bottom cascodes) | w=7u l=3u | 1.5 uA | 21 um2 for flicker noise, W/L 2.3 to keep the bottom node in place |

When fast and hot the fold sources and sinks sit just inside triode, so the fold nodes are not stiff and the
cascodes' own flicker noise reaches the outputs. With the earlier cascodes (10u/1u and 4u/1u) each top cascode
added 1.03 uVrms and each bottom cascode 0.73 uVrms input-referred at fast_hot and VICM 0.3 V, 1.79 uVrms for
the four, and the channel read 4.27 uVrms there (stretch row noise_4 missed). The larger cascodes add 0.78
uVrms for the four. A bottom cascode of 8u/2u (0.68 uVrms) lifted the bottom nodes by 24 mV, left the P inputs
0.101 V of Vsd at VICM 0.1 V against 4 UT = 0.118 V, and raised gm_flat at fast_hot to 7.8 %. The 7u/3u
cascode keeps the bottom node at fast_hot within 6 mV of where the 4u/1u one put it (16 mV higher at typical
and 25 mV at slow_cold, where the P inputs have room).

The operating points in the next table come from the operating-point bench (`signoff sim
closing/opamp_point.toml opamp_point --corner C -j 2`, VID = 0, code 8, VICM 0.3 V, VDD/2 and VDD - 0.3 V,
qr_input extracted); the fold's noise and the R3 lines come from `signoff sim signoff/quarail.toml noise` and
`gm_sweep`, one corner at a time. Figures in parentheses are the same runs on commit 612eef9, with the 10u/1u
and 4u/1u cascodes and MNY at 4u/40u.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| top fold node FTP, VICM 0.3 V | 1.051 V (1.055 V) | 0.987 V (0.991 V) | 1.179 V (1.183 V) |
| top source Vsd - Vsd,sat, worst VICM | +5.6 mV (+1.2 mV) | +18.3 mV (+13.8 mV) | -16.6 mV (-20.6 mV) |
| bottom fold node FBP, VICM 0.3 V | 0.252 V (0.237 V) | 0.298 V (0.273 V) | 0.206 V (0.201 V) |
| bottom sink Vds - Vds,sat, worst VICM | +56.9 mV (+41.4 mV) | +116.9 mV (+92.1 mV) | -13.7 mV (-19.1 mV) |
| P inputs' Vsd at VICM 0.1 V (R3) | 0.156 V | 0.177 V | 0.119 V |
| N inputs' Vds at VICM VDD - 0.1 V (R3) | 0.181 V | 0.223 V | 0.133 V |
| 4 UT | 0.103 V | 0.094 V | 0.118 V |
| noise at VICM 0.3 V: fold sources, sinks, cascodes | 1.72, 1.80, 0.30 uV | 1.70, 1.77, 0.19 uV | 1.81, 1.78, 0.78 uV (1.78, 1.76, 1.79 uV) |
| channel noise, worst VICM (VICM 0.3 V) | 3.63 uV | 3.54 uV | 3.93 uV (4.27 uV) |

qr_fold is drawn by layout/qr_fold.tcl on the row engine, 297.3 um by 72.2 um (21473 um2), as 48 unit fingers
and 12 shorted dummies, one at each end of every row segment. The two sides are interdigitated in every row. The
top sources (8u/16u fingers) fill two rows, ABBA in one and BAAB in the other, so both sides share one centroid.
The bottom sinks (2u/24u units) fill two rows, ABABABA and BABABAB: seven units a side cannot share a centroid in
two rows, so the sides share it along the rows and lie 1/7 of the row pitch apart across them. The cascodes share
the middle row next to the trunks (NMOS AB, PMOS ABBA), which keeps OUTP and OUTN short. The extraction puts 138
and 133 fF on FTP and FTN, 78 and 79 fF on FBP and FBN, and 15.6 and 15.1 fF on OUTP and OUTN (each net's total,
coupling included).

The balance bench (benches/fold_balance.sp) biases the extracted fold from qr_bias, feeds it from the input
stage's schematic with both inputs on one common mode through the electrode impedances, and holds its outputs
at VREF with the two TIAs and their 5 pF loads. It prints OUTP - OUTN and the fold's own imbalance, side P less
side N of sources less sinks, which by the fold's KCL is the output difference plus the currents that ammeters
read at the four fold nodes, so the input stage's mismatch is left out. In any sample it moves by at most 3.3
nA between VICM 0.3 V, VDD/2 and VDD - 0.3 V, so it is an offset and hardly a common-mode error. The spread is
given in the following table (30 fixed-seed mismatch samples at each corner, `signoff sim
signoff/qr_fold.toml fold_balance --corner C`; the typical column is the `signoff run` of the configuration).

| figure, worst of the three VICM | typical | slow_cold | fast_hot |
|---|---|---|---|
| fold's own imbalance, largest of 30 samples | 31.5 nA | 33.9 nA | 26.8 nA |
| fold's own imbalance at VDD/2, sigma | 13.7 nA | 14.7 nA | 11.1 nA |
| OUTP - OUTN, largest of 30 samples | 46.4 nA | 50.2 nA | 39.8 nA |
| fold's own imbalance, no mismatch | 1.8e-5 nA | 6.1e-6 nA | 3.1e-5 nA |
| the same with one sink unit less on side P (edited schematic netlist) | 481 nA | 482 nA | 454 nA |
| the same with one source unit less on side P (edited schematic netlist) | 477 nA | 483 nA | 459 nA |

The sinks' thresholds set most of the spread. The kit's threshold mismatch gives the sink pair 0.30 mV and the
source pair 0.07 mV of sigma, and at gm/Id of 9.8 and 14.4 /V (typical) that is 10.1 and 3.6 nA at 3.43 uA a
side. With 100 samples at typical the sigma reads 11.6 nA on the merged extraction and 9.95 nA on the
schematic (the worst sample 31.5 and 31.4 nA), a ratio of 1.17 against a standard error of about 10 % for the
ratio of two such estimates.

## Op-amp and TIA

Each TIA is qr_opamp with Rf (rhigh) from INM to FB. The fold output current enters INM, so each op-amp output
must sink and source the whole current that the fold can deliver to one side: about 1.95 uA at every corner
(outputs held at VREF, the input swept over the whole range) plus margin. qr_opamp is a two-stage Miller
op-amp with a class-AB output stage:

- First stage: NMOS pair M1, M2 (w=20u l=20u, two fingers of 10 um: 400 um2 each for flicker noise, R11) on two
  NOA units (0.5 uA), PMOS mirror M3, M4 (w=10u l=40u, long for flicker noise). X is the mirror output and the gate of the PMOS output device M6 (two units).
- Floating pair: MFP and MFN run from X to Y, the gate of the NMOS output device MN (two units). Their gates sit
  on two stacked diode references: VDD - ABP = Vsg(M6 unit) + Vsg(MFP) and ABN = Vgs(MN unit) + Vgs(MFN), each at
  0.25 uA, so each output unit idles at 0.25 to 0.56 uA over the corners and either gate can swing to its rail.
  A fold current that pulls OUT down lifts X and Y together: M6 turns off and MN sinks whatever is needed.
- The floating pair's own current (0.25 uA) enters X through MPX and leaves Y through MNY, copies of two long
  references (MQP 8u/40u, MQN 16u/40u) inside qr_opamp. Their own noise current lands on the first stage's
  output and counts as noise over gm1. The noise that they copy from NOA and MQP enters X and leaves Y alike
  and cancels. MNY works with only Y, one output-device Vgs, across it. At 4u/40u its Vds,sat was 0.187 V, so
  it sat in triode at fast_hot and sank 16 to 18 nA less than MPX delivered (R12); at 16u/40u its Vds,sat is
  0.144 V. A wider MNY gains little more, because Y falls as MNY sinks more (at 20u/40u the margin rose 3 mV
  and MNY sank 13 nA more than MPX). Y itself was raised instead: the output sinks MN1, MN2 and their replica
  MRN are 1u/1u (W/L 1, 1 um wide) in place of 2u/1u, so their idle Vgs, which is Y, is higher at the same
  idle current, and MNY keeps 31 mV or more over Vds,sat at fast_hot and 26 mV at the worst crossing
  (ff_hot_low). 0.7u/1u gave 40 mV but cost the loop 3 deg of phase margin at ss_res_bcs; 1u/1u costs 1.9 deg
  there (56.4 deg against 58.3 deg, tia_loop on closing/crossings.toml).
- Compensation: Cc = 6.1 pF (eight cap_cmim units of 22.5 x 22.5 um) in series with Rz = rppd w=0.5u l=250u (five
  series strips of 50 um) from X to OUT.

The op-amp has no bias of its own beyond NOA: the PMOS references (PR, PQ) and the NMOS references (NR, NQ) are
diodes inside qr_opamp fed by NOA units. Both channels and the bias draw 37.2 uA at typical, 35.4 uA at
slow_cold and 40.9 uA at fast_hot (`signoff sim signoff/quarail.toml supply`).

The table gives the op-amp's figures in the macro. The operating points come from the operating-point bench
described under Folded cascode (`signoff sim closing/opamp_point.toml opamp_point`, op-amp and fold as
schematics, the other leaves extracted, commit b937eb2, output sinks 1u/1u; the four op-amps read within 0.1 nA
of each other at each VICM); figures in parentheses are those with the output sinks at 2u/1u. Phase margins and noise come from `signoff sim signoff/quarail.toml tia_loop` and `noise`, one
corner at a time.

| figure | typical | slow_cold | fast_hot | run |
|---|---|---|---|---|
| MNY Vds - Vds,sat, worst VICM | +118.7 mV (+87.9 mV) | +188.8 mV (+158.0 mV) | +30.9 mV (+0.2 mV) | opamp_point |
| MNY current less MPX current, three VICM | +7.6 to +7.7 nA (+4.7 to +4.9 nA) | +9.3 to +9.4 nA (+6.6 to +6.7 nA) | +9.0 to +9.7 nA (+4.6 to +5.6 nA) | opamp_point |
| INM - VREF, idle, three VICM | 3.58 to 3.63 mV (3.14 to 3.20 mV) | 3.73 to 3.79 mV (3.34 to 3.39 mV) | 4.06 to 4.35 mV (3.34 to 3.69 mV) | opamp_point |
| output source idle current (M6A + M6B) | 0.71 to 0.75 uA (0.73 to 0.77 uA) | 0.49 to 0.52 uA (0.50 to 0.52 uA) | 0.91 to 1.11 uA (0.97 to 1.17 uA) | opamp_point |
| phase margin, VID = 0, three VICM | 65.3 deg | 64.6 deg | 64.9 deg | tia_loop |
| phase margin, VID = +-20 and +-40 mV, three VICM | 65.7 deg | 65.7 deg | 64.9 deg | tia_loop |
| unity-gain frequency of the loop, VID = 0, VICM 0.3 V | 124 kHz | 120 kHz | 123 kHz | tia_loop |
| op-amps' noise, input-referred, 0.5-150 Hz, VICM 0.3 V | 0.63 uV | 0.43 uV | 1.16 uV (1.32 uV) | noise |

The idle input error is the same in both TIAs of a channel, so it moves the output common mode and not
VOUTP - VOUTN. With MNY saturated it spreads over 0.6 mV across the corners and VICM, against 2.4 mV before,
where MNY's deficit, largest at fast_hot, had partly cancelled the rest of the error. The op-amp's input pair at 400
um2 (R11) took the channel's noise at fast_hot, VICM 0.3 V, from 4.03 to 3.91 uVrms with the 3 uA fold, and the
worst phase margin from 68.0 to 65.4 deg. The sign-off figures are in the datasheet.

At slow_cold the output range, not the output stage, bounds the current: Rf is 236 kOhm there, so 2 uA moves
OUT by 0.47 V, and the fold's 1.92 uA leaves it 0.12 V from a rail.

## Trim register

quarail_trim_reg (rtl/quarail_trim_reg.sv: clk rst_n csb sdi sdo trim0[3:0] trim1[3:0] step0[5:0] step1[5:0])
holds each channel's CM trim code (reset 8) and step code (reset 32). Its frame of exactly 9 bits (read or write,
channel, field, six data bits) was fixed before it was written so that a read can never overwrite a code: a
field changes only when csb rises after a complete write frame, and a read frame, a frame of any other length,
or a CM write whose two top data bits are not 00 changes nothing. The codes load on the rising edge of csb
itself, since the serial clock stops with the frame, and the flow's SDC times csb as a clock of the same period
so that every crossing is checked. The map, the frame and the flow's figures are in datasheet section 12.

## Drawn op-amp

qr_opamp is drawn by layout/qr_opamp.tcl on the row engine in six rows of unit fingers, with the nulling
resistor and the Miller capacitors east of the rows. The cell measures 248.6 x 117.1 um (29110 um2).

- The input pair M1, M2 (two 10u/20u fingers each) sits in two rows, AB over BA, so that both halves share one
  centroid; the mirror M3, M4 (two 5u/40u fingers each) is drawn the same way in the two rows above. Each of
  these rows ends in a shorted dummy at both sides.
- MNY stands beside its reference MQN between dummies, and MQP between its copies MQC and MPX. The output units
  M6A and M6B flank MRP and MRS, MN1 and MN2 flank MRN, and the floating pair's replicas flank MFP and MFN.
- RZ is five rppd strips of 0.5u x 50u from the kit's generator, joined end to end in Metal1. The Miller
  capacitance is eight cap_cmim units of 22.5 x 22.5 um in two columns of four, because Magic's generator takes
  at most 30 um a side. The top plates join on TopMetal1 to Z, the bottom plates on Metal5 to OUT.
- X and OUT reach the resistor and the capacitors on Metal5 straps over the rows, from their Metal4 trunks.

The schematic follows the drawn units, with the circuit unchanged: M3 and M4 in two fingers (ng=2), RZ as the
series strips RZ1 to RZ5, and Cc as the separate instances CC1A to CC2D. The open-loop bench
(benches/opamp_open.sp: qr_bias's schematic, INP at VDD/2, Rf and 5 pF on the output, the test signal into INM)
reads as follows, before and after that change and on the merged extraction.

| figure | netlist | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| open-loop gain | schematic before | 44.67 dB | 45.81 dB | 39.92 dB |
| | schematic after | 44.68 dB | 45.81 dB | 39.93 dB |
| | extracted | 44.68 dB | 45.82 dB | 39.93 dB |
| unity-gain frequency | schematic before | 108.4 kHz | 107.1 kHz | 103.6 kHz |
| | schematic after | 108.7 kHz | 107.5 kHz | 103.9 kHz |
| | extracted | 106.9 kHz | 105.8 kHz | 101.9 kHz |
| phase margin into Rf and 5 pF | schematic before | 73.4 deg | 74.6 deg | 71.5 deg |
| | schematic after | 73.7 deg | 74.9 deg | 71.7 deg |
| | extracted | 72.7 deg | 73.7 deg | 71.0 deg |
| supply current | all three | 2.79 uA | 2.39 uA | 3.33 uA |

The TIA's gain is Rf A / (1 + A), so the worst gain of 39.9 dB costs 1 % of it. Magic's wiring adds 73 fF on
INM, 162 fF on X and 134 fF on OUT. In the macro the extracted op-amp takes 1.1 to 1.8 degrees from the TIA
loops' phase margin (tia_loop at VID = 0, three VICM, qr_input extracted in both runs, worst of the four loops).
The figures are given in the following table.

| figure | netlist | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| TIA loop phase margin | op-amp schematic | 65.5 deg | 64.8 deg | 65.1 deg |
| | op-amp extracted | 64.1 deg | 63.0 deg | 64.0 deg |
| TIA loop unity gain, VICM 0.3 V | op-amp schematic | 124.3 kHz | 119.9 kHz | 123.9 kHz |
| | op-amp extracted | 122.6 kHz | 118.4 kHz | 122.2 kHz |

Magic gives each rppd strip's body a node of its own, joined to the rest only by capacitance (about 7 fF, mostly
to VSS), and signoff ties each such node to ground through 1e15 Ohm. `make extracted` passes those ties around
quarail/merge_units.py, which reads only devices and capacitors. The kit's rppd model carries the strip's own
capacitance to its body terminal already.

## Drawn bias block

qr_bias is drawn by layout/qr_bias.tcl on the row engine, 884.0 um by 70.7 um (62478 um2), in three rows. The
divider of nine PMOS diodes fills one row: each diode is three segments of 11 fingers (10u/0.5u), each segment in
an n-well of its own on the diode's source, since the diodes' bulks sit on nine different nets. Fingers of
different diodes cannot share a well, so the diodes are interleaved by segment, in the order 167253489
928746315 534891672. Every diode's three positions add up to the same sum, so a linear gradient cancels in both
ratios, and the diodes take the sequences that leave VSWN and VSWP least moved by a quadratic one. All segments
are drawn alike and a dummy segment ends the row on each side. The PFOLD reference sits in the middle of its
copies, each copy with one finger either side of it, and the NB reference among its copies, with the stacked
pairs MN2/MN3, MN5/MN4 and MN7/MN6 placed about the row's centre.

The ratio bench (benches/bias_ratio.sp) loads the extracted block with both channels' schematics and reads the
switch gates as fractions of VDD. In 30 fixed-seed mismatch samples at typical VSWN/VDD lies in 0.44411 to
0.44495 (sigma 0.00019) and VSWP/VDD in 0.55530 to 0.55605 (sigma 0.00018), against 4/9 and 5/9.

## Feedback resistors (qr_rf)

Each channel's two feedback resistors are one leaf, qr_rf, so that they are drawn together. Each Rf is eight
rhigh segments of 2 um by 31.25 um in series, each an instance of its own so that each draws its own mismatch,
177.7 kOhm in all at typical (`signoff sim signoff/qr_rf.toml rf --corner typical`, extracted). The segments stand
in one row as dABBAABBAABBAABBAd, so both chains share one centroid, and their straps run on Metal3 above and below
the heads (layout/qr_rf.tcl). The cell measures 57.3 um by 40.9 um.

Rf's mismatch turns the output common-mode bump that the CM trim leaves (13 to 20 mV over the VICM sweep, peaked
near 0.4 V and dipped near 0.75 V) into a differential error that is not linear in the N pair's share of the tail,
so no step code removes it. With 500 um2 of rhigh an Rf the kit's 5 % um gives 0.22 % sigma a resistor and about
0.32 % for the difference, against 1.35 % for the 27.5 um2 of the first drawing, so the error is about 7 uV at the
input at one sigma. In 30 fixed-seed mismatch samples at typical the two resistances differ by 0.03 % to 0.88 % of
their mean, a sigma of 0.37 % for the signed difference, and the row rf_mismatch holds the difference to 1.05 %
(three times 0.35 %) in every sample. The larger cell loads the summing nodes with its capacitance to the
substrate: the loop's phase margin at slow_cold moved from 62.6 to 62.4 deg (tia_loop, schematic op-amps).

## Offset-step DAC (qr_step)

The channel's input offset is the P pair's below the hand-overs and the N pair's above them, weighted by the N
pair's share of the tail current wN = I_N / 2I. qr_step injects a differential current proportional to I_N into
the bottom fold nodes, so its input-referred effect is k wN, one term that nulls the step through both
hand-overs at once. It is a PMOS M-2M ladder on qr_input's N replica RN (a PMOS diode carrying I_N / 10): with
every gate on RN and every bulk on VDD the ladder behaves as one unit device and divides its current exactly into
legs of 32, 16, 8, 4, 2 and 1 units and a terminating unit, while the legs' lower halves are saturated. Each leg
goes to FBP when its bit is high and to FBN when it is low, through a pair of drain-side PMOS switches, and is
never switched off, so the DAC's common-mode current (about 85 nA at I_N = 4 uA) is the same at every code and
the CM code does not move with the step code. The terminating unit always goes to FBN, so code 32 gives zero
differential current:

    I(FBP) - I(FBN) = 2 (code - 32) Iu,   Iu = I_N / 3012 (1.33 nA at I_N = 4 uA)

A higher code lowers VOUTP - VOUTN. The units are 0.85u/50u (42.5 um2, sigma(VT) 0.34 mV), so the MSB split
errs by about 0.45 sigma of a unit's current and the INL at the 31/32 carry is about 0.07 LSB sigma. The leaf
rows (signoff/qr_step.toml, benches/step_dac.sp: qr_step fed from a real qr_input and qr_bias, loaded by qr_fold,
all 64 codes) judge |INL| over codes 16 to 48, the LSB and the range in 30 mismatch samples at each corner. The
DAC is drawn as three rows of ladder units, interleaved with dummies at the row ends, with the switches and
inverters beside them, and sits just outside qr_input in the macro so that RN runs a few microns on Metal4 west
of both leaves, away from the fold nodes.
## Extracted netlists

The input stage is drawn as 445 unit transistors a channel (the schematic's 68 devices as fingers, plus 21
shorted dummies). Magic extracts each unit as a device of its own, and a simulation of the whole macro spends
most of its time on them. `make extracted` therefore takes Magic's flat extraction (`signoff extract` on
layout/extract.toml, matched against the schematic) and writes build/extracted/qr_input_merged.spice with
quarail/merge_units.py: each group of units with the same model, nets, width and length becomes one device of as
many fingers (w and ng summed, junction areas and perimeters summed), the dummies whose four terminals share one
net are dropped, and every one of Magic's 714 wiring capacitors is kept. The result has the schematic's 68
devices, passes signoff's match against the schematic, and is the netlist that every row simulates (the cell's
`extracted` key in signoff/quarail.toml, signoff/qr_input.toml and the closing configurations). LVS and DRC are
still judged on the drawn GDS.

A merged device keeps its group's mismatch, because the kit draws the threshold and mobility offsets of each
instance with a sigma of 1/sqrt(w l), and w is the sum of the units' widths: a device of k units draws 1/sqrt(k)
of a unit's sigma, as the mean of k independent units does. Copies made with m would have kept a unit's sigma
(sqrt(10) too much for the N pair). The spread was compared on both netlists with the input_match bench
(closing/extraction.toml, `make merge-spread`): the input stage with the schematic bias, fold and TIAs, code 8,
60 fixed-seed mismatch samples at the typical corner each. The sigmas are given in the following table.

| figure | merged (68 devices) | Magic's (445 devices) | ratio |
|---|---|---|---|
| input offset at VICM 0.3 V (P pair) | 116 uV | 147 uV | 0.79 |
| input offset at mid-rail | 155 uV | 183 uV | 0.85 |
| input offset at VDD - 0.3 V (N pair) | 273 uV | 286 uV | 0.95 |
| output CM current change, 0.3 V to VDD - 0.3 V | 44.8 nA | 49.3 nA | 0.91 |

The sigma of 60 samples is known to about 9 %, so a ratio of two such sigmas has a standard error of about 13 %:
the four ratios lie within two standard errors of 1, with their mean at 0.88. A ratio near sqrt(k) or 1/sqrt(k),
which a merge that shared or split draws would give, is far outside this. On the nominal trim bench at typical the
merged netlist reads a shift of 13.28 mV at code 9 against 13.41 mV on Magic's, with the same picks and an
ngspice session of 33 s against 92 s (`signoff sim signoff/quarail.toml trim --corner typical --samples 0`).

Every other leaf is extracted and merged the same way, and its merged netlist is what the rows of
signoff/quarail.toml simulate. Poly resistors and MIM capacitors are kept as drawn, one device a segment or
unit, and the floating resistor bodies that signoff ties to ground through 1e15 Ohm keep their ties, noiseless.
The merged netlists are given in the following table (`make extracted`).

| leaf | drawn units | shorted dummies | merged devices | resistors and MIM units | capacitors and floating-node ties |
|---|---|---|---|---|---|
| qr_input | 445 | 21 | 68 | 0 | 714 |
| qr_bias | 367 | 22 | 32 | 0 | 198 |
| qr_fold | 60 | 12 | 8 | 0 | 54 |
| qr_opamp | 50 | 20 | 21 | 13 | 155 |
| qr_step | 50 | 6 | 44 | 0 | 414 |
| qr_rf | 0 | 0 | 0 | 18 (2 dummies) | 133 |
| quarail (assembled) | 1677 | 180 | 356 | 88 | 3981 |

The assembled macro is extracted and merged the same way (build/extracted/quarail_merged.spice), and only
signoff/quarail_macro.toml simulates it: its loops are closed, so the benches that open them or read Gm through
ammeters on quarail_open keep the leaves' netlists joined by the hand-written levels, whose wire loads are taken
from this extraction (`make wire-loads`, datasheet section 15.2).
