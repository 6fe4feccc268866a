# Quarail verification benches

Quarail is verified on its transistors by plain ngspice decks in benches/ and by command benches in Python that
build and run their own ngspice sessions. Every bench drives the macro as an application would, through real
source impedances with real edges, and loads each output with the next stage. The sections below give what each
bench measures, how it measures it, and with which sources and loads.

## 1. Sources and loads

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

## 2. Channel transconductance (gm_sweep.sp)

The bench measures the channel's differential transconductance over the input common mode at DC, as

Gm(VICM) = d(VOUTP - VOUTN) / d(VINP - VINN) / Rf.

VICM is swept twice, at VINP - VINN = +1 mV and at -1 mV, from 0.1 V to VDD - 0.1 V in equal steps of at most
25 mV, so that both hand-overs between the N and P pairs are resolved. The two sweeps form a central difference,
in which the pair's even-order terms cancel and its third-order term is about 1e-3 of the slope. Rf
is the DC resistance of the TIA's own rhigh, read at the operating point at VICM = VDD / 2, and is the mean of a
channel's two TIAs. The curve is printed as a table of VICM and Gm (in uS) for the datasheet, and the figure is
given in the following table.

| figure | definition |
|---|---|
| gm_dev_pct | largest deviation of Gm from its mean over the sweep, in % of the mean |

The bench also prints operating-point lines for channel 0, which are not figures. They read nets, which keep
their names when qr_input is drawn and extracted, and the NB and PB diodes of qr_bias, which stays a schematic.

| line | read at | content |
|---|---|---|
| R3 | VICM = 0.1 V and VDD - 0.1 V, zero differential input | Vds of the N input devices, V(FTP) - V(SN) and V(FTN) - V(SN), and Vsd of the P input devices, V(SP) - V(FBP) and V(SP) - V(FBN), against 4 UT at the run's temperature |
| R5 | VICM = 0.3 V and VDD - 0.3 V | Vds of each tail (V(SN) for the N tail, VDD - V(SP) for the P tail) and its margin over the knee (vdss) of its unit device at its unit current |
| R5 | VICM = 0.3 V (N pair) and VDD - 0.3 V (P pair) | share of the inactive pair in its tail current |

The mean of the two sweeps stands for zero differential input. The inactive pair's share is estimated from the
steering, as dV(S)/dVICM of the pair's common source S over the neighbouring steps. The tail is a current source,
and pair and switch share S and are of one type in weak inversion, so S follows a common-mode step by
g_pair / (g_pair + g_switch) = I_pair / I_tail. In a schematic run at the typical corner the estimate read 0.11 %
(N pair at 0.3 V) and 0.09 % (P pair at 0.9 V) where the device currents gave 0.10 % and 0.08 %. The body effect
of the N devices and the output conductance of the tails account for the difference.

## 3. Input-stage transconductance (input_gm.sp)

The bench measures the transconductance of qr_input alone, as

Gm(VICM) = d(I_FTP - I_FTN + I_FBP - I_FBN) / d(VINP - VINN),

where each current flows into the input stage at its fold node and is read by a 0 V ammeter between the stage and
the fold. The compensation currents are common to both sides and cancel in the difference. The references come
from qr_bias, the fold nodes are held by qr_fold, and qr_fold's outputs feed two TIAs as in the channel (schematic
netlists of those blocks). One channel is built, with its own trim pins at code 8. The sweeps and gm_dev_pct are
those of section 2.

## 4. Noise (noise.sp)

The bench runs .noise on V(VOUTP) - V(VOUTN), referred to the differential input source, from 0.5 Hz to 150 Hz at
20 points a decade. It runs at VICM = 0.3 V, VDD / 2 and VDD - 0.3 V, each from the closed-loop operating point.
The bench's own resistors are noiseless, so the figure is the channel's own noise on its transistors and its kit
resistors. The default sparse solver is used, because KLU breaks .noise.

| figure | definition |
|---|---|
| vn_uvrms | integrated input-referred noise from 0.5 Hz to 150 Hz, in uVrms, at each VICM |

Each run of channel 0 writes its integrated noise to noise_vicm_<VICM>.raw. The post script (python3 -m
quarail.noise) groups every device's share by its role, found from the device's nets in its own cell, so the
contribution table also closes on extracted devices. A device whose role its nets do not show is listed. The run
prints no figure for a channel unless both of its Rf resistors (rhigh) make noise in .noise.

## 5. Overload and linear input range (overload.sp)

The bench sweeps the differential input VID at DC from -VDD / 2 to +VDD / 2 in 2 mV steps, split as +VID / 2 and
-VID / 2 about the common mode on the two electrode models. It runs at VICM = 0.3 V, VDD / 2 and VDD - 0.3 V on
quarail, with both TIA loops closed. One swept source sets VID, and a controlled source repeats it with the
opposite sign on the INN side.

| figure | definition |
|---|---|
| foldback_mv | largest fall of VOUTP - VOUTN below its running maximum while VID rises, in mV (0 for a monotonic transfer) |

The bench also prints the linear input range, over which the incremental gain d(VOUTP - VOUTN)/dVID stays within
10 % of its value at VID = 0, and that gain. A sweep of the wrong length or a non-finite output stops the run with
an error.

## 6. Supply current (supply.sp)

The supply, IBIAS, VREF and the input common mode rise together from 0 over 100 us, so no operating point is
solved at full supply. The inputs sit at VICM = VDD / 2 with zero differential input. The slowest settling is
that of the electrode models (51 kOhm x 47 nF, 2.4 ms) and of the VREF filter (1 ms). The run lasts 20 ms.

| figure | definition |
|---|---|
| idd_ua | mean current drawn from the supply source from 15 ms to 20 ms, in uA |

The figure includes IBIAS, which is drawn from VDD. VREF and the input common mode come from their own sources.
The means of the two halves of the window are printed to show that the current has settled.

## 7. TIA loop stability (tia_loop.sp)

The bench opens each of the four TIA loops with a Tian probe between the TIA output and the far end of its
feedback resistor, on quarail_open, whose feedback ends are ports. The loop gain is

T = (Tv Ti - 1) / (Tv + Ti + 2)

(Middlebrook 1975, Tian et al. 2001), from one voltage and one current injection, each an AC run from 10 Hz to
100 MHz at 40 points a decade. The P sides of both channels inject in the same run, and then the N sides, because
the channels share only bias nets and VREF, which carry no differential signal. The bench runs at VICM = 0.3 V,
VDD / 2 and VDD - 0.3 V. The supply is applied directly, and IBIAS has 1 GOhm across the source and 1 pF to VSS.

| figure | definition |
|---|---|
| pm_deg | 180 degrees plus the loop phase at the first downward unity crossing, interpolated in log f |

The loop gain at 10 Hz and the unity-gain frequency are printed beside each figure. A loop whose crossing cannot be
found prints an error and pm_deg = 0.

## 8. Both channels in the time domain (channel.sp)

The bench runs both channels together in one transient, with the trim register loading their codes. The supply,
IBIAS, VREF and the input common mode rise from 0 over 100 us. No block is self-biased, because every bias current is
a copy of IBIAS and the op-amps run from NOA. The trim register is reset after the ramp and loads code 9 into
channel 0 and code 8 into channel 1 through its serial port from 20 us after the ramp (section 9). The codes are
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
two offset windows. Each window's VOUTP - VOUTN, resampled on a 0.25 ms grid, is fitted with an offset, a slope
and a curvature, and a sine and cosine at 37, 27.75, 50 and 18.5 Hz (alternating projections, 12 rounds). No
source carries 18.5 Hz, so its fitted amplitude is the floor that the common-mode ramp leaves under the crosstalk
figures. There is no noise source, because ngspice's devices are silent in a transient and nothing random is
drawn.

| figure | definition |
|---|---|
| gain_vv | 37 Hz output amplitude over 1 mV at VICM = VDD / 2 (channel 0 in the middle ramp window, channel 1 in the second offset window) |
| gain_dev_pct | largest deviation of a channel's ramp-window gains from their mean, in % |

The bench also prints the following lines for the datasheet. The gain of channel 0 with +20 mV and +50 mV of
differential DC offset is given against its gain at mid-rail. Crosstalk is a tone's amplitude in the other
channel's output over its amplitude in its own channel's output. It is read in the first offset window, where
VICM stands still, and along the ramp, where the floor lies near the leaks. The gain match of the channels is
given at mid-rail (both at 37 Hz) and as the worst ramp window (channel 1 at 27.75 Hz).

## 9. Trim load fixture (trim_load.spice)

The fixture is a bench part, not part of the macro. It runs the trim register (rtl/quarail_trim_reg.sv, compiled
by `make logic`) in Icarus under d_cosim and loads code0 into channel 0 and code1 into channel 1. It is generated
by benches/make_trim_load.py, and its timing is given in the following table.

| event | time |
|---|---|
| reset pulse (so that Icarus sees a reset edge) | tstart - 3 us to tstart - 2 us |
| rst_n released | tstart |
| write frame to channel 0 | from tstart + 2 us |
| write frame to channel 1 | from tstart + 4 us |
| both codes held | from tstart + 4.7 us |

The serial pins have 5 ns edges from 0 to VDD through 50 Ohm, with 1 pF to each rail at the pin, at a 10 MHz
clock. The register's inputs are specified at VIL = 0.3 VDD and VIH = 0.7 VDD, and the source levels are the
rails. The port is read at VDD / 2. The trim outputs switch from 0 to VDD with 0.5 ns edges, as an sg13g2_buf_2
into 0.2 pF of trim line does (0.45 ns at the typical corner), and T00 to T13 drive MOS gates in the channel. sdo
is loaded with 2 pF. The register runs once a simulation, so a deck that includes the fixture must have the
transient as its only analysis.

## 10. Production trim and CMRR (trim_bench.py)

The trim bench runs one ngspice session on the macro, with the sources and loads of section 1 and one AC
common-mode and one differential source per channel. The session has the phases given in the following table.

| phase | conditions | content |
|---|---|---|
| 1 | 27 C, 1.2 V | DC sweeps of VICM at the codes that the production procedure (quarail.trim, linear search) asks for, both channels in parallel |
| 2 | | the codes picked are loaded back into the session |
| 3 | the corner | a DC sweep of VICM at the codes picked (and at the reset code on a nominal run), and 50 Hz AC runs at VICM = 0.3 V and VDD - 0.3 V |
| 4 | the slow corner's supply at 70 C | the AC runs again, CMRR only |

Between the sweeps of phase 1 the session calls the bench itself (`trim_bench.py --next`), which names the next
code of each channel. A part that the procedure fails gets no code and the session ends without a pick. A nominal
run also runs the exhaustive search, which must choose the same code. Each AC run drives one channel
differentially and the other in common mode, and a second run the reverse, so two runs give both channels' gains.
Each phase reads a thermometer (a kit rhigh on its own source), the VDD pin and the IBIAS pin at an operating
point, and the run fails if the supply is off or the temperature did not change between phases.

| figure | definition |
|---|---|
| cm_shift_mv | shift of the output common mode over the VICM sweep at the corner, at the code picked, in mV |
| cmrr_db | differential over common-mode gain of VOUTP - VOUTN at 50 Hz, at VICM = 0.3 V and VDD - 0.3 V (at the slow corner, the worse of the corner and 70 C) |

The input offset at both test points, the gain match of the channels at 50 Hz and the readings of every sweep
(trim_readings.txt, in the form of a tester's file) are also written. An operating point that fails makes the
whole session run again with the next operating-point method.

## 11. Channel model (model_bench.py)

The model bench fits model/quarail.va to the transistors of the run's corner and compares the two on Gm(VICM).
One ngspice session on the transistors, with both channels of the macro driven alike, takes the Gm sweeps of
section 2 and VICM sweeps of the output common mode at codes 0, 8 and 15. quarail.model_fit fits each channel's
Gm curve and residual. The model is compiled with OpenVAF, and a second session runs the same Gm sweeps on it,
one model instance a channel with that channel's parameters, through the same sources and loads.

| figure | definition |
|---|---|
| gm_err_pct | larger of the two channels' largest deviation of the model's Gm from the transistors', in % of the transistors' mean Gm |

Each sweep starts where the last one ended, after a walk from mid-rail down to the first point, because a DC
sweep starts from the last solution. The fits are written to model_fit.json in the run folder.

## 12. Trim register (logic_bench.py)

The logic bench runs the trim register twice. First, the self-checking testbench
(benches/logic/quarail_trim_reg_tb.sv) and the reset test (benches/logic/quarail_trim_reg_reset_tb.sv) run in
Icarus on rtl/quarail_trim_reg.sv. The testbench writes and reads back every code on both channels, sends read
frames with code bits set, aborted frames of every other length and longer frames ending in a write frame, and
resets the register asynchronously. The reset test samples the outputs during and after reset, with the clock
running and after an empty frame.

Second, the register runs in ngspice under d_cosim and drives the trim pins of two quarail_channel models
(model/quarail.va) through dac_bridges. Each reading of the production trim is one transient. It contains a reset, a
write frame that loads the code into the channel under trim, a read frame that returns it on sdo, and then VICM in
steps from 0.1 V to 1.1 V at 27 C and 1.2 V, with both outputs read at the end of each step. Each channel is
trimmed in turn. The sources and loads of this part are given in the following table.

| signal | source and load |
|---|---|
| VDD | 1.2 V through 10 Ohm |
| VREF | VDD / 2 through 10 kOhm, 100 nF to VSS |
| VICM | from the tester through 1 kOhm to each input, 100 pF at the pin, 2 us steps held 48 us |
| clk, csb, sdi, rst_n | 5 ns edges through 50 Ohm, 2 pF at the pin, read at VDD / 2 |
| T00 to T13 | 0 to VDD with 0.5 ns edges, 0.2 pF each |
| sdo | 2 pF |
| outputs | 5 pF of cap_cmim each |

| figure | definition |
|---|---|
| failures | failed checks of the testbench, trim pins that differ from the codes written (channel under trim) or reset (the other channel), read-back bits on sdo that differ, a part that the trim fails, and a picked code other than 8 whose shift is not below that of code 8 |
| reset_unknowns | output samples of the reset test with an unknown bit |

The logic is judged once, without corners, and its ngspice part runs at the trim conditions from the typical
corner's models.

## 13. Routed trim register (flow/run_flow.sh)

The flow takes the trim register through the stock OpenROAD flow on the kit's standard cells, from synthesis to
the routed layout with fill and extraction. OpenSTA then times the routed netlist with its parasitics at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one corner a session, against flow/constraint.sdc (a
10 MHz serial clock, with csb given the clock's waveform). Antenna violations and unrouted signal nets are
counted. The routed netlist also runs the testbench and the reset test of section 12 on the kit's cell models
(zero delay), and the flow stops if either fails. The worst setup and hold slacks, the violations and the counts
are printed by python3 -m quarail.flow_report.

## 14. Trim yield on the model (model/trim_yield.py)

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
