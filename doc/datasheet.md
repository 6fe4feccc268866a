# Quarail datasheet

Quarail is a hard macro of two matched, DC-coupled, rail-to-rail biopotential input channels for wearable ECG and
EMG sensor chips on IHP SG13G2, built from thin-oxide (sg13_lv) devices only. Each channel is a constant-gm
transconductor followed by two transimpedance amplifiers (TIAs). Parallel N and P input pairs run in weak
inversion; near either rail two current switches steer the inactive pair's tail into the active one, so the
transconductance stays flat from rail to rail. Half of each pair's current is mirrored at 2:1 to the opposite
side of the folded cascode, so the differential current output carries no common-mode current as the input
common mode (VICM) crosses between the pairs. A 4-bit code, found in production, trims that ratio for each
channel; the output common mode then moves by at most 60 mV while VICM sweeps 0.1 V to VDD - 0.1 V. A second
code for each channel, the step code, sets a small DAC that trims out the step between the two pairs' offsets, so
a common mode swinging through the hand-overs leaves the differential output alone. The two channels share one
bias block and the chip's mid-rail reference. A serial trim register holds the four codes.

The technique follows "A compensation structure for the output common-mode current of a rail-to-rail
constant-gm transconductance stage" (section II: constant gm by doubling the active tail, and the compensation
that mirrors half of each tail at 2:1 to the opposite side of the folded cascode; sections III and IV: CMRR as
limited by the compensation mirrors' mismatch).

## 1. Block diagram

```
             IBIAS (1 uA)                       VREF (VDD/2)
                  |                                  |
             +---------+  NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA (shared)
             | qr_bias |-----------------+-----------+----------------------+
             +---------+                 |                                  |
                          channel 0      v                     channel 1    v
  INP0 --+--------------+ FT FB +---------+   +--------+   INP1 --+--------------+ ... --> VOUTP1
  INN0 --+ qr_input     |------>| qr_fold |-->| 2 x    |-->       | qr_input     |     --> VOUTN1
         | (drawn)      |       +---------+   | qr_tia |   VOUTP0 | (drawn)      |
         +--------------+           ^ FB      +--------+   VOUTN0 +--------------+
           ^ T03..T00 | RN     +---------+                          (and its qr_step)
           |          +------->| qr_step |                              ^ T13..T10, S15..S10
           |                   +---------+                              |
           |                        ^ S05..S00                          |
         +----------------------------------------------------------------------------------------+
         | quarail_trim_reg: clk rst_n csb sdi sdo -> trim0[3:0] step0[5:0] trim1[3:0] step1[5:0]   |
         +----------------------------------------------------------------------------------------+
```

Each channel's input offset is the P pair's below the hand-overs and the N pair's above them. qr_step, a 6-bit
current-steering DAC on the input stage's N replica (RN), injects into the fold a differential current
proportional to the N pair's share of the tail, so a second production code, the step code, trims the step
between the two offsets out (section 5.1).

## 2. Ports and supply

The macro's analog ports are given in the following table (spice/quarail.spice).

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.32 V; thin-oxide devices only |
| IBIAS | input | bias current of 1 uA sunk by the chip into the pin |
| VREF | input | mid-rail reference VDD/2 from the chip; drives MOS gates only |
| INP0, INN0, INP1, INN1 | input | channel inputs, DC-coupled; VICM 0.1 V to VDD - 0.1 V |
| VOUTP0, VOUTN0, VOUTP1, VOUTN1 | output | TIA outputs around VREF; each drives up to 5 pF |
| T00 to T03, T10 to T13 | input | CM trim code of channel 0 and of channel 1 (Tc0 the LSB), from the trim register |
| S00 to S05, S10 to S15 | input | step code of channel 0 and of channel 1 (Sc0 the LSB; reset 32), from the trim register |

The trim register's ports are given in the following table (rtl/quarail_trim_reg.sv).

| port | direction | function |
|---|---|---|
| clk | input | serial clock, 10 MHz at most; low while csb moves |
| rst_n | input | asynchronous reset, active low; the CM trim codes return to 8, the step codes to 32 |
| csb | input | frame select, active low |
| sdi | input | serial data, sampled on the rising edge of clk |
| sdo | output | read-back data, changes on the falling edge of clk |
| trim0[3:0], trim1[3:0] | output | CM trim codes of channel 0 and channel 1, to T03..T00 and T13..T10 |
| step0[5:0], step1[5:0] | output | step codes of channel 0 and channel 1, to S05..S00 and S15..S10 |

## 3. Operating conditions and sources of the figures

Every figure in this datasheet was simulated in ngspice on the kit's models. Unless a table says otherwise, it
comes from the sign-off run that CI makes (`.ci/run`, which runs `signoff run signoff/quarail.toml`; commit
b658523), with every leaf (qr_input, qr_step, qr_fold, qr_opamp, qr_rf and qr_bias) simulated from its extracted layout
(capacitance; Magic's extraction with each group of parallel drawn units merged into one device, doc/design.md)
and, on the nets between leaves, the wire loads that the assembled macro's extraction shows (section 15.2). The tables name the run as "sign-off run"; figures from
the channel model say "model", figures from a single bench say the command, and a figure from an earlier circuit
names its commit. The corners are given in the following table.

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.14 V | 0 C | worst case (rhigh high) |
| fast_hot | ff | 1.32 V | 70 C | best case (rhigh low) |

Mismatch runs use 30 fixed seeds at typical and at slow_cold. Every bench measures both channels and prints each
channel's figure; the tables give the worse of the two unless they say otherwise. The CI run that made them
(`.ci/run` on a clean clone, 8 cores: build, unit tests, the layout rule script, the wire loads and `signoff run`
on the seven configurations) took 14 min 29 s of wall time and 50.2 CPU-minutes (user + sys).

## 4. Summary of characteristics

The rows of the specification are given in the following table, with the worst corner or sample (CI run on
commit b658523, every leaf extracted).

| characteristic | condition | limit | worst | at | typical |
|---|---|---|---|---|---|
| Gm from its mean | VICM 0.1 V to VDD - 0.1 V | <= 20 % | 6.02 % | fast_hot | 5.04 % |
| output CM shift after trim | VICM 0.1 V to VDD - 0.1 V, extracted | <= 60 mV | 16.9 mV | fast_hot (code 10) | 14.7 mV (code 8) |
| output CM shift after trim, mismatch | 30 samples, typical | <= 60 mV | 17.3 mV | worst sample | 12.4 to 17.3 mV |
| CMRR at 50 Hz after trim | VICM 0.3 V and VDD - 0.3 V, 30 samples, slow_cold, 0 C and 70 C | >= 60 dB (72 dB stretch) | 86.1 dB | worst sample | 136 dB and more (nominal, no mismatch) |
| input-referred noise, 0.5 Hz to 150 Hz | worst of 0.3 V, VDD/2, VDD - 0.3 V | <= 6 uVrms (4 uVrms stretch) | 3.94 uVrms | fast_hot, 0.3 V | 3.64 uVrms |
| TIA phase margin | each of four loops, three VICM | >= 55 deg | 60.8 deg | slow_cold | 62.3 deg |
| supply current | both channels and the bias, 1.2 V | <= 50 uA | 37.1 uA | typical | 37.1 uA |
| model Gm against the transistors | every point of the sweep | <= 5 % | 0.17 % | slow_cold | 0.13 % |
| differential gain | 37 Hz, mid-rail, whole channel in transient | 9 to 11 V/V | 10.47 V/V | typical | 10.46 and 10.47 V/V |
| gain along a rail-to-rail CM ramp | from its mean | <= 20 % | 5.31 % | slow_cold | 4.97 % |

Every figure in this table comes from the extracted netlists of all six leaves. The CMRR stretch row is met
(86.1 dB in the worst sample against 72 dB). The noise stretch row (4 uVrms) is met at the three sign-off corners
only. At 70 C it is missed with slow devices (4.11 uVrms at the crossing ss_hot, corner crossings section 2) and
with typical devices. The project's own hand-over rows (section 5.1) are missed in one and two of the 60 channels
of the slow corner's samples.

## 5. Output common mode, CMRR and input offset

Without compensation each output would carry half the difference of the two pairs' currents, about +-2 uA across
the rail, or +-0.4 V at the TIA outputs. The compensation leaves a residual that the trim code scales by about
-14 mV a code at typical (-17 mV at slow_cold, -9 mV at fast_hot). The output common-mode shift before trim
(code 8) and after trim at each corner is given in the following table (CI run on commit b658523, nominal devices).

| corner | code picked | shift at code 8, 27 C and 1.2 V | shift at code 8, corner | shift after trim, corner | CMRR after trim, 0.3 V / VDD - 0.3 V |
|---|---|---|---|---|---|
| typical | 8 | 14.4 mV | 14.7 mV | 14.7 mV | 136.3 / 145.4 dB |
| slow_cold | 8 | 15.7 mV | 16.2 mV | 16.2 mV | 127.2 / 139.1 dB (worse of 0 C and 70 C) |
| fast_hot | 10 | 24.3 mV | 34.2 mV | 16.9 mV | 137.5 / 140.0 dB |

The shift at code 8, 27 C and 1.2 V is read on the production trim's ten VICM steps; the shifts at the corner
are read on the corner's own 41-step sweep. qr_step's common-mode current, the same at every step code, moves
the CM optimum by about half a code, so the typical corner now picks code 8 where it picked 9 before.

Without mismatch the common-mode gain is numerically zero, so CMRR only reads the simulator's floor. With
mismatch it is set by the compensation mirrors' and the pairs' matching. The spread over the fixed-seed mismatch
samples is given in the following table (CI run, both channels of each sample, each trimmed by the production
procedure in the same session). A typical-corner sample runs the corner's CM sweep alone, since only the CM
shift is judged there; CMRR and the offsets are read at slow_cold.

| figure | typical, 30 samples | slow_cold, 30 samples |
|---|---|---|
| codes picked | 7, 8 and 9 | 7 and 8 |
| readings a channel (production CM search) | 20 (46 channels), 30 (14) | 20 (47 channels), 30 (13) |
| shift at code 8, 27 C and 1.2 V (ten production steps) | 12.4 to 18.6 mV | 14.5 to 29.9 mV |
| shift after trim, at the corner | 12.4 to 17.3 mV | 14.9 to 21.7 mV |
| CMRR after trim, worse of 0.3 V and VDD - 0.3 V | not read | 86.1 to 126.7 dB (worse of 0 C and 70 C) |
| input offset after both trims, at the corner, 0.3 V and VDD - 0.3 V | not read | -0.63 to +0.10 mV |

The CM trim acts on the output common mode and hardly on the differential offset; the step code moves the offset
above the hand-overs and not below them (section 5.1).

![Output common mode against VICM](cm_vs_vicm.png)

### 5.1 Offset step between the pairs and mains pickup

Below the hand-overs the channel's input offset is the P pair's, above them the N pair's, weighted by the N pair's
share of the tail wN. A common mode that swings through the hand-overs (mains pickup on a dry electrode) writes
the step between the two offsets onto VOUTP - VOUTN. qr_step injects k wN of correction, and the step code,
picked in production at 27 C and 1.2 V right after the CM code (section 11), trims the step out. The step is set
by mismatch, so the rows that judge it run in the slow corner's 30 mismatch samples, each read at 0 C and again at
70 C, where a step trimmed at 27 C returns most. The hand-over figures over VICM 0.3 V to VDD - 0.3 V (a 10 mV DC
sweep at the codes picked, input-referred over the lower of the channel's 50 Hz gains) are given in the following
table (CI run on commit b658523).

| figure | limit | nominal, typical / slow_cold / fast_hot | slow_cold, 30 samples (60 channels) |
|---|---|---|---|
| step before the step trim (27 C, 1.2 V, step code 32) | | 2.6 / 1.3 / 11.4 uV | 4.9 to 654.1 uV |
| step codes picked | | 32 / 32 / 32 | 15 to 44; the predicted code kept in 56 of 60 channels |
| readings a channel beyond the CM trim | 20 at most | 15 | 15 or 20 |
| peak-to-peak of (VOUTP - VOUTN) / G after both trims, 0 C | <= 120 uV | - / 1.4 uV / - | 2.4 to 65.5 uV |
| the same, 70 C | <= 120 uV | - / 1.7 uV / 12.6 uV (70 C) | 5.6 to 79.7 uV, and 123.0 uV in one channel |
| hand-over CMRR, 0 C | >= 66 dB | - / 102.2 dB / - | 65.79 to 95.78 dB (two channels under 66 dB) |
| the same, 70 C | >= 66 dB | - / 102.0 dB / 87.0 dB (70 C) | 63.55 to 87.64 dB (one channel under 66 dB) |

At typical without mismatch the figures read 2.6 uV and 99.7 dB at 27 C. The one channel that misses both rows
(sample 29, channel 0) carries a step of 654 uV, about 2.5 sigma: trimmed to 31 uV at 27 C, it returns to 123 uV
at 70 C, because the correction goes as n UT (the pairs' Gm) while a threshold step does not, about 14 % of the
step between 27 C and 70 C. A second channel reads 65.79 dB at 0 C. Both rows stand on signoff/pending. Trimming
for the middle of the temperature range leaves that channel on the same code; a smaller step (N pair of larger
area) or a DAC current whose temperature law follows the step's are the remedies (doc/design_review.rst, O1).

The figure below shows the nominal run and the three samples with the worst figures; the dashed lines are the
production readings at step code 32 (27 C, 1.2 V), the full lines the fine sweep after both trims.

![Hand-over error and CMRR against VICM, slow_cold](handover_slow_cold.png)

The same trim in the time domain: `make pickup` runs the production trim of both codes and then a transient with
600 mVpp of 50 Hz common mode about 0.6 V (VICM 0.3 V to 0.9 V) through each electrode model, once with the step
code at reset and once at the code picked, and reads the peak-to-peak of VOUTP - VOUTN over the last whole period
over the channel's 50 Hz gain. The results in 5 mismatch samples are given in the following table (typical:
`make pickup` on commit 9d3c1c5; slow_cold and fast_hot: `make pickup PICKUP_CORNER=...` on the same circuit, at
commit 79f4529 and 60e9120 of the bench's own branch).

| corner | step code 32 | step code picked | step codes picked |
|---|---|---|---|
| typical, 5 samples | 47 to 527 uVpp | 6.4 to 39.5 uVpp | 24 to 45 |
| slow_cold (0 C), 5 samples | 62 to 515 uVpp | 2.4 to 55.5 uVpp | 24 to 44 |
| fast_hot (70 C), 5 samples | 47 to 556 uVpp | 11.6 to 49.5 uVpp | 25 to 44 |

![Mains pickup before and after the step trim, typical](pickup.png)

## 6. Transconductance and gain against VICM

Gm is flat from rail to rail: the active pair runs at twice its tail where the other pair is off, and the two
hand-overs sit at 4/9 and 5/9 of VDD. At fast_hot Gm falls by about 6 % at the ends of the range (45.1 uS
against a mean of 47.9 uS), where the input devices keep just over 4 UT of drain-source voltage. The figures
are given in the following table (sign-off run, gm_sweep bench, worse channel).

| corner | Gm spread from its mean | channel gain at 37 Hz, mid-rail | gain spread along the CM ramp |
|---|---|---|---|
| typical | 5.04 % | 10.47 V/V | 4.97 % |
| slow_cold | 5.37 % | 15.15 V/V | 5.31 % |
| fast_hot | 6.02 % | 6.01 V/V | 4.67 % |

The gain follows rhigh (Rf is 177.7 kOhm at typical, the drawn qr_rf's eight segments), so it moves with the
resistor corner; the gain of a channel is Gm x Rf. Gm is read as the current through Rf, so it needs no value
of Rf (gm_sweep bench).

![Gm against VICM](gm_vs_vicm.png)

## 7. Noise

The input-referred noise from 0.5 Hz to 150 Hz, from .noise on the transistors, is given in the following table
(sign-off run, noise bench; both channels read the same to the fifth digit).

| corner | VICM 0.3 V | VICM VDD/2 | VICM VDD - 0.3 V |
|---|---|---|---|
| typical | 3.63 uVrms | 2.91 uVrms | 3.32 uVrms |
| slow_cold | 3.54 uVrms | 2.79 uVrms | 3.17 uVrms |
| fast_hot | 3.94 uVrms | 3.20 uVrms | 3.62 uVrms |

Flicker noise of the input pairs and the fold sources dominates; the noise bench prints each device group's
share (quarail.noise). Noise is highest near the rails, where one pair carries the whole doubled tail.

## 8. TIA stability

Each TIA is a two-stage Miller op-amp with a class-AB output, rhigh feedback to its own output and 5 pF of load.
The phase margin of each of the four loops at three input common modes is given in the following table (sign-off
run, tia_loop bench, worst of the twelve loops and common modes).

| corner | phase margin, VID = 0 | phase margin, VID = +-20 and +-40 mV | unity-gain frequency, VICM 0.3 V |
|---|---|---|---|
| typical | 62.2 deg | 63.2 deg | 122 kHz |
| slow_cold | 60.8 deg | 63.0 deg | 117 kHz |
| fast_hot | 62.5 deg | 62.7 deg | 122 kHz |

The extracted op-amp's own wiring (73 fF on INM, 162 fF on X) takes 1 to 2 deg from every loop against its
schematic. The output sinks at 1u/1u, which keep MNY saturated at fast_hot (R12), took about 1.5 deg at every
corner.

## 9. Differential input range and overload

A weak-inversion pair compresses a large differential input. The gain stays within 10 % of its small-signal value
over the differential input ranges given in the following table (sign-off run, overload bench, each channel in
turn with the other held at VID = 0, VICM 0.3 V, VDD/2 and VDD - 0.3 V). Beyond them the output saturates; the
foldback row asks that VOUTP - VOUTN fall by at most 1 mV anywhere as the input rises over +-VDD/2.

| corner | linear range (gain within 10 %) | largest fall of VOUTP - VOUTN |
|---|---|---|
| typical | +-22.4 mV (VDD/2) to +-24.5 mV (VICM 0.3 V) | 0 mV |
| slow_cold | +-20.5 mV (VDD/2) to +-22.7 mV (VICM 0.3 V) | 0.11 mV |
| fast_hot | +-25.5 mV (VDD/2) to +-27.9 mV (VICM 0.3 V) | 0 mV |

With the fold at 3.5 uA a side the transfer is monotonic at every corner (R16): at 3 uA, at fast_hot and
mid-rail in deep overload (VID from about 0.36 to 0.54 V), both folding nodes ran out of current and the
saturated output dipped by 2.24 mV before it rose again (doc/failures.md). While one channel is driven over
+-VDD/2, the other channel's output moves by at most 0.0002 mV (sign-off run). The transfer of channel 0 at
mid-rail is drawn below.

![Overload transfer](overload_transfer.png)
 An electrode offset beyond the
linear range compresses the signal without warning, so the application must keep the differential DC input
within it.

Overload recovery is given in the following table (benches/recovery.sp, `make recovery`, which runs `signoff sim
closing/recovery.toml recovery --corner C` at the three corners on the circuit of commit 179e3de, qr_input
extracted with its units merged). One electrode of channel 0 is pulled to VDD, and in a second run to VSS, for
10 ms through its electrode model (51 kOhm || 47 nF) by a source with 10 us edges at its far end, at VICM = VDD/2,
while both channels carry 2 mVpp at 37 Hz. The gain is read in windows of 54 ms (two periods of 37 Hz) that slide
by 2 ms from the release, so its recovery time is known to within one 2 ms step; the settling of the output onto
its tone's fitted track is read on the waveform itself.

| corner | output saturates at (pull to VDD / VSS) | gain within 1 % from (VDD / VSS) | output within 1 % of its track after (VDD / VSS) | channel 1 output moves (VDD / VSS) |
|---|---|---|---|---|
| typical | +0.712 V / -0.696 V | 0 ms / 2 ms | 2.7 ms / 2.7 ms | 0.073 mV / 0.37 mV |
| slow_cold | +0.946 V / -0.924 V | 0 ms / 2 ms | 2.9 ms / 3.1 ms | 0.49 mV / 0.94 mV |
| fast_hot | +0.464 V / -0.453 V | 2 ms / 2 ms | 2.6 ms / 1.5 ms | 0.016 mV / 0.014 mV |

The output saturates on the side of the pulled electrode (positive for INP0 at VDD). Channel 1's gain stays within
0.03 % of its value before the pull in every recovery window.

## 10. Supply current and channel matching

The supply current of the macro, both channels and the shared bias at mid-rail, is 37.1 uA at 1.2 V and the
typical corner (sign-off run, supply bench, a transient from a supply ramp). The match and isolation of the two
channels are given in the following table (sign-off run, channel bench; crosstalk is read where VICM stands still).
Every crosstalk reading lies below the fit's floor in the same window, so the floor is the bound that the bench
shows and the readings themselves are given for comparison only.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gain match at 37 Hz, mid-rail | +0.02 % | +0.03 % | -0.04 % |
| gain match, worst window of the CM ramp | +0.27 % | +0.32 % | +0.24 % |
| crosstalk, channel 0 into channel 1 (37 Hz) | -92.0 dB | -91.0 dB | -84.0 dB |
| crosstalk, channel 1 into channel 0 (27.75 Hz) | -91.5 dB | -89.8 dB | -92.4 dB |
| fit floor (18.5 Hz, no signal), worse channel | -77.2 dB | -76.2 dB | -69.2 dB |

At 50 Hz, from an AC analysis with mismatch (typical, sample 3), the differential drive of channel 0 reaches
channel 1's differential output at -128 dB (R14 in doc/design_review.rst).

## 11. Production trim and trim yield

Each channel is trimmed once, at 27 C and 1.2 V, by quarail.trim: the tester sets a code, steps VICM through
both hand-overs and reads both TIA outputs; the procedure picks the code whose sweep moves the output common mode
least. The production search reads ten VICM steps (0.10, 0.30, 0.40, 0.45, 0.60, 0.70, 0.75, 0.80, 0.90 and
1.10 V), placed at the peak of the output common mode below VSWN, its dip above VSWP, the ends and the offset test
points. It reads codes 8 and 12, predicts every code's output common mode step by step on the line through them,
and reads the predicted best code to confirm it. That takes 30 readings a channel, or 20 when the best code is 8
or 12, where the earlier linear search took 205 to 246 (five or six sweeps of 41 steps). A confirmed code that
misses its prediction by more than 0.15 code of the residual's slope makes the search read every code on the same
ten steps. The part fails, and gets no code, when an output leaves VREF +- 0.4 V, the response to the code is
flat or far from its expected slope, the best code is 0 or 15 with its shift above the guard, or the best shift
exceeds the production guard of 45 mV. The code then holds over supply and temperature. Section 14.15 gives the
procedure's limits.

The production search and the exhaustive one (every code on 41 steps) pick the same code at the three sign-off
corners, as given in the following table (CI run on commit b658523, trim bench, nominal runs, both channels alike).

| corner | readings a channel | production pick | exhaustive pick | shift at 27 C, 1.2 V (ten steps / 41 steps) |
|---|---|---|---|---|
| typical | 20 | 8 | 8 | 14.40 / 14.72 mV |
| slow_cold | 20 | 8 | 8 | 15.65 / 15.80 mV |
| fast_hot | 30 | 10 | 10 | 11.69 / 11.69 mV |

In the 120 channels of the mismatch samples the production search read 20 or 30 readings a channel (section 5);
no sample's prediction bent enough to make it read every code.

The step code is trimmed in the same insertion, right after the CM code, from VOUTP - VOUTN at five of the same
VICM steps (0.30, 0.45, 0.60, 0.75 and 0.90 V). The CM search's last sweep at the picked code, taken at the reset
step code 32, is the first reading and costs nothing. The procedure reads step code 48 (one bit from 32, so the
line between them does not cross the 31/32 carry), predicts every code's VOUTP - VOUTN on the line through the
two, reads the code whose predicted peak-to-peak over the five steps is least and both its neighbours, and keeps
the least peak-to-peak measured among every code read. That is 15 or 20 readings a channel beyond the CM trim,
never more than 20. The part fails when the response to the step code is flat, reversed, or more than twice the
expected -0.43 mV a code across the hand-overs, and when the best code or a neighbour it needs lies at either end
(0 or 63). A higher step code lowers VOUTP - VOUTN.

`make trim-yield` runs a long Monte Carlo on the channel model through the same procedure, both codes, and
records its result in runs/trim_yield.md, pass or fail; its last run kept 3000 of 3000 parts within 60 mV and
2979 of 3000 within both hand-over limits at every point of supply and temperature (section 13.3).

## 12. Trim register

quarail_trim_reg holds four codes, a CM trim code and a step code for each channel, and is written and read through
a serial port. The CM trim code sets the compensation ratio of the channel's input stage (pins Tc0 to Tc3), and the
step code sets the differential current of its offset-step DAC (pins Sc0 to Sc5, Sc0 the LSB). The register map is
given in the following table.

| field | output | channel bit | field bit | bits | reset | access |
|---|---|---|---|---|---|---|
| CM trim code, channel 0 | trim0[3:0] | 0 | 0 | 4 | 8 | read and write |
| step code, channel 0 | step0[5:0] | 0 | 1 | 6 | 32 | read and write |
| CM trim code, channel 1 | trim1[3:0] | 1 | 0 | 4 | 8 | read and write |
| step code, channel 1 | step1[5:0] | 1 | 1 | 6 | 32 | read and write |

rst_n low sets every field to its reset value asynchronously. A frame is framed by csb low and holds exactly 9 bits,
given in the following table.

| bit | meaning |
|---|---|
| 1 | 1 for a read, 0 for a write |
| 2 | channel (0 or 1) |
| 3 | field: 0 for the CM trim code, 1 for the step code |
| 4 to 9 | data, MSB first: the step code, or 00 followed by the CM trim code |

sdi is sampled on the rising edge of clk and sdo changes on the falling edge. In a read frame the addressed field
is returned on sdo at the rising edges of bits 4 to 9, MSB first (a CM trim code as 00 followed by its four bits),
and the data bits sent on sdi are ignored. A field changes only when csb rises after a complete write frame of
exactly 9 bits. A read frame, a frame of any other length, and a write to a CM trim field whose first two data bits
are not 00 change nothing. The last rule keeps a step code sent with the wrong field bit out of the CM trim. The
codes load on the rising edge of csb itself, so clk must stay low while csb moves, with at least half a clock
period between a csb edge and the nearest rising clk edge.

The register was taken through the kit's stock OpenROAD flow with `make flow` (flow/run_flow.sh, on commit
8c4272b). The results are given in the following table.

| figure | value |
|---|---|
| clock | 10 MHz, csb timed as a clock of the same period, 5 % derate |
| worst slack, slow corner (1.08 V, 125 C) | 0.621 ns (hold); setup 8.028 ns |
| worst slack, fast corner (1.32 V, -40 C) | 0.200 ns (hold); setup 8.596 ns |
| routing DRC and antenna violations, unrouted nets | 0 |
| cells after synthesis | 126, of which 41 flip-flops |
| cell area after synthesis | 3077 um2 |
| placed and routed | 4235 um2 of cells, 36 % of a 11685 um2 core; die 145.9 um x 145.9 um |
| routed netlist, zero delay | 2004 checks of the testbench, none failed; no unknown output after reset |

During the whole-channel transient the register, under d_cosim in ngspice (benches/trim_load.spice), loads the CM
trim code and the step code of each channel through its serial port after the supply ramp, and the bench reads
the codes back from the trim and step pins.

## 13. Channel model

### 13.1 Model

quarail_channel is a continuous-time Verilog-A model of one Quarail channel for OpenVAF and ngspice (OSDI). It
describes the channel by its differential transconductance against the input common mode, the large-signal transfer
of its input pairs and fold, its input offset with the offset step between the pairs and the step code's trim of
it, its input-referred noise, the residual output common-mode current left after compensation as a function of the
CM trim code, and the closed-loop response of the two transimpedance stages. Its parameters are fitted at each
corner from transistor runs by benches/model_bench.py (quarail/model_fit.py), and its defaults are the fit of
channel 0 at the typical corner. Three rows check it
against the transistors: its Gm must lie within 5 % of theirs at every point of the common-mode sweep (model_gm),
its VOUTP - VOUTN within 2.5 % of their output swing at every point of the overload sweeps (model_overload), and
its integrated input-referred noise within 0.5 % of theirs at each of three common modes (model_noise).

With VICM = (V(inp) + V(inn)) / 2 and VID = V(inp) - V(inn), all voltages taken from vss, the model's equations are
given in the following table.

| quantity | equation |
|---|---|
| pairs conducting | aN = L((VN - vcn) / wn), aP = L((vcp - VP) / wp), L the logistic |
| pair currents, in base tails | iN = aN (2 - aP), iP = aP (2 - aN): the active pair doubled |
| a pair's Gm against its current | g(i) = i (1 + comp) / (1 + comp i) |
| Gm | gn g(iN) + gp g(iP) - flo exp((0.1 - VICM) / wlo) - fhi exp((VICM - VDD + 0.1) / whi), at VN = VP = VICM |
| N pair's share of the tail current | wN = iN / 2 at VN = VP = VICM: 0 near VSS, 1/2 between the hand-overs, 1 near VDD |
| step code | n = sum over k of (2^k + serrk) (Lk - 1/2) - 1/2 = step - 32 + sum over k of serrk (Lk - 1/2), Lk = L((V(sk) - VDD / 2) / vbit), s0 the LSB |
| input with offsets | x = VID + vos + wN (b + lstep n) |
| pair sources | VN = VICM + kshift abs(x) / 2, VP = VICM - kshift abs(x) / 2 (abs rounded over vsoft) |
| tanh width | vt(i) = vs (1 + comp i) / (1 + comp), with vs = vsn for the N pair and vsp for the P pair |
| pair currents in overload | IN = clamp(gn g(iN) vtN tanh(x / vtN), -ilimn, ilimn), IP likewise with gp, vsp and ilimp, knee iknee |
| differential current | Id = (Gm / Gm0) (IN + IP) + i_n, Gm0 = gn g(iN) + gp g(iP) at VICM |
| noise current i_n | S(f) = gN^2 enn^2 (1 + fcn / f) + gP^2 enp^2 (1 + fcp / f) + inr^2 (1 + fcr / f), gN = (Gm / Gm0) gn g(iN) and gP likewise, at VICM |
| trim code | sum of 2^k L((V(tk) - VDD / 2) / vbit), t0 the LSB |
| residual CM current | sum over B = 1, VICM - VDD/2, rN, rP, rN (1 - rN), rP (1 - rP) of (c + d (code - 8)) B |
| TIA loops | Y'' / w0^2 + Y' / (q w0) + Y = Rf (+-Id / 2 + I_cm), w0 = 2 pi f0, one for each output |
| outputs | VOUTP, VOUTN = VREF + Y, clamped smoothly to vhead from each rail |
| supply | idd from vdd to vss; the inputs, trim and step pins and vref draw no current |

For a small input Id = Gm x, so the small-signal model is that of the Gm row. A large input compresses each pair's
current as a weak-inversion pair does, towards its tail current (gn vsn iN for the N pair), and the fold side that
takes the current clips it at ilimn or ilimp. Near a rail one pair carries the doubled tail and meets its clip, at
about 0.5 V of VOUTP - VOUTN (typical). Each pair's common source follows its higher (N) or lower (P) input, so a
large VID turns the idle pair on, and the transfer rises again to the sum of both tails. The curve below shows
channel 0 at the typical corner.

![Overload transfer, model against transistors](model_overload.png)

The noise current is injected beside the pairs' current, so the output noise over the channel's gain is the
input-referred noise S(f) / Gm^2. Its three sources are the N pair and the P pair, each referred to its gates
through its own gm, and the rest of the channel (fold, op-amps, Rf) as a current. The VICM dependence of the
input-referred noise follows from the pairs' currents, which is why it is highest near the rails. The trim and
residual terms are those of the earlier model. rN and rP are logistic hand-overs of the residual's own (rcn, rwn,
rcp, rwp). The compression comp is held between weak inversion (0) and the square law (0.71), and the end falls flo
and fhi are never negative, so that the model describes a working channel and cannot bend round a broken one.

The channel's input offset is the P pair's below the hand-overs and the N pair's above them, so the part of it that
moves with VICM is weighted by wN, the N pair's share of the tail current (not to be confused with the hand-over
width wn). The model carries it as b wN, where b is the offset step across both hand-overs. Like vos, b defaults
to the nominal circuit's fitted value, and a mismatch draw is added to it. The step DAC (qr_step) injects a differential current proportional to
the N pair's current into the bottom fold nodes, which at the pairs' constant Gm is an input-referred offset of
lstep a code times wN. Each DAC unit is steered to one side or the other and never switched off, so the weight
error serrk of bit k (in codes) shows as +serrk / 2 with the bit set and -serrk / 2 with it clear. The six serrk
are the DAC's INL and are zero by default. Both terms are added at the input, as vos is. In the circuit the DAC's
current enters beside the pairs' current, but its largest offset (about 1.2 mV at code 0) lies far inside
the pairs' linear range, where the two descriptions agree.

The ports are given in the following table.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | supply; idd flows from vdd to vss |
| inp, inn | input | channel inputs, no current |
| voutp, voutn | output | TIA outputs, ideal voltage outputs (the transistor TIAs' closed-loop output resistance is far below their loads) |
| vref | input | mid-rail reference, no current |
| t0, t1, t2, t3 | input | CM trim code, t0 the LSB; a pin above VDD/2 is a 1 |
| s0, s1, s2, s3, s4, s5 | input | step code, s0 the LSB; a pin above VDD/2 is a 1 |

The parameters and their defaults are given in the following table. The defaults are channel 0's fit from `signoff
sim signoff/quarail.toml model --corner typical` on commit 71053ad (every leaf extracted, qr_step included). vhead, vsoft and vbit are set, not fitted, and the bit-weight errors are
zero.

| parameter | default | unit | meaning |
|---|---|---|---|
| vcn, wn | 0.5183, 0.0323 | V | N pair hand-over: centre and width |
| vcp, wp | 0.6718, 0.0275 | V | P pair hand-over: centre and width |
| gn, gp | 29.93, 29.59 | uS | Gm of the N and of the P pair alone at the base tail |
| comp | 0.0739 | | fall of gm/Id with pair current |
| flo, wlo | 0.28, 38 | uS, mV | Gm fall at VICM = 0.1 V and its decay length |
| fhi, whi | 0, 27 | uS, mV | Gm fall at VICM = VDD - 0.1 V and its decay length |
| vsn, vsp | 68.7, 64.0 | mV | tanh width of the N and of the P pair at the base tail |
| ilimn, ilimp | 2.604, 2.878 | uA | fold clip of the N and of the P pair's differential current |
| iknee | 110 | nA | knee of the clips |
| kshift | 0.964 | | share of abs(VID) / 2 by which each pair's source follows its outer input |
| vos | -2.22 | uV | input offset at wN = 0 (the systematic offset; a mismatch draw is added here) |
| b | -2.51 | uV | offset step between the pairs at wN = 1 (systematic; a mismatch draw is added here) |
| lstep | -45.76 | uV | input offset a step code at wN = 1 |
| serr0 .. serr5 | 0 | codes | weight error of each step bit (the step DAC's INL) |
| enn, fcn | 0.91, 1000000 | nV/sqrt(Hz), Hz | N pair noise at its gates: white level and flicker corner |
| enp, fcp | 17.5, 3875 | nV/sqrt(Hz), Hz | P pair noise at its gates |
| inr, fcr | 2.352, 608 | pA/sqrt(Hz), Hz | noise current of the fold, the op-amps and Rf |
| rcn, rwn, rcp, rwp | 0.533, 0.027, 0.698, 0.064 | V | hand-overs of the residual |
| icm0 .. icmbp_code | | A | residual coefficients c and d for each shape |
| rf | 176.7 | kOhm | TIA feedback resistance |
| f0 | 155.3 | kHz | TIA loop: natural frequency |
| q | 0.910 | | TIA loop: quality factor |
| vhead, vsoft | 0.1, 0.01 | V | output swing from each rail, and the clamp's knee |
| vbit | 0.02 | V | trim pin threshold width |
| idd | 18.55 | uA | supply current of one channel (half the macro's at mid-rail) |

The fit leaves the N pair without white noise of its own at every corner: the rest's white current takes it, and
the N pair's white level is then set where its flicker corner falls at 1 MHz, far above the band. Taken together,
the sources give the input-referred noise that is given in the following table (model equations with each corner's
fit of channel 0).

| corner | white level, VICM 0.3 V / VDD/2 / VDD - 0.3 V | flicker corner, same VICM |
|---|---|---|
| typical | 45.9 / 40.6 / 42.0 nV/sqrt(Hz) | 1084 / 886 / 1079 Hz |
| slow_cold | 40.9 / 35.7 / 36.8 nV/sqrt(Hz) | 1302 / 1062 / 1287 Hz |
| fast_hot | 58.6 / 52.4 / 53.9 nV/sqrt(Hz) | 774 / 638 / 769 Hz |

### 13.2 Fit and agreement with the transistors

The model bench simulates the two-channel macro on transistors (every drawn leaf extracted). It reads each channel's
transimpedance and input offset at mid-rail, takes the Gm sweep of the gm_sweep bench (VICM from 0.1 V to VDD - 0.1
V in steps of at most 25 mV at VID of +1 and -1 mV), sweeps VID out to +-VDD/2 at VICM = 0.3 V, VDD/2 and VDD - 0.3
V, runs .noise on each channel at the same three common modes, sweeps the output common mode at codes 4, 8 and 12,
and sweeps VOUTP - VOUTN at code 8 and step code 48 (section 14.11). Each channel gets its own fit, the model is
compiled with OpenVAF into the run's folder, and the same Gm sweeps, overload sweeps, .noise runs and step sweeps
are made on it through the same sources and loads. The TIA loop's f0 and q are fitted to the transistors' gain
from .noise at mid-rail. The results of the model bench at the three corners (`signoff sim signoff/quarail.toml
model`, in the CI run on commit b658523, every leaf extracted) are given in the following table.

| corner | gm_err_pct | overload_err_pct | noise_err_pct | TIA f0, q | -3 dB, transistors / model | CPU |
|---|---|---|---|---|---|---|
| typical | 0.126 % | 0.694 % | 0.206 % | 155.3 kHz, 0.910 | 193.9 / 188.0 kHz | 30.1 s |
| slow_cold | 0.168 % | 0.784 % | 0.214 % | 152.9 kHz, 0.888 | 186.0 / 182.6 kHz | 68.8 s |
| fast_hot | 0.091 % | 1.352 % | 0.173 % | 170.3 kHz, 0.931 | 212.6 / 209.6 kHz | 26.7 s |

The limits of the overload and noise rows are about twice the worst error of the three corners: 2.5 % against
1.35 % (fast_hot) for the overload transfer, and 0.5 % against 0.214 % (slow_cold) for the noise. The
integrated noise of the model and of the transistors, 0.5 Hz to 150 Hz, is given in the following table (same run,
channel 0).

| corner | VICM 0.3 V | VICM VDD/2 | VICM VDD - 0.3 V |
|---|---|---|---|
| typical | 3.655 / 3.658 uVrms | 2.932 / 2.925 uVrms | 3.333 / 3.339 uVrms |
| slow_cold | 3.562 / 3.564 uVrms | 2.813 / 2.807 uVrms | 3.185 / 3.191 uVrms |
| fast_hot | 3.961 / 3.963 uVrms | 3.226 / 3.220 uVrms | 3.638 / 3.643 uVrms |

Each cell gives the model first. As in the noise bench, the bench's own resistors are noiseless. The residual
fits leave 0.38 / 1.05 mV rms and worst at typical (-13.47 mV a code), 0.55 / 1.54 mV at slow_cold (-17.72 mV) and
0.32 / 0.82 mV at fast_hot (-8.58 mV). The two channels are nominally identical and gave the same figures to the
third digit.

The step terms of the same run are given in the following table. The offset is VOUTP - VOUTN over Rf and the
transistors' Gm along the sweep, so its change with the step code carries the DAC, and at the reset step code it
carries the offset step of the nominal circuit.

| corner | lstep | departure from lstep wN | b | vos | mid-rail offset | step code 48 at the top VICM step, transistors / model |
|---|---|---|---|---|---|---|
| typical | -45.76 uV | 3.34 % | -2.51 uV | -2.22 uV | -3.46 uV | -7.251 / -7.242 mV |
| slow_cold | -41.72 uV | 4.13 % | +1.41 uV | -1.95 uV | -1.23 uV | -9.617 / -9.584 mV |
| fast_hot | -49.31 uV | 3.44 % | -12.01 uV | -1.76 uV | -8.03 uV | -4.555 / -4.480 mV |

A higher step code lowers VOUTP - VOUTN. The offset a code departs from a line in wN by at most 4.1 % of lstep,
inside the hand-overs, which is the pairs' gm/Id curvature; the model's VOUTP - VOUTN at step code 48 then differs
from the transistors' by at most 250 uV (typical), 399 uV (slow_cold) and 160 uV (fast_hot) along the sweep. At
VICM 0.1 V the transistors still move by -0.18, -0.26 and -0.10 mV, where the model's wN is 0. The nominal circuit
carries an offset step b of -12 to +1.4 uV at the reset step code, under a third of a code; with the first-cut DAC,
whose units were four times longer, it read -7.6 to -56 uV. The model's outputs equal its Python equations (quarail.model_fit) within 0.1 uV
at twelve DC points (four of them with b, lstep and bit-weight errors set), and its .noise spectrum and AC response
within 0.1 % and 0.01 %, in tests/test_model_fit.py.

Two planted faults move figures of the model. The bottom fold sink of side P with 4 units instead of 7
(tests/faults/fold_sink_units.patch, in the schematic and the drawing alike) bends Gm down below the P hand-over,
and the fitted model then misses by 6.9 to 18.5 % over the three corners with the earlier bench (18.5 % at typical;
`signoff run signoff/quarail.toml --only faults`, every leaf extracted), so the model_gm row fails. With the
present bench it misses by 23.6 % at typical (`signoff sim signoff/quarail.toml model --corner typical` on a clone
of commit 5140781 with the patch applied and `make netlist extracted` run), since the fault's 30 mV offset now also
enters the model's input, and the bench runs to its end under the fault. The top fold source of side P left at 6
units instead of 7 (tests/faults/fold_source_six_units.patch, schematic and drawing alike) sends about 0.5 uA less
into side P's top node, and the channel carries a 7.8 mV input-referred offset (typical) that the fold adds beside
the pairs' current. The model can only place an offset at its input, where the pairs' compression bends it, so its
overload transfer misses and the model_overload row fails at every corner, while model_gm holds. The offset at the
model's input also lowers its small-signal gain, so its input-referred noise reads high and model_noise misses too.
The figures under the fault are given in the following table (`signoff sim signoff/quarail.toml model` at each
corner on a clone of commit 45ab2c0 with the patch applied and `make netlist extracted` run, qr_fold LVS clean).

| corner | overload_err_pct (limit 2.5 %) | largest miss | gm_err_pct (limit 5 %) | noise_err_pct (limit 0.5 %) |
|---|---|---|---|---|
| typical | 6.38 % | 90.6 mV at VICM 0.3 V, VID -576 mV | 1.41 % | 1.51 % |
| slow_cold | 6.51 % | 120.6 mV at VICM 0.3 V, VID +72 mV | 1.59 % | 1.53 % |
| fast_hot | 6.19 % | 57.1 mV at VICM 0.3 V, VID -672 mV | 1.89 % | 3.18 % |

With its default parameters the model also serves the trim register's logic bench (benches/logic_bench.py), which
runs the production CM trim through the register on two model instances and then loads step code 48. With the
defaults above both channels chose code 8 and kept 13.50 mV of shift, and step code 48 moved VOUTP - VOUTN by
-7.241 mV at VICM 1.1 V (0.99 of 16 lstep times 10 V/V) and by less than 1 uV at 0.1 V (logic bench in the CI run
on commit b658523).

### 13.3 Trim yield

`make trim-yield` fits the model at each process's trim point (27 C, 1.2 V) and at the four ends of 1.14 to
1.32 V and 0 to 70 C (model/trim_yield.toml, every leaf extracted), then trims a seeded Monte Carlo of two-channel
parts with quarail.trim, unchanged: the CM code with the production (sparse) search and with the exhaustive
search, then the step code with the production step trim. Each channel draws the residual's offset and slope, the
step between the pairs (sigma 0.27 mV), each DAC bit's weight error and the feedback resistors' mismatch (sigma
0.35 %). The result, with the command that made it, is runs/trim_yield.md (`make trim-yield
TRIM_YIELD_PARTS=1000 TRIM_YIELD_SEED=2026 SIGNOFF_JOBS=3` on commit 71053ad), which is quoted in the following
table.

| process | parts | within 60 mV | median worst shift | largest | same CM code as the exhaustive search | within both hand-over limits | worst peak-to-peak, largest | lowest hand-over CMRR |
|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 1000 | 21.1 mV | 23.4 mV | 1974 of 2000 channels | 993 | 137.0 uV | 65.6 dB |
| ss | 1000 | 1000 | 21.7 mV | 24.8 mV | 2000 of 2000 channels | 986 | 178.6 uV | 63.9 dB |
| ff | 1000 | 1000 | 21.6 mV | 24.5 mV | 1941 of 2000 channels | 1000 | 86.1 uV | 66.8 dB |

The worst figures of a part are the worse of its two channels' over the trim point and the four ends of supply and
temperature. Where the two CM searches differ they differ by one code, and the production pick keeps at most
0.4 mV more shift at the trim point. The hand-over limits are missed most often at 1.14 V and 0 C or 70 C, where
the step that was trimmed at 27 C returns; the step trim never failed a part, and read at most 20 readings a
channel. The model's step follows wN exactly (the pairs' gm/Id curvature, about 4 % of the step, is left out),
and its residual's shape is the nominal fit's in every part, so its spreads are narrower than the transistors'.

### 13.4 Limits of the model and of its bench

- The TIA loops are a second-order response fitted to the magnitude of the transistors' gain down to -3 dB. The
  loop's higher poles are left out, so the model's -3 dB frequency lies within 2.3 % of the transistors' and its
  response above it is not fitted.
- The output clamp is not fitted (vhead is the op-amp's output range, about 0.1 V from either rail, with a 10 mV
  knee). At slow_cold the saturated VOUTP - VOUTN of about 0.95 V puts each output about 0.47 V from VREF
  (0.57 V), inside the knee below VDD - 0.1 V = 1.04 V, and the knee takes 19 mV of VOUTP - VOUTN there, the
  largest overload error at that corner.
- The overload transfer is fitted at the reset code, at three VICM; between them it follows the hand-overs of the
  Gm fit. At fast_hot its largest error (12 mV) lies at the end of the sweep, where the idle pair turns on.
- Each noise source is a white level and a 1/f term, fitted to 5 kHz at three VICM with VID = 0. The N pair's
  white noise cannot be told apart from the rest's and is carried by the rest's term. Noise in overload is not
  fitted.
- The input offset sits at the model's input. An offset that arises after the pairs (in the fold or the TIAs)
  is described only as the equivalent input offset, which the pairs' compression then bends (the planted fault
  of section 13.2).
- The residual's fit error (about 0.5 mV rms) is the shape that a sum of six smooth terms leaves; the code's
  effect on the residual is linear by construction.
- The offset step and the step trim follow wN from the Gm fit's hand-overs. The transistors' offset a code departs
  from lstep wN by up to 4.1 % of lstep inside the hand-overs, and still moves a little at VICM 0.1 V, where wN
  is 0. The bench reads one step code beside the reset code, so the bit-weight errors are not fitted and stay 0:
  the DAC's transfer over all 64 codes is not measured here.
- At slow devices the bench's DC sweeps need rshunt on every node to converge (doc/failures.md).

## 14. Verification

Quarail is verified on its transistors by plain ngspice decks in benches/ and by command benches in Python that
build and run their own ngspice sessions. Every bench drives the macro as an application would, through real
source impedances with real edges, and loads each output with the next stage. The sections below give what each
bench measures, how it measures it, and with which sources and loads.

### 14.1 Sources and loads

The decks share one set of sources and loads, listed in the following table. A bench that departs from it says
so in its own section.

| signal | source | impedance and load |
|---|---|---|
| VDD | supply at the corner's voltage | 10 Ohm in series |
| IBIAS | the corner's bias current, drawn from VDD into the pin | 100 MOhm and 1 pF across the source |
| VREF | VDD / 2 | 10 kOhm in series, 100 nF to VSS |
| INP, INN (each channel) | common-mode source plus half the differential input on each side | electrode model of 51 kOhm in parallel with 47 nF |
| T00 to T13 | reset code 8 (T3 to T0 = 1000) on both channels | 10 kOhm to the rail |
| VOUTP, VOUTN (each channel) | none | 5 pF of cap_cmim (57.7 um square) as the next stage |

Both channels of the macro are driven alike and measured in every deck, so each figure is printed once for each
channel. The input common mode VICM is given by its distance from the rails (0.1 V to VDD - 0.1 V for the sweeps,
0.3 V and VDD - 0.3 V for the test points) so that it follows the corner's supply.

### 14.2 Channel transconductance (gm_sweep.sp)

The bench measures the channel's differential transconductance over the input common mode at DC, as

Gm(VICM) = d(I_RFP - I_RFN) / d(VINP - VINN),

where I_RFP and I_RFN are the currents through the two feedback resistors, each read by a 0 V ammeter that closes
its loop between the output and the far end of Rf (the bench instantiates quarail_open). The op-amps draw no input
current, so each is the fold's output current, and Gm needs no value of Rf. VICM is swept twice, at VINP - VINN = +1 mV and at -1 mV, from 0.1 V to VDD - 0.1 V in equal steps of at most
25 mV, so that both hand-overs between the N and P pairs are resolved. The two sweeps form a central difference,
in which the pair's even-order terms cancel and its third-order term is about 1e-3 of the slope. The bench
also prints each channel's transimpedance, the output step over the Rf current step averaged over the sweep
(178.3 kOhm at typical, against 179.4 kOhm for qr_rf alone, the op-amps' finite loop gain making the
difference). The curve is printed as a table of VICM and Gm (in uS) for the datasheet, and the figure is
given in the following table.

| figure | definition |
|---|---|
| gm_dev_pct | largest deviation of Gm from its mean over the sweep, in % of the mean |

The bench also prints operating-point lines for channel 0, which are not figures. They read nets, which keep
their names when the leaves are drawn and extracted. The knee of each tail is the Vdsat of a tail-sized probe
device beside the macro (NMOS 0.5u/20u, PMOS 4u/5u), its gate set to the macro's NB or PB at mid-rail.

| line | read at | content |
|---|---|---|
| R3 | VICM = 0.1 V and VDD - 0.1 V, zero differential input | Vds of the N input devices, V(FTP) - V(SN) and V(FTN) - V(SN), and Vsd of the P input devices, V(SP) - V(FBP) and V(SP) - V(FBN), against 4 UT at the run's temperature |
| R5 | VICM = 0.3 V and VDD - 0.3 V | Vds of each tail (V(SN) for the N tail, VDD - V(SP) for the P tail) and its margin over the knee (vdss) of a probe of its unit device at its gate voltage |
| R5 | VICM = 0.3 V (N pair) and VDD - 0.3 V (P pair) | share of the inactive pair in its tail current |

The mean of the two sweeps stands for zero differential input. The inactive pair's share is estimated from the
steering, as dV(S)/dVICM of the pair's common source S over the neighbouring steps. The tail is a current source,
and pair and switch share S and are of one type in weak inversion, so S follows a common-mode step by
g_pair / (g_pair + g_switch) = I_pair / I_tail. In a schematic run at the typical corner the estimate read 0.11 %
(N pair at 0.3 V) and 0.09 % (P pair at 0.9 V) where the device currents gave 0.10 % and 0.08 %. The body effect
of the N devices and the output conductance of the tails account for the difference.

### 14.3 Input-stage transconductance (input_gm.sp)

The bench measures the transconductance of qr_input alone, as

Gm(VICM) = d(I_FTP - I_FTN + I_FBP - I_FBN) / d(VINP - VINN),

where each current flows into the input stage at its fold node and is read by a 0 V ammeter between the stage and
the fold. The compensation currents are common to both sides and cancel in the difference. The references come
from qr_bias, the fold nodes are held by qr_fold, and qr_fold's outputs feed the channel's two TIAs (schematic
netlists of those blocks). One channel is built, with its own trim pins at code 8. The sweeps and gm_dev_pct are
those of section 14.2.

### 14.4 Noise (noise.sp)

The bench runs .noise on V(VOUTP) - V(VOUTN), referred to the differential input source, from 0.5 Hz to 150 Hz at
20 points a decade. It runs at VICM = 0.3 V, VDD / 2 and VDD - 0.3 V, each from the closed-loop operating point.
The bench's own resistors are noiseless, so the figure is the channel's own noise on its transistors and its kit
resistors. The default sparse solver is used, because KLU breaks .noise.

| figure | definition |
|---|---|
| vn_uvrms | integrated input-referred noise from 0.5 Hz to 150 Hz, in uVrms, at each VICM |

Each run writes its integrated noise to noise_ch<C>_vicm_<VICM>.raw. The post script (python3 -m quarail.noise)
groups every device's share by its role, found from the device's nets in its own cell, so the contribution table
also closes on extracted devices. A device whose role its nets do not show is listed. The post script fails the
run where a channel's feedback resistors (the rhigh segments of its qr_rf) make no noise in .noise.

### 14.5 Overload and linear input range (overload.sp)

The bench drives one channel at a time at DC, split as +VID / 2 and -VID / 2 about the common mode on that
channel's electrode models, while the other channel sits at VID = 0 on its own. Each side of the transfer is
swept from VID = 0 outwards in 4 mV steps of VID (2 mV of each generator) to the first whole step at or beyond
+-VDD / 2, so that every sweep starts at the balanced operating point. It runs at VICM = 0.3 V, VDD / 2 and VDD - 0.3 V on quarail, with all four TIA loops closed.
One swept source a channel sets VID, and a controlled source repeats it with the opposite sign on the INN side.

| figure | definition |
|---|---|
| foldback_mv | largest fall of VOUTP - VOUTN as VID rises, in mV (0 for a monotonic transfer): a fall below the running maximum on the rising side, a rise above the running minimum on the falling side, and the highest output of the negative side over the lowest of the positive side |

The bench also prints the linear input range, over which the one-step incremental gain d(VOUTP - VOUTN)/dVID
stays within 10 % of its value over the first step of each side (the edge interpolated between the middles of the
last step inside and the first step outside), the small-signal gain over the first step of each side, and the
largest move of the held channel's output. Each side's transfer is written to the run folder
(transfer_chC_vicmV_sideS.txt) for the datasheet's curve. A sweep of the wrong length, a non-finite output or a gain that is
not positive stops the run with an error.

### 14.6 Supply current (supply.sp)

The supply, IBIAS, VREF and the input common mode rise together from 0 over 100 us, so no operating point is
solved at full supply. The inputs sit at VICM = VDD / 2 with zero differential input. The slowest settling is
that of the electrode models (51 kOhm x 47 nF, 2.4 ms) and of the VREF filter (1 ms). The run lasts 10 ms, in
steps of at most 5 us, because the op-amps wake up within a few microseconds as VREF passes about 0.11 V
(doc/failures.md).

| figure | definition |
|---|---|
| idd_ua | mean current drawn from the supply source from 7.5 ms to 10 ms, in uA |

The figure includes IBIAS, which is drawn from VDD. VREF and the input common mode come from their own sources.
The means of the two halves of the window are printed to show that the current has settled.

### 14.7 TIA loop stability (tia_loop.sp)

The bench opens each of the four TIA loops with a Tian probe between the TIA output and the far end of its
feedback resistor, on quarail_open, whose feedback ends are ports. The loop gain is

T = (Tv Ti - 1) / (Tv + Ti + 2)

(Middlebrook 1975, Tian et al. 2001), from one voltage and one current injection, each an AC run from 10 kHz to
1 MHz at 20 points a decade (the unity-gain frequency lies between 120 and 133 kHz at the three corners, a factor
of 7.5 or more inside the span). The P sides of both channels inject in the same run, and then the N sides,
because the channels share only bias nets and VREF, which carry no differential signal. The P and N loops of one
channel stay in separate runs, since injected together they read 0.33 deg less at typical. The operating point
printed at each VICM is the first AC run's own. The bench runs at VICM = 0.3 V, VDD / 2 and VDD - 0.3 V. The
supply is applied through 10 Ohm, and IBIAS has 100 MOhm across the source and 1 pF across it.

| figure | definition |
|---|---|
| pm_deg | 180 degrees plus the loop phase at the first downward unity crossing, interpolated in log f |

The loop gain at 10 kHz and the unity-gain frequency are printed beside each figure. A loop with no downward unity
crossing in the span stops the run with an error and prints no figure.

### 14.8 Both channels in the time domain (channel.sp)

The bench runs both channels together in one transient, with the trim register loading their codes. The supply,
IBIAS, VREF and the input common mode rise from 0 over 100 us. No block is self-biased, because every bias current is
a copy of IBIAS and the op-amps run from NOA. The trim register is reset after the ramp and loads code 9 into
channel 0 and code 8 into channel 1 through its serial port from 20 us after the ramp (section 14.9). The codes are
read back from the trim pins 1 ms before the first window and at the end of the run. The run stops with an error
if a code differs from the one written or a pin lies more than 10 % of VDD from its rail.

The channels settle for 30 ms at VICM = 0.1 V. VICM then ramps to VDD - 0.1 V over 21 windows, each four periods
of 37 Hz long (108 ms, three periods of 27.75 Hz). VICM then returns to VDD / 2 in 10 ms, and channel 0's
differential DC offset steps to +20 mV and then to +50 mV, with 2 ms edges. Each step is held for 30 ms of
settling and one window. A 50 Hz pickup of 20 mVpp rides on the common mode of both channels. The tones, each of
1 mV differential amplitude, are given in the following table.

| window | VICM | channel 0 | channel 1 |
|---|---|---|---|
| ramp windows 0 to 20 | 0.1 V to VDD - 0.1 V | 37 Hz | 27.75 Hz |
| first offset window | VDD / 2 | 37 Hz, DC offset +20 mV | 27.75 Hz |
| second offset window | VDD / 2 | 37 Hz, DC offset +50 mV | 37 Hz |

Channel 1 carries no DC offset. Its 27.75 Hz tone stops and its 37 Hz tone starts at zero crossings between the
two offset windows. The transient takes steps of at most 0.5 ms (54 a period at 37 Hz). Each window's
VOUTP - VOUTN, resampled linearly on a 0.25 ms grid, is fitted with an offset, a slope
and a curvature, and a sine and cosine at 37, 27.75, 50 and 18.5 Hz (alternating projections, 12 rounds). No
source carries 18.5 Hz, so its fitted amplitude is the floor that the common-mode ramp leaves under the crosstalk
figures. Linear resampling of a tone sampled at 0.5 ms reads it up to 0.2 % low, so each window's tone amplitudes
are divided by what exact tones keep through the same resampling (0.9977 to 0.9998). There is no noise source,
because ngspice's devices are silent in a transient and nothing random is drawn.

| figure | definition |
|---|---|
| gain_vv | 37 Hz output amplitude over 1 mV at VICM = VDD / 2 (channel 0 in the middle ramp window, channel 1 in the second offset window) |
| gain_dev_pct | largest deviation of a channel's ramp-window gains from their mean, in % |

The bench also prints the following lines for the datasheet. The gain of channel 0 with +20 mV and +50 mV of
differential DC offset is given against its gain at mid-rail. Crosstalk is a tone's amplitude in the other
channel's output over its amplitude in its own channel's output. It is read in the first offset window, where
VICM stands still, and along the ramp, where the floor lies near the leaks. The gain match of the channels is
given at mid-rail (both at 37 Hz) and as the worst ramp window (channel 1 at 27.75 Hz).

### 14.9 Trim load fixture (trim_load.spice)

The fixture is a bench part, not part of the macro. It runs the trim register (rtl/quarail_trim_reg.sv, compiled
by `make logic`) in Icarus under d_cosim and loads code0 and step0 into channel 0 and code1 and step1 into
channel 1. It is generated by benches/make_trim_load.py, and its timing is given in the following table.

| event | time |
|---|---|
| reset pulse (so that Icarus sees a reset edge) | tstart - 3 us to tstart - 2 us |
| rst_n released | tstart |
| write frame, CM trim code of channel 0 | from tstart + 2 us |
| write frame, step code of channel 0 | from tstart + 3 us |
| write frame, CM trim code of channel 1 | from tstart + 4 us |
| write frame, step code of channel 1 | from tstart + 5 us |
| every code held | from tstart + 6 us |

The serial pins have 5 ns edges from 0 to VDD through 50 Ohm, with 1 pF to each rail at the pin, at a 10 MHz
clock. The register's inputs are specified at VIL = 0.3 VDD and VIH = 0.7 VDD, and the source levels are the
rails. The port is read at VDD / 2. The trim outputs switch from 0 to VDD with 0.5 ns edges, as an sg13g2_buf_2
into 0.2 pF of trim line does (0.45 ns at the typical corner), and T00 to T13 and S00 to S15 drive MOS gates in
the channel. sdo
is loaded with 2 pF. The register runs once a simulation, so a deck that includes the fixture must have the
transient as its only analysis.

### 14.10 Production trim, CMRR and the hand-over (trim_bench.py)

The trim bench runs one ngspice session on the macro, with the sources and loads of section 14.1 and one AC
common-mode and one differential source per channel. The session is the plain deck benches/trim.sp. Between its
jobs it calls the bench itself (`trim_bench.py --next`), and quarail/trim_procedure.py runs the production
procedure on the readings written so far and names the next job in a one-point raw file that the deck loads. The
jobs are given in the following table.

| job | conditions | content |
|---|---|---|
| readings | 27 C, 1.2 V | DC sweeps of VICM over the ten production steps at the CM codes that the production procedure (quarail.trim) asks for, step code 32, then at the picked CM code the step codes it asks for, both channels in parallel; on a nominal run also every CM code on 41 steps |
| corner | the corner | a DC sweep of VICM over 41 steps at the codes picked (and at the reset codes on a nominal run), 50 Hz AC runs at VICM = 0.3 V and VDD - 0.3 V, and the hand-over sweep at the codes picked |
| hot | the slow corner's supply at 70 C | the AC runs and the hand-over sweep again |

Each sweep of the production steps is one DC sweep of an index that sets VICM through a table (steps that are not
read keep every step at 0.1 V or less), so that each point starts from the one before it. A part that the
procedure fails gets no code and the session ends without a pick. A nominal run also runs the exhaustive CM search
and prints both picks with their shifts; the corner phase uses the production picks. Each AC run drives one
channel differentially and the other in common mode, and a second run the reverse, so two runs give both
channels' gains. The hand-over sweep steps VICM from 0.3 V to VDD - 0.3 V in 10 mV at reltol 3e-5 with itl2 400
(doc/failures.md: tighter tolerances did not converge in every sample), and reads the witness at mid-rail. Each
phase reads a thermometer (a kit rhigh on its own source), the VDD pin and the IBIAS pin, and the run fails if the
supply is off or the temperature did not change between phases.

| figure | definition |
|---|---|
| cm_shift_mv | shift of the output common mode over the VICM sweep at the corner, at the code picked, in mV |
| cmrr_db | differential over common-mode gain of VOUTP - VOUTN at 50 Hz, at VICM = 0.3 V and VDD - 0.3 V (at the slow corner, the worse of the corner and 70 C) |
| handover_pp_uv | peak-to-peak of VOUTP - VOUTN over the hand-over sweep divided by the lower of the channel's two 50 Hz gains, in uV at the input (at the slow corner, the worse of 0 C and 70 C) |
| handover_cmrr_db | 20 log10 of that gain over the largest slope of VOUTP - VOUTN between neighbouring points of the sweep (the same worse of two) |

The input offset at both test points, the step before the step trim (VOUTP - VOUTN across the five step-trim
steps at step code 32), the step codes read, the gain match of the channels at 50 Hz and the readings of every
sweep (trim_readings_sparse.txt and trim_readings.txt, in the form of a tester's file) are also written. An
operating point that fails makes the whole session run again with the next operating-point method.

### 14.11 Channel model (model_bench.py)

The model bench fits model/quarail.va to the transistors of the run's corner and compares the two. One ngspice
session on the transistors, with both channels of the macro driven alike (VID split as +VID / 2 and -VID / 2
about the common mode, one source and a controlled source that repeats it with the opposite sign), makes the runs
given in the following table, in this order.

| run | what it gives |
|---|---|
| two operating points at mid-rail, VID = +1 and -1 mV | each channel's transimpedance (output step over the Rf current step, an ammeter in each loop) and input offset; the supply current |
| Gm sweeps of section 14.2 | Gm(VICM) |
| DC sweeps of VID from 0 outwards, each side, in 24 mV steps to the first step at or beyond +-VDD/2, at VICM = 0.3 V, VDD/2 and VDD - 0.3 V | the overload transfer |
| .noise of each channel's VOUTP - VOUTN at the same three VICM, VID = 0, 0.5 Hz to 1 MHz at 10 points a decade | the input-referred spectrum, and the gain (output over input noise) for the TIA loop's fit |
| VICM sweeps of the output common mode at codes 4, 8 and 12, step code 32 | the residual; VOUTP - VOUTN at code 8 for the step fit |
| a VICM sweep at code 8 and step code 48, VID = 0 | with the sweep at step code 32, the offset step b and lstep |

quarail.model_fit fits each channel: Gm, then the residual, the TIA loop (f0 and q, to the magnitude of the
mid-rail gain down to -3 dB), the step terms, the overload terms (Gm held, to VOUTP - VOUTN of all six sweeps) and the noise
terms (a non-negative least-squares fit to the spectra up to 5 kHz at the three VICM, each point weighted by its
own level). The step terms come from the input offset along the two step sweeps, VOUTP - VOUTN over Rf and the
transistors' Gm at each VICM: lstep is the least-squares slope of the offset change a code against wN (from the
Gm fit's hand-overs), b the slope of the offset at step code 32 against wN, and vos the mid-rail offset less
b wN there. The model is compiled with OpenVAF, and a second session makes the same Gm sweeps, overload sweeps,
.noise runs and step sweeps on it, one model instance a channel with that channel's parameters, through the same sources and
loads. The bench's resistors are noiseless (noisy=0), so both sessions read the channel's own noise.

| figure | definition |
|---|---|
| gm_err_pct | larger of the two channels' largest deviation of the model's Gm from the transistors', in % of the transistors' mean Gm |
| overload_err_pct | larger of the two channels' largest abs(VOD_model - VOD_transistors) over every point of the six overload sweeps, in % of the transistors' output swing (their largest VOUTP - VOUTN less their smallest) |
| noise_err_pct | larger of the two channels' largest abs(model - transistors) / transistors of the integrated input-referred noise, 0.5 Hz to 150 Hz, over the three VICM, in % |

The integrated noise is taken from each spectrum as a power law between neighbouring points, as ngspice
integrates .noise, and the band's top end is interpolated the same way. The bench also prints each fit, the
input offset and the step terms, where each error lies, and the -3 dB frequency of the transistors and of the
model. A sweep or a spectrum of the wrong length, a noise density that is not positive, a step code that does not
move the offset or a fit that finds no parameters stops the run with an error. Each overload sweep starts at VID = 0, the balanced operating point. The fits are written to
model_fit.json in the run folder. The bench takes 24 to 53 s of CPU a corner, which varies by a few seconds from
run to run. slow_cold takes the most (52.4 s in section 13.2 with two corners at once, 48.5 s alone), since every
analysis there starts with an operating point that takes about 1.5 s. At slow_cold the step sweep takes 3.1 s,
and the other analyses take about 7 s more with qr_step in the netlist than the 34.9 to 38.7 s of the bench before
it.

### 14.12 Trim register (logic_bench.py)

The logic bench runs the trim register twice. First, the self-checking testbench
(benches/logic/quarail_trim_reg_tb.sv) and the reset test (benches/logic/quarail_trim_reg_reset_tb.sv) run in
Icarus on rtl/quarail_trim_reg.sv. The testbench writes and reads back every field (CM trim code and step code)
on both channels, sends read frames with data bits set, aborted frames of every other length, longer frames
ending in a write frame and CM writes whose two top data bits are not 00, and resets the register
asynchronously (2004 checks). The reset test samples the outputs during and after reset, with the clock
running and after an empty frame.

Second, the register runs in ngspice under d_cosim and drives the trim and step pins of two quarail_channel
models (model/quarail.va) through dac_bridges. Each reading of the production trim (the sparse search of section
11) is one transient. It contains a reset, write frames that load the CM trim code and the step code into the
channel under trim, read frames that return both on sdo, and then VICM in the production procedure's ten steps
at 27 C and 1.2 V, with both outputs read at the end of each step. Each channel is trimmed in turn, and at its
picked CM code step code 48 is then loaded and checked against 32: VOUTP - VOUTN must move by 0.7 to 1.4 times
16 times the model's lstep times 10 V/V at the top VICM step, and by less than a tenth of that at the bottom
step, where the N pair is off. The sources and loads of this part are given in the following table.

| signal | source and load |
|---|---|
| VDD | 1.2 V through 10 Ohm |
| VREF | VDD / 2 through 10 kOhm, 100 nF to VSS |
| VICM | from the tester through 1 kOhm to each input, 100 pF at the pin, 2 us steps held 48 us |
| clk, csb, sdi, rst_n | 5 ns edges through 50 Ohm, 2 pF at the pin, read at VDD / 2 |
| T00 to T13, S00 to S15 | 0 to VDD with 0.5 ns edges, 0.2 pF each |
| sdo | 2 pF |
| outputs | 5 pF of cap_cmim each |

| figure | definition |
|---|---|
| failures | failed checks of the testbench, trim or step pins that differ from the codes written (channel under trim) or reset (the other channel), read-back bits on sdo that differ, a part that the trim fails, a picked code other than 8 whose shift is not below that of code 8, and a step check outside its band |
| reset_unknowns | output samples of the reset test with an unknown bit |

The logic is judged once, without corners, and its ngspice part runs at the trim conditions from the typical
corner's models.

### 14.13 Routed trim register (flow/run_flow.sh)

The flow takes the trim register through the stock OpenROAD flow on the kit's standard cells, from synthesis to
the routed layout with fill and extraction. OpenSTA then times the routed netlist with its parasitics at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one corner a session, against flow/constraint.sdc (a
10 MHz serial clock, with csb given the clock's waveform, and every trim and step output held after csb).
Antenna violations and unrouted signal nets are
counted. The routed netlist also runs the testbench and the reset test of section 14.12 on the kit's cell models
(zero delay), and the flow stops if either fails. The worst setup and hold slacks, the violations and the counts
are printed by python3 -m quarail.flow_report.

### 14.14 Trim yield on the model (model/trim_yield.py)

The trim yield is estimated outside CI (`make trim-yield`, written to runs/trim_yield.md) with the model's
equations evaluated in Python (quarail.model_fit.outputs, held equal to the compiled model by
tests/test_model_fit.py). For each process (tt, ss, ff) the fits come from the model bench at the trim point
(27 C, 1.2 V) and at the four ends of 1.14 V to 1.32 V and 0 C to 70 C (model/trim_yield.toml). Each part has two
channels, and each channel draws its own mismatch, as given in the following table.

| draw | sigma | effect |
|---|---|---|
| residual offset | 5.0 mV | moves the trim's signed residual at every code, split over the two hand-over steps, and the same at every supply and temperature because it is a current |
| residual slope a code | 1.6 % | scales every code coefficient |

Both spreads come from the trim bench's fixed-seed mismatch samples of the sign-off run (30 at typical and 30 at
slow_cold, extracted input stage). The signed residual at code 8 spread by 4.26 mV and 5.72 mV (one sigma,
5.0 mV pooled), and the residual a code by 0.217 mV and 0.267 mV (1.6 % of -13.66 mV and -17.02 mV). Each channel
is trimmed at the trim point by the production procedure, and its shift at the chosen code is taken at all five
points of its process. A part holds when both channels stay within 60 mV at every point. A part that the
procedure fails counts as lost, with its reason.

### 14.15 Production trim

Each channel is trimmed once, at 27 C and 1.2 V. The tester (or the trim bench, in simulation) sets a 4-bit code,
steps VICM through both hand-overs (the ten production steps, or 0.1 to 1.1 V in 41 steps of 25 mV for the
linear and exhaustive searches) and reads VOUTP and VOUTN at each step. The procedure in quarail.trim takes these readings through a reader, a function that returns one VICM sweep
of (vicm, voutp, voutn) readings for a given code. It chooses the code from 0 to 15 whose sweep moves the output
common mode (VOUTP + VOUTN) / 2 least, the shift being its maximum minus its minimum over the sweep. Codes with
equal shifts are resolved towards the reset code 8.

The signed residual of a sweep is the mean output common mode over the top quarter of the VICM span minus that over
the bottom quarter. It is linear in the code. The code scales the compensation ratio to 0.5 x (1 + t) with
t = (code - 8) x 2 %, so the trim covers -16 % to +14 %. One code step moves the ratio by 0.01 against the 8 uA
span of I_P - I_N, which is 80 nA, or -16 mV at the output with Rf = 200 kOhm. A higher code gives more
compensation and less of the uncompensated rise of the output common mode from the P-only to the N-only end. The
shift is therefore a convex function of the code.

Three searches are provided. The exhaustive search reads all 16 codes. The linear search reads codes 4, 8 and
12 on the 41 steps, predicts the zero of the residual and walks from there to the least shift, in about 5 sweeps
(205 readings). The production (sparse) search reads codes 8 and 12 on the ten production steps only, predicts
each code's output common mode at each step on the line through the two codes nearest it, and reads the predicted
best code; it repeats the prediction with every code read until the predicted best is a code already read. Its
prediction is exact while the residual is linear in the code at every step. Mismatched trim units bend it: when a
confirmed code misses its prediction by more than 0.15 code of the residual's slope (a prediction off by the bend
moves a code's shift by up to twice as much, and 0.15 code keeps that under a third of the step between
neighbouring codes), the production search reads every code on the ten steps (160 readings). Trim units 25 to
44 % off their binary weight are not seen by the line through codes 8 and 12 and can leave the pick one or two
codes off, 1.2 to 6.3 mV worse than the exhaustive pick (seven listed misses in tests/test_trim.py). A bump of the
output common mode between two production steps is not seen either. On a nominal run the trim bench runs the
production search and also sweeps every code on 41 steps, and prints both picks with their shifts. A mismatch
sample runs the production search alone, and the rows judge its pick on the corner's own 41-step sweep, so a
wrong pick shows as a larger cm_shift.

The limits the procedure applies are listed in the following table.

| limit | value | use |
|---|---|---|
| output window | VREF +- 0.4 V | every reading, VREF = VDD / 2 (+-2 uA through Rf) |
| expected residual slope | -16 mV a code | the fitted slope must lie within 0.5 to 2 times it |
| linearity | 0.5 code | residual bend that makes the linear search read every code |
| prediction bend | 0.15 code | miss of a confirmed code's prediction that makes the production search read every code |
| stale run | 5 readings | identical readings in a row within one sweep |
| VICM tolerance | 2 mV | a reading's VICM against its planned step |
| production guard | 45 mV | best shift at 27 C, leaving room for drift under the 60 mV limit |

A reading that is missing, non-finite or garbled raises ReadingError. The measurement is then invalid and no
verdict is given on the part. A part that fails is given no code, and the exceptions in the following table say
why.

| exception | the part fails when |
|---|---|
| OutputOutOfRange | an output lies outside the window (clipped, or stuck at a rail) |
| DeadResponse | a sweep reads the same outputs at every step, or the residual's slope against the code is flat, of the wrong sign or far from the expected slope |
| StaleReading | a run of identical readings appears within a sweep, or two codes give the same sweep |
| OptimumOutOfRange | the best code is 0 or 15 and its shift is above the guard, so the optimum lies past the trim range |
| ShiftAboveGuard | the best shift exceeds the production guard |

StaleReading is a kind of DeadResponse, and all five are kinds of PartFailed.

The step trim (quarail.trim.trim_step, section 11) takes its readings through a reader of the step code at the
CM code picked, on the five step-trim steps, with the CM search's last sweep as its reset-code reading. Its limits
and failures are listed in the following table.

| limit or exception | value | use |
|---|---|---|
| step readings | 20 at most | beyond the CM trim's; a plan that could need more is refused |
| expected change | -0.43 mV a code | of VOUTP - VOUTN at 0.90 V less that at 0.30 V; the measured one must lie within 0.5 to 2 times it |
| StepDacDead | | the change a code is flat or more than twice the expected one |
| StepDacReversed | | the change a code has the wrong sign |
| StepCodeAtEnd | | the best code, or a neighbour the procedure must read, lies outside 0 to 63 |

A carry error at 31/32 of up to 0.9 LSB either way leaves the pick on the every-code best in the tests; a carry
error of 2.5 LSB, five times the DAC's INL limit, can leave it one to three codes off (two listed misses in
tests/test_trim.py).

### 14.16 Measurements

The benches and the trim compute their figures with quarail.measure. Every function raises MeasureError on a
missing, non-finite or garbled value rather than returning a number made from it. The figures are defined in the
following table.

| function | figure |
|---|---|
| gm_spread_pct(gm) | largest deviation of the transconductance from its mean over the VICM sweep, in % of the mean |
| output_cm(voutp, voutn) | output common mode (VOUTP + VOUTN) / 2 at each step |
| cm_shift(voutp, voutn) | shift of the output common mode, maximum minus minimum over the sweep |
| cmrr_db(a_dm, a_cm) | 20 log10 of the differential over the common-mode AC gain of VOUTP - VOUTN, in dB |
| worst(values, limit) | the largest value of a figure with a maximum, the smallest of one with a minimum |

A common-mode gain of zero, or one below 1e-10 of the differential gain, occurs in a nominal run without mismatch.
CMRR is then reported as 200 dB and marked as capped. A differential gain of zero is a dead channel and raises.

### 14.17 Noise contributions

The noise bench's post-processing (quarail.noise) groups the integrated input-referred noise of every device by
its role in the channel. Devices are classified by their connections, not by their instance names, so the table
still closes when a block is drawn and its extracted devices carry the extractor's names. A device whose role
cannot be told from its nets is listed as unresolved and is never dropped, and the noise that the groups leave of
the total is printed as a remainder.

### 14.18 Layout of the leaves

Every leaf is drawn by its own script in layout/ on the row engine of layout/rows.tcl. Every transistor is drawn
finger by finger from the kit's generator, one finger a cell, in rows. Each row has a channel below it for drains
and sources and a channel above it for the gates and the guard-ring tie. Metal2 runs from each terminal to a
Metal3 track of its net, and a net used in more than one channel is carried on a Metal4 trunk west of the rows.
A row holds segments, each on its own well (VSS for the substrate, else its n-well net). The op-amp's resistor
and capacitors and the feedback resistors are drawn by the kit's generators and strapped by hand. Magic writes
rppd and rhigh without the EXTBlock layer (and rhigh without nSD) that the kit's own cells carry, so
layout/resistor_layers.py adds them to the GDS over the same areas as SalBlock and pSD.

### 14.19 Leaf benches

Each drawn leaf has a configuration of kind analog (signoff/CELL.toml) with its DRC, LVS and extraction and one
bench on the leaf alone, simulated on its merged extraction; the assembled macro has one of its own
(signoff/quarail_macro.toml, section 15.1). The leaves' own rows are given in the following table
(`signoff run signoff/CELL.toml` on each in the CI run on commit b658523, the macro's from `signoff sim` on commit
9d3c1c5; the worst corner or sample).

| leaf | bench | row | limit | worst | at |
|---|---|---|---|---|---|
| qr_input | input_gm.sp | Gm from its mean, VICM 0.1 V to VDD - 0.1 V | <= 20 % | 6.13 % | fast_hot |
| qr_fold | fold_balance.sp | side P less side N of the fold's own current, equal inputs, 30 samples | <= 60 nA | 31.5 nA | typical, sample 14 |
| qr_fold | fold_balance.sp | the same without mismatch, three corners | <= 60 nA | 3.1e-5 nA | fast_hot |
| qr_opamp | opamp_open.sp | open-loop gain into Rf and 5 pF | >= 34 dB | 40.9 dB | fast_hot |
| qr_opamp | opamp_open.sp | unity-gain frequency into Rf and 5 pF | 50 to 200 kHz | 101 kHz | fast_hot |
| qr_bias | bias_ratio.sp | VSWN / VDD, both channels as load, three corners and 30 samples | 0.4298 to 0.4649 | 0.44411 | typical, sample 12 |
| qr_bias | bias_ratio.sp | VSWP / VDD, the same | 0.5351 to 0.5702 | 0.55605 | typical, sample 18 |
| qr_rf | rf_match.sp | each feedback resistance, typical | 170 to 190 kOhm | 177.7 kOhm | typical |
| qr_step | step_dac.sp | \|INL\| over codes 16 to 48, 30 samples | <= 0.5 LSB | 0.23 LSB | typical sample |
| qr_step | step_dac.sp | \|INL\| over codes 16 to 48, three corners, no mismatch | <= 0.5 LSB | 0.23 LSB | fast_hot |
| qr_step | step_dac.sp | the legs' sum against codes 31 and 63, 30 samples | <= 0.1 LSB | 0.0004 LSB | typical sample 1 |
| qr_step | step_dac.sp | LSB at the input, wN = 1, 30 samples | <= 50 uV | 47.2 uV | typical sample 28 |
| qr_step | step_dac.sp | reach from code 32 to the nearer end, 30 samples | >= 1.3 mV | 1.381 mV | typical sample 5 |
| qr_rf | rf_match.sp | \|Rp - Rn\| over their mean, 30 samples | <= 1.05 % | 0.88 % | typical sample |
| quarail (assembled) | macro_gain.sp | each channel's gain, 37 Hz, mid-rail, AC | 9 to 11 V/V at typical | 10.468 V/V | typical |
| quarail (assembled) | macro_gain.sp | channel 1's gain against channel 0's, no mismatch | <= 0.5 % | < 1e-5 % | every corner |

The fold's balance leaves out the input stage's own mismatch: it is the output difference plus the currents that
ammeters read at the four fold nodes. The op-amp's gain is read from INM with INP held at VDD/2, the loop closed
for DC through about 160 MOhm of rhigh. The feedback resistors are fed through 10 kOhm of rppd at each end and read
from the voltages at the cell's own pins.

### 14.20 Unit tests

The product code is covered by the unit tests in tests/, which run in CI (`make pytest`: 760 passed and 9 listed
misses, strict xfail, in the CI run on commit b658523). They are listed in the following table.

| test file | covers |
|---|---|
| tests/test_trim.py | the CM trim on synthetic parts (tests/cases/synthetic.py) and on tables of readings, every search, ties and every failure; the step trim on synthetic DACs (tests/cases/step_part.py) with known steps, carry errors of both signs, dead and reversed DACs, codes at the ends and bad readings; the trim bench's job sequence, plan and witness readers |
| tests/test_step_dac.py | the step DAC's transfer from its legs, INL and DNL with a known bit error, the input-referred LSB and range, and bad tables |
| tests/test_pickup.py | the pickup bench's whole-period peak-to-peak and gain on known waveforms, both signs and channel orders, and bad files |
| tests/test_measure.py | known answers of each figure, the worst value picked in both orders, and bad input |
| tests/test_noise.py | netlist flattening, roles by nets, the table's closure and the raw-file reader |
| tests/test_layout_rules.py | LU.b and wide-metal spacing on drawn shapes, the kit's layer numbers and rule values, and layouts that must fail |
| tests/test_model_fit.py | the model's fits and error measures on known curves, the compiled model against its Python equations, and bad input |
| tests/test_merge_units.py | the merge of parallel extracted units, the devices kept as drawn, and lines it must refuse |
| tests/test_wire_loads.py | the wiring on a net (the macro's capacitance less the leaves' own) in both orders of the worse instance, a low estimate, the LVS netlist without wire loads, and bad input |
| tests/test_session.py, tests/test_channel_bench_cases.py, tests/test_logic_*.py | the benches' session helpers, the channel bench's cases, the trim load and the flow report reader |

## 15. Layout

### 15.1 Assembled macro

The macro is one cell, quarail, 906.2 um x 813.4 um (0.737 mm2), placed by one Magic Tcl script from the drawn
leaves (layout/quarail.tcl, `make layout`). The bias block runs across the middle; channel 0 lies above it and
channel 1 below it as its mirror image, so that every strap of channel 1 is the mirror of channel 0's and both
channels see equal strap lengths to VREF and to the bias nets. In each channel the input stage stands at the
west, with its offset-step DAC (qr_step) just outside it, and a column at the east holds, from the bias outwards,
the folded cascode, the feedback resistors and the two op-amps. RN runs from the input stage to the DAC on a short
Metal4 line west of both, away from the fold nodes. Every net between leaves is a hand-placed strap: Metal5 from each leaf's port trunk to a vertical
Metal4 bus in the gap beside the leaf, one bus west of the input stages and one between each input stage and its
column; the fold's and op-amps' bias nets, VREF and the supplies cross the input stage on Metal5, which the
leaves leave free (the op-amps' capacitors, the only Metal5 and TopMetal1 in a leaf, are never crossed). VDD and
VSS run 3 um wide at this level.

![Assembled macro](quarail_layout.png)

The macro passes the kit's DRC deck with no error, matches in LVS the leaves' netlists joined by the
hand-written levels (build/lvs/quarail.spice, made by quarail/lvs_netlist.py with the levels' wire-load
capacitors left out), and its abstract (lef/quarail.lef, written by Magic with every other metal hidden under
obstructions, and compared with each new build) passes signoff's LEF check. The configuration
signoff/quarail_macro.toml simulates the macro's own extraction with both channels together (benches/macro_gain.sp,
AC at 37 Hz, mid-rail, reset code, each output loaded with 5 pF). Its results are given in the following table
(`signoff sim signoff/quarail_macro.toml macro` on commit 9d3c1c5, extracted netlist).

| figure | typical | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| gain, channel 0 | 10.468 V/V | 15.16 V/V | 6.009 V/V | 9 to 11 at typical |
| gain, channel 1 | 10.468 V/V | 15.16 V/V | 6.009 V/V | 9 to 11 at typical |
| gain of channel 1 against channel 0 | < 1e-5 % | < 1e-5 % | < 1e-5 % | 0.5 % |

The match holds without mismatch, so it shows what the drawing alone leaves between the channels; the gain at
slow_cold and fast_hot follows the kit's rhigh corners and the pairs' gm/Id (section 6). A trim pin strapped to
the wrong bit (tests/faults/macro_trim_pins_swapped.patch) fails LVS.

The macro's pins are given in the following table (lef/quarail.lef; positions are the centres of the pin
shapes from the lower left corner, in um). Inputs, trim and step pins, bias current, reference and supplies enter at the
west edge on Metal5; each channel's outputs leave at its far edge on Metal4. VREF enters on the bias block's
centre line.

| pin | side | metal | x | y | shape |
|---|---|---|---|---|---|
| VDD | west | Metal5 | 0 | 381.36 | 3.0 um wide |
| VSS | west | Metal5 | 0 | 384.86 | 3.0 um wide |
| IBIAS | west | Metal5 | 0 | 408.49 | 0.3 um wide |
| VREF | west | Metal5 | 0 | 406.70 | 0.3 um wide |
| INP0, INN0 | west | Metal5 | 0 | 636.30, 637.00 | 0.3 um wide |
| T00, T01, T02, T03 | west | Metal5 | 0 | 610.32, 611.02, 611.72, 612.42 | 0.3 um wide |
| S00 to S05 | west | Metal5 | 0 | 768.12 to 775.12, 1.4 um apart | 0.3 um wide |
| INP1, INN1 | west | Metal5 | 0 | 177.10, 176.40 | 0.3 um wide |
| T10, T11, T12, T13 | west | Metal5 | 0 | 203.08, 202.38, 201.68, 200.98 | 0.3 um wide |
| S10 to S15 | west | Metal5 | 0 | 45.28 down to 38.28, 1.4 um apart | 0.3 um wide |
| VOUTP0, VOUTN0 | north | Metal4 | 604.11, 604.91 | 813.40 | 0.3 um wide |
| VOUTP1, VOUTN1 | south | Metal4 | 604.11, 604.91 | 0 | 0.3 um wide |

The sign-off extraction holds no wire resistance. By hand, with the kit's 0.103 Ohm per square on Metal4 and
Metal5, the 3 um rails put about 10 Ohm between the supply pins and the far end of each input stage's taps, and
about 20 Ohm across each input stage to its column; at the channel's 17 uA the VSS seen by a leaf stays within
about 0.5 mV of the bias block's. Inside the leaves the supplies run on 0.3 um trunks, as drawn. One run on
Magic's resistance and capacitance extraction of the macro (`make macro-rc`, closing/macro_rc.toml, typical,
commit e35ec16, 20,600 wire resistors, 38 CPU-minutes) put every VSS node within 0.51 mV and every VDD node
within 0.53 mV of the pins, in line with that count. ngspice reached that operating point only through its
transient operating point, after Newton, gmin and source stepping had failed, and it left VREF at 0.19 V behind
the bench's 100 nF; the gain that run read (9.98 V/V, channels within 0.007 %) is therefore not the circuit's and
is not used.
The bias nets join their buses where qr_bias has its port trunks: within 5 um of the block's centre line, so that
the two channels' paths differ by less than 10 um, except VSWN and VSWP, whose trunks lie about 30 um below it;
these two carry no current (switch gates).

The layout rule script finds no violation on the assembled GDS (`make rules`: worst LU.b distance 8.9 um, least
space beside a wide line 0.600 um against M5.f's 0.6 um, inside an op-amp's capacitor column).

### 15.2 Wire loads

The hand-written levels carry the wiring between leaves as plain capacitors, which the simulated netlists
(every leaf's extraction joined by the levels) need. Each is compared with the assembled macro's extraction:
the capacitance on the net there, less what the leaves' own extractions already put on their ports
(quarail/wire_loads.py, `make wire-loads`, run by `make test`, which fails where an estimate lies below the
wiring). The estimates made before the assembly were all low, some by ten times, and were replaced by the
extraction's figures rounded up to 5 fF; with qr_step placed and qr_rf redrawn (commit c7b5c05) the macro was
extracted again and every estimate that had fallen low was raised the same way. The figures are given in the
following table (fF; the two channels agree within 0.2 fF on every net).

| net | first estimate | wiring extracted | now |
|---|---|---|---|
| summing node P (fold OUTP to TIA INMP) | 15 | 36.6 | 40 |
| summing node N (fold OUTN to TIA INMN) | 15 | 51.0 | 55 |
| VOUTPc | 5 | 61.5 | 65 |
| VOUTNc | 5 | 45.0 | 45 |
| FTP, FTN | 15 | 52.6, 62.0 | 55, 65 |
| FBP, FBN (now also to qr_step) | 15 | 177.0, 176.0 | 180, 180 |
| RN (qr_input to qr_step) | | 31.0 | 35 |
| INPc, INNc | 10 | 10.1, 14.0 | 15, 15 |
| NB, PB, VSWN, VSWP | 40 | 103.1, 106.9, 113.6, 108.7 | 105, 110, 115, 110 |
| PFOLD, PCAS, NCAS, NFOLD | 40 | 405.3, 431.5, 434.1, 417.6 | 410, 435, 435, 420 |
| NOA | 40 | 270.5 | 275 |
| VREF | 40 | 371.2 | 375 |

The summing nodes' wiring adds about 5 % to the 0.9 pF that each op-amp input and the fold put there. The fold's
bottom nodes now carry the straps from qr_step across the input stage (about 120 fF more); they are the bottom
cascodes' sources, about 25 kOhm, so the added pole lies above 30 MHz. The bias nets are DC; their wiring only
filters them.

### 15.3 Leaves

Every leaf is drawn by one Magic Tcl script on the kit's device generators, on a small row engine that the
scripts share (layout/rows.tcl): every transistor is drawn finger by finger in rows, each row segment in a guard
ring, with Metal2 stubs, Metal3 tracks and Metal4 trunks west of the rows. Resistors and MIM capacitors are drawn
by the kit's generators beside the rows. Each leaf passes the kit's DRC deck with no error and matches its
schematic in LVS, and its extraction (capacitance, parallel units merged) is the netlist that every row of the
sign-off simulates (`signoff run signoff/CELL.toml` for each leaf, and `signoff run signoff/quarail.toml`). The
leaves are given in the following table, with their size as drawn and the matching that each needs.

| leaf | size | area | matching | in the macro |
|---|---|---|---|---|
| qr_input | 563.3 um x 294.9 um | 166100 um2 | pairs in two-dimensional common centroid, mirrors interleaved, replicas among the compensation cells | 2 |
| qr_fold | 297.3 um x 72.2 um | 21473 um2 | sides interdigitated in every row, sources ABBA/BAAB, dummies at row ends | 2 |
| qr_opamp | 248.6 um x 117.1 um | 29110 um2 | input pair and mirror each AB over BA, dummies at row ends | 4 |
| qr_step | 547.7 um x 60.8 um | 33319 um2 | ladder units interleaved over two rows, the MSB leg's halves at their centres, dummies at row ends | 2 |
| qr_rf | 57.3 um x 40.9 um | 2347 um2 | both feedback resistors as dABBA...ABBAd, eight 2u/31.25u segments each | 2 |
| qr_bias | 884.0 um x 70.7 um | 62478 um2 | the nine divider diodes interleaved by segment in one row, dummies at both ends | 1 |

The leaves add up to 0.625 mm2 (two channels of 0.281 mm2 and the bias block), 85 % of the macro. The layout
rule script (quarail/layout_rules.py, `make rules`) measures LU.b and the wide-metal spacing rules on every
drawn GDS and finds no violation; qr_rf holds no N+ active, so LU.b has nothing to measure there.

![qr_input layout](qr_input_layout.png)

![qr_fold layout](qr_fold_layout.png)

![qr_opamp layout](qr_opamp_layout.png)

![qr_step layout](qr_step_layout.png)

![qr_rf layout](qr_rf_layout.png)

![qr_bias layout](qr_bias_layout.png)
