# Quarail design notes

Quarail is a pair of matched DC-coupled, rail-to-rail biopotential input channels on IHP SG13G2, thin-oxide (sg13_lv) devices
only, for 1.14 to 1.32 V and 0 to 70 C. This page holds the contracts between the blocks: ports, the bias nets and
the unit devices that each bias net drives. Each leaf argues its own sizes beside its devices.

## Hierarchy and port order

| block | file | ports, in order |
|---|---|---|
| qr_bias (leaf) | xschem/qr_bias.sch | VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA |
| qr_input (leaf) | xschem/qr_input.sch | VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTP FTN FBP FBN |
| qr_fold (leaf) | xschem/qr_fold.sch | VDD VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN |
| qr_opamp (leaf) | xschem/qr_opamp.sch | VDD VSS INP INM OUT NOA |
| qr_tia | spice/qr_tia.spice | VDD VSS INM OUT FB VREF NOA |
| qr_channel | spice/qr_channel.spice | VDD VSS INP INN VOUTP VOUTN VFBP VFBN VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA T0 T1 T2 T3 |
| quarail_open | spice/quarail_open.spice | VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 VFBP0 VFBN0 INP1 INN1 VOUTP1 VOUTN1 VFBP1 VFBN1 T00 T01 T02 T03 T10 T11 T12 T13 |
| quarail | spice/quarail.spice | VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13 |
| quarail_trim_reg | rtl/quarail_trim_reg.sv | clk rst_n csb sdi sdo trim0[3:0] trim1[3:0] |

The leaves are netlisted by `make netlist` into build/xschem/CELL.spice. The SPICE levels include nothing: a
deck includes spice/qr_tia.spice, spice/qr_channel.spice, spice/quarail_open.spice and spice/quarail.spice, as
far up as it needs.

VFBP and VFBN are the far ends of the two feedback resistors (the TIA port FB). quarail_open holds the bias block,
both channels and every estimated wire load, with the loops open at these ports; quarail instantiates it once
and joins each VFB port to its output. Trim pin Tcb is bit b of channel c (Tc0 the LSB), driven by trimc[b] of
the register. The stability bench (benches/tia_loop.sp) instantiates quarail_open
and places its loop-gain probe between each output and its FB port, so that it simulates exactly the wiring of
the closed macro. Every other bench instantiates quarail; a node inside the channel is reached as
xq.xo.xch0.NODE or xq.xo.xch1.NODE.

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
The fold units are large for flicker noise (R4): at VICM = 0.3 V the fold sources add 1.62 and the fold sinks
1.67 uVrms input-referred in 0.5-150 Hz (noise bench, typical, schematic).

Fingers are at most 10 um wide: the kit's MOS model scales with width only up to about that (20 um fingers of the
P pair carried 14 % less than 10 um ones at the same total width). A consumer uses the finger width of its unit.

VSWN and VSWP are fractions of the supply, not replicas of a Vgs, so that the hand-overs stay near mid-rail at
every temperature: a replica's Vgs falls by some 100 mV from 0 to 70 C and would pull each hand-over towards its
CMRR test point (0.3 V and VDD - 0.3 V). At 1.14 V they sit at 0.507 V and 0.633 V, 0.207 V inside each test
point and 0.127 V apart.

## Op-amp and TIA

Each TIA is qr_opamp with Rf (rhigh) from INM to FB. The fold output current enters INM, so each op-amp output
must sink and source the whole current that the fold can deliver to one side: about 1.95 uA at every corner
(outputs held at VREF, the input swept over the whole range) plus margin. qr_opamp is a two-stage Miller
op-amp with a class-AB output stage:

- First stage: NMOS pair M1, M2 (w=20u l=20u, two fingers of 10 um: 400 um2 each for flicker noise, R11) on two
  NOA units (0.5 uA), PMOS mirror M3, M4 (w=10u l=40u, long for flicker noise). X is the mirror output and the gate of the PMOS output device M6 (two units).
- Floating pair: MFP and MFN run from X to Y, the gate of the NMOS output device MN (two units). Their gates sit
  on two stacked diode references: VDD - ABP = Vsg(M6 unit) + Vsg(MFP) and ABN = Vgs(MN unit) + Vgs(MFN), each at
  0.25 uA, so each output unit idles at 0.25 to 0.53 uA over the corners and either gate can swing to its rail.
  A fold current that pulls OUT down lifts X and Y together: M6 turns off and MN sinks whatever is needed.
- The floating pair's own current (0.25 uA) enters X through MPX and leaves Y through MNY, copies of two long
  strong-inversion references (MQP 8u/40u, MQN 4u/40u) inside qr_opamp. Their own noise current lands on the
  first stage's output and counts as noise over gm1. The noise that they copy from NOA and MQP enters X and
  leaves Y alike and cancels.
- Compensation: Cc = 6.1 pF (two cap_cmim 45 x 45 um) in series with Rz = rppd w=0.5u l=250u from X to OUT.

The op-amp has no bias of its own beyond NOA: the PMOS references (PR, PQ) and the NMOS references (NR, NQ) are
diodes inside qr_opamp fed by NOA units. It draws about 2.75 uA at typical (supply bench: 18.99 uA for the
macro against 18.2 uA with the class-A output).

The table gives the op-amp's figures on the schematic. Currents, input errors and output noise come from a
scratch TIA deck (qr_opamp, Rf, 0.5 pF at INM, 5 pF load, NOA diode fed by 0.25 uA); the noise at its output
is the op-amp's own input noise, since the TIA's noise gain is 1. Phase margins and the op-amps' share of the
channel noise come from the benches.

| figure | typical | slow_cold | fast_hot | run |
|---|---|---|---|---|
| quiescent current | 2.75 uA | 2.36 uA | 3.26 uA | scratch TIA deck |
| output stage idle current (M6 = MN) | 0.72 uA | 0.51 uA | 1.05 uA | scratch TIA deck |
| INM - VREF, idle | 1.7 mV | 2.0 mV | -0.4 mV | scratch TIA deck |
| INM - VREF sinking 2 uA (OUT) | 3.1 mV (0.25 V) | 3.3 mV (0.10 V) | 3.0 mV (0.42 V) | scratch TIA deck |
| INM - VREF sourcing 2 uA (OUT) | 0.3 mV (0.96 V) | 0.4 mV (1.04 V) | -3.1 mV (0.90 V) | scratch TIA deck |
| INM - VREF sinking / sourcing 2.5 uA | 3.3 / 0.0 mV | out of output range | 3.3 / -3.4 mV | scratch TIA deck |
| TIA output noise, 0.5-150 Hz (class-A op-amp) | 5.78 (5.31) uV | 5.65 uV | 6.53 (5.62) uV | scratch TIA deck |
| phase margin, VID = 0, three VICM | 69.7 deg | 70.2 deg | 68.1 deg | tia_loop |
| phase margin, VID = +-20 and +-40 mV, three VICM | 69.9 deg | 70.9 deg | 68.2 deg | tia_loop |
| op-amps' noise, input-referred, 0.5-150 Hz, worst VICM | 0.83 uV | | 1.68 uV (G = 6.0) | noise |

The scratch-deck figures and the first two bench rows of the table are of M1, M2 at w=10u (200 um2). Doubling
their area took the channel's noise at fast_hot, VICM 0.3 V, from 4.03 to 3.91 uVrms and the worst phase margin
from 68.0 to 65.4 deg (`signoff sim signoff/quarail.toml noise` and `tia_loop --corner fast_hot`); the M3, M4
mirror at twice its width moved the noise only to 4.02 uVrms (scratch copy of the noise run). The sign-off
figures are in the datasheet.

At slow_cold the output range, not the output stage, bounds the current: Rf is 236 kOhm there, so 2 uA moves
OUT by 0.47 V, and the fold's 1.92 uA leaves it 0.12 V from a rail.

## Trim register

quarail_trim_reg (rtl/quarail_trim_reg.sv: clk rst_n csb sdi sdo trim0[3:0] trim1[3:0]) holds both channels'
codes, reset to 8. Its serial frame, fixed before it is written so that a read can never overwrite a code:
- a frame is framed by csb low; bit 1 is read (1) or write (0), bit 2 the channel (0 or 1), bits 3 to 6 the code,
  MSB first: exactly 6 bits;
- sdi is sampled on the rising edge of clk; sdo changes on the falling edge and, in a read frame, returns the
  selected channel's code in bits 3 to 6;
- a code changes only when csb rises after a complete write frame of exactly 6 bits; a read frame, or any frame of
  another length (an aborted one), changes nothing.
Its bench shows trim0 and trim1 unchanged after a read and after aborted frames of every other length (0 to 5, 7
and 8 bits). The codes load on the rising edge of csb itself, since the serial clock stops with the frame; the
port keeps clk low while csb moves, with at least half a clock period between a csb edge and the nearest rising
clk edge, and the flow's SDC times csb as a clock of the same period so that every crossing is checked.

## Extracted netlist of the input stage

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
