Quarail design review table
===========================

The plan was reviewed before any circuit existed, by reviewers who had no part in it and worked concrete cases
through it (R1 to R8, and the second review's cases S1 and S2). The first landing was reviewed on its schematics
(R9), and the class-AB op-amp that answers R9 was reviewed again, given only the specification and the new op-amp
with its bench results (R10 to R12). The plan beyond the specification (every leaf drawn, the production trim in
fewer readings, the gain-tracking bias mode, the macro assembled) was reviewed by reading, with the measured state
of the built design (M1 to M5). The offset-step trim (qr_step and the second production code) was reviewed by
reading, with the measured hand-over CMRR beside it (O1 to O4). The table below keeps each serious finding, its
failing case, its severity, the fix or the reason for none, and the test or run that covers it.

Runs are `signoff run signoff/quarail.toml` (CI: three corners, 30 fixed-seed mismatch samples where a row asks
for them) or `signoff sim signoff/quarail.toml BENCH --corner C`. Rows R17 to R20, and the state of the others
from the run that the README names, simulate every leaf extracted from its layout; rows written before then had
qr_input extracted and the other blocks as schematics, as they say. Crossings are in doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and state
   * - R1
     - Compensation outputs and trim units in weak inversion: at VICM 0.3 V a 2 uA top sink has the gm of an
       input device, adds its flicker noise 1:1 (about 6-7 uVrms in all) and doubles the N-P offset step
     - high
     - Outputs, replicas and units in strong inversion (cells of 0.4u/100u NMOS and 0.8u/50u PMOS, Vov about
       0.25 V), drain-side switches
     - noise bench table: compensation outputs and trim switches 0.39 uVrms at VICM 0.3 V (typical), 0.43 uVrms
       (fast_hot); trim bench, 30 samples at slow_cold: cmrr row. Met
   * - R2
     - Gain sized on the weak-inversion ceiling: Rf = 180 kOhm gives 8.6-9.3 V/V against main_gain's 9 V/V
     - medium
     - Rf = rhigh l=55u (about 178 kOhm) from the simulated typical Gm (55.9 uS)
     - channel bench, main_gain at typical: 10.5 V/V. Met
   * - R3
     - N pair starved of Vds at VDD - 0.1 V (and P pair at 0.1 V) at ff, 1.32 V, 70 C: gain lost at the ends
     - medium
     - Top fold node at VDD - 0.15 V from the PCAS replica; fold sources at Vsd,sat 0.12-0.15 V. At fast_hot and
       the fast hot crossings the end devices still have 0.107-0.120 V against 4 UT = 0.118 V; no further change,
       because the row it protects holds with margin
     - gm_sweep R3 lines at every corner and crossing. With the 3.5 uA fold (R16) the end devices kept 0.124 V or
       more at the crossings; with the larger bottom fold cascode (R11) the P inputs at VICM 0.1 V keep 0.1187 V
       at ff_res_wcs, 0.4 mV over 4 UT, and the N inputs at VDD - 0.1 V 0.1213 V at ff_hot_low, 3.0 mV over
       (doc/crossings.md). Widening both to 20 mV was tried three times (gm_sweep on closing/crossings.toml and
       opamp_point with qr_bias as a schematic, commit 9067089): (1) the fold's bottom node lowered (NCAS replica
       80 to 280 um wide): P inputs 22.3 mV over 4 UT, the N side unchanged; (2) that and the top node raised
       (PCAS replica 0.15 to 0.3 um): both sides 22 mV or more, but the fold sources 24 to 44 mV into triode at
       every corner (+5.6 mV at typical before) and the sinks at +25 mV at typical (+57 mV before); (3) both
       halfway (200 um, 0.22 um): 17.2 to 29.0 mV, short of 20 on each side, with the sources already 15 mV into
       triode at typical. Kept as drawn: the fold's own headroom is worth more than 4 UT at the ends of the
       range, where gm_flat holds with 14 % to spare. Open, on signoff/pending (r3_input_headroom)
   * - R4
     - Fold sources' noise and current backwards: 1.5-3 times the pairs' flicker, two channels at 44-46 uA
     - high
     - Fold 3 uA a side with 1 uA cascodes; fold sources 1536 um2, sinks 288 um2. Since R16: 3.5 uA a side with
       1.5 uA cascodes, sources 1792 um2, sinks 336 um2
     - noise bench table (one channel, 3 uA fold: fold sources 1.63, sinks 1.67 uVrms at 0.3 V, typical);
       supply bench, both channels and the bias: 37.2 uA with the 3.5 uA fold (sign-off run on 0fb4342)
   * - R5
     - P hand-over starves the P tail at slow_cold (tail 0.13 V); inactive pair's share too loose for 60 dB
     - high
     - VSWN, VSWP at 4/9 and 5/9 of VDD; inactive share at most 0.6 % (ss_hot) at the CMRR points. The P tail
       keeps 36 mV over its knee at slow_cold and ss_res_bcs, against the plan's 50 mV; no change to the drawn
       input stage, because the rows it protects hold with margin
     - gm_sweep R5 lines; cm_shift after trim 18.1 mV (slow_cold), 10.8 mV (ss_res_bcs); cmrr in 30 samples at
       slow_cold (README). Closed by measurement
   * - R6
     - Production trim accepts a dead channel, a stale reading or an out-of-range code
     - high
     - quarail.trim fails the part on flat, stale, clipped, off-slope and out-of-range responses, in the linear
       search and in the production (sparse) search of 20 to 30 readings a channel
     - tests/test_trim.py, both searches (seven listed misses of the sparse search with trim units 25 to 44 %
       off their weight, on signoff/pending). Met
   * - R7
     - Trim bench too long for sign-off, or measuring another part than the one trimmed
     - high
     - One ngspice session a run; the production search runs inside it and asks for each sweep; the corner's
       own supply and temperature after the pick, with a thermometer resistor; cmrr_db capped at 200 dB
     - the trim bench itself: with the production search and the merged extraction, 11.6 s of CPU for a sample
       at typical and 22.3 s at slow_cold (33.6 s and 97.6 s on Magic's flat extraction; bench alone, sample 1).
       Met
   * - R8
     - A weak-inversion pair compresses at tens of mV of differential input, with nothing to show it
     - medium
     - No row; the datasheet states the range
     - overload bench: gain within 10 % for +-18 to +-24 mV over the corners. Figure for the datasheet
   * - S1
     - Switch gates that follow a Vgs lose CMRR at 0.3 V and VDD - 0.3 V when hot, unseen at a cold slow corner
     - high
     - Switch gates at fixed fractions of VDD; the slow corner's trim bench also measures CMRR at 70 C
     - trim bench at slow_cold, 30 samples, worse of 0 C and 70 C. Met
   * - S2
     - A read frame of the trim register that shifts zeros into both codes
     - high
     - Frame rule in doc/design.md: codes change only when csb rises after a complete 6-bit write frame
     - the logic bench (next landing; signoff/pending)
   * - R9
     - slow_cold, VID = 100 mV: the TIA loop opens, VOUTN returns to 0.48 V and VOUTP - VOUTN folds back from
       0.63 V to 0.48 V; the class-A sink (1.5 uA) is below the fold's 1.95 uA to one side
     - high
     - qr_opamp with a class-AB output (floating pair on translinear bias); the sink is limited by the output range
     - rows tia_pm_overdrive (pm_deg >= 55 at vid +-20, +-40 mV, every corner) and foldback (overload bench,
       at most 1 mV, every corner); 0.79 V at 100 mV, 0.89 V at 300 mV (slow_cold). Met
   * - R10
     - Op-amp current over the 2 uA plan: 2.38 / 2.77 / 3.28 uA at slow_cold / typical / fast_hot, 3.53 uA in
       20 samples at fast_hot; the output idles at 0.73 uA instead of 0.5 uA because the output devices sit at
       VDD/2 while their replicas sit at their Vgs
     - low
     - None in this landing: the channel stays within its 24 uA (19.0 uA with the bias at typical, 21.9 uA at
       fast_hot), and two channels are estimated at 36 uA against 50 uA
     - supply bench (idd row); two-channel supply run with the second channel
   * - R11
     - Op-amp noise share over its 1.5 uVrms budget when hot with best-case rhigh: 1.61-1.74 uVrms, because the
       channel gain falls to 5.7-6.1 V/V
     - low
     - Op-amp input pair M1, M2 at twice the area (400 um2 each, two fingers of 10 um): its flicker noise was
       most of the op-amps' share (the M3, M4 mirror at twice the width changed 4.03 to 4.02 uVrms); the
       summing node gains about 0.8 pF and the worst phase margin falls from 68.0 to 65.4 deg
     - noise bench at every corner and crossing: 3.91 uVrms at fast_hot, VICM 0.3 V (`signoff sim`), then 4.27
       uVrms with the 3.5 uA fold of R16 (sign-off run on 0fb4342). Further attempt: fold cascodes of larger gate
       area (top 20u/2u ng=2, bottom 7u/3u), since at fast_hot the fold sources and sinks run into triode and the
       cascodes' flicker noise passed (1.79 uVrms for the four, now 0.78): 3.93 uVrms at fast_hot on Magic's
       extraction (`signoff sim ... noise --corner fast_hot`), the overload transfer still monotonic (foldback
       at most 0.011 mV at the corners, 0.29 mV at the crossings); noise_4 missed at 70 C with slow devices
       (4.11 uVrms at ss_hot) and with typical devices. Sign-off figures in the README
   * - R12
     - MNY out of saturation when fast and hot: Vds 0.150 V against Vdsat 0.187 V (fast_hot); 17 nA of imbalance
       at X, about 2.6 mV of systematic input offset (computed)
     - low
     - MNY and its reference MQN at 16u/40u (Vdsat 0.144 V): Vds - Vdsat +0.2 mV at fast_hot (was -39.0 mV),
       and MNY sinks a few nA more than MPX delivers (was 18 nA less). The margin was then widened by raising Y
       itself: the output sinks MN1, MN2 and their replica MRN at 1u/1u (W/L 1) in place of 2u/1u, so their idle
       Vgs is higher at the same idle current. 2u/3u gave 25 mV but cost 2.9 deg of phase margin at ss_res_bcs,
       0.7u/1u 40 mV at the same cost; 1u/1u gives 31 mV at fast_hot and 26 mV at ff_hot_low for 1.9 deg
       (56.4 deg at ss_res_bcs). A wider MNY (20u/40u) gained 3 mV only. The TIA's systematic INM - VREF, 3.6 to
       4.3 mV, is common to both TIAs of a channel
     - opamp_point bench (closing/opamp_point.toml and the crossings, commit 9067089): Vds - Vds,sat +118.7 mV
       typical, +188.8 mV slow_cold, +30.9 mV fast_hot, +25.97 to +190 mV at the five crossings; tia_loop at
       slow_cold 61.0 deg, at ss_res_bcs 56.4 deg. Met
   * - R13
     - Second channel, slow_cold: DC sweeps of the two-channel macro fall back to transient operating points at
       some VICM steps (5 of 39 in a scratch sweep at 0 C and 1.14 V); the trim bench timed out after 30 min and
       gm_sweep read Gm = 0 above VICM 0.9 V
     - high
     - rshunt = 1e11 on every node in the DC and AC benches (10 pA at 1 V), not in the transient ones; slow
       devices start with the default operating-point order
     - gm_sweep, trim and overload at slow_cold with no transient operating point (doc/failures.md)
   * - R14
     - Trim bench, two channels: the 50 Hz AC runs drive one channel differentially and the other in common mode
       in the same run, so crosstalk could enter the common-mode gain that CMRR divides by
     - medium
     - Measured: the common-mode gain of channel 1 read 3.4345e-5 with channel 0 driven and 3.4383e-5 alone
       (0.01 dB), and channel 0's differential drive reached channel 1's differential output at -128 dB
       (typical, mismatch sample 3, code 8, scratch deck on the trim bench's netlist)
     - trim bench (cmrr rows); crosstalk in the datasheet from the channel bench
   * - R15
     - CPU time of a whole sign-off run: the extracted input stage has 445 devices a channel against 68 in its
       schematic, and the second channel doubles every run; the run exceeds the aim of about 60 CPU-minutes
     - medium
     - The rows simulate Magic's extraction with each group of parallel units merged into one device (68 a
       channel, every capacitor kept; mismatch spread within the statistics of 60 samples, doc/design.md); the
       production trim reads 20 to 30 points a channel on ten VICM steps; tia_loop runs 10 kHz to 1 MHz at 20
       points a decade with no separate operating point; the channel bench steps 0.5 ms, the overload bench 4 mV,
       the supply bench runs 10 ms. No row, corner, sample, fault or gate was dropped
     - CI run on commit e50374f: 33.4 CPU-minutes and 6 min 30 s of wall time on 8 cores for the whole `.ci/run`,
       against 207.6 before; with every leaf drawn and extracted (commit 1d57b9a), 37.5 CPU-minutes and 8 min
       14 s (README). Met
   * - R16
     - Overload at mid-rail at fast_hot: the whole 2 uA tail of each pair plus its compensation meets a 3 uA
       fold source, both folding nodes collapse (input devices in triode), and VOUTP - VOUTN dips by 0.95 mV
       without rshunt, 1.15 mV with 1e12 Ohm and 2.24 mV with 1e11 Ohm a node, against the 1 mV row
     - medium
     - Fold sources and sinks of 7 units, 3.5 uA a side (cascodes at 1.5 uA): no dip at any VICM at the three
       corners. 4 uA moved the dip to VICM = 0.3 V (2.33 mV) and 5 uA made it 11.8 mV there; 3.5 uA costs about
       2 % of gain and 2 uA of supply, and its noise at fast_hot was won back by fold cascodes of larger gate area
       (R11; doc/failures.md)
     - overload bench at every corner and crossing
   * - R17
     - Circuit faults once every leaf is drawn: tests/faults/miller_cap_on_x.patch and fold_sink_units.patch
       changed only the schematics of qr_opamp and qr_fold, which the macro's rows no longer simulate, so the
       fault check of signoff/quarail.toml would no longer see either slip
     - medium
     - A circuit fault in a drawn leaf is planted in its schematic and its drawing alike (build "make netlist
       extracted"), so LVS still passes and the extraction carries the slip: the op-amp's second column of
       Miller units left out, and the fold sink of 4 units. The schematic-only patch stays in
       signoff/qr_opamp.toml, where LVS catches it
     - fault check of `signoff run signoff/quarail.toml --only faults`: tia_pm 42.6 deg at slow_cold, model_gm
       18.5 % at typical, logic_bench 30 failures. Met
   * - R18
     - Benches that read devices by name inside a leaf: gm_sweep and the model bench read Rf from qr_tia's rhigh
       and gm_sweep the tail knees from qr_bias's diodes, the noise bench checked Rf's noise by instance name;
       each name is lost once its leaf is extracted, and a missing vector would stop the run or, worse, read
       another device
     - medium
     - Gm is read as the current through Rf (each loop closed through an ammeter on quarail_open), the
       transimpedance as output step over current step, the knees from tail-sized probes whose gates are set to
       NB and PB, and the Rf noise by cell in quarail/noise.py, which fails a channel whose Rf make no noise
     - gm_sweep, model and noise benches at every corner; tests/test_noise.py (silent Rf, missing Rf). Met
   * - R19
     - Wire loads between leaves estimated before the assembly (5 to 40 fF, for 50 to 400 um of Metal2): the
       assembled macro's extraction shows 32 to 63 fF on the summing nodes, outputs and fold nodes and 100 to
       430 fF on the bias nets and VREF, which cross both input stages; every row simulated the lighter loads
     - medium
     - Each estimate replaced by the extracted wiring (the macro's capacitance on the net less the leaves' own),
       rounded up to 5 fF; `make wire-loads` (run by `make test`) fails where an estimate lies below the wiring,
       so a change of the drawing that loads a net shows at once
     - `make wire-loads`: no estimate low; tia_pm at slow_cold 62.9 deg before, 62.6 deg after; tests/test_wire_loads.py.
       Met
   * - R20
     - Supply straps of the assembly drawn at 0.3 um like the signal straps: about 100 Ohm of Metal4 between the
       pins and a channel's far taps and 200 Ohm across each input stage, so a leaf's VSS would sit a few mV above
       the bias block's and move every current that qr_bias sets by several per cent in weak inversion
     - medium
     - VDD and VSS at 3 um on the buses, the crossings and the pins (through via arrays): about 10 and 20 Ohm,
       within about 0.5 mV at 17 uA a channel. The leaves' own 0.3 um supply trunks are unchanged
     - hand calculation with the kit's 0.103 Ohm per square (datasheet section 15.1); one run on an rc
       extraction of the macro (`make macro-rc`, typical) put VSS within 0.51 mV and VDD within 0.53 mV, at an
       operating point that ngspice reached only by its transient op, with VREF unsettled (0.19 V), so its gain
       is not used. Open: an rc run with a converged operating point
   * - M1
     - Gain-tracking bias (qr_ref, planned): a beta multiplier of plain sg13_lv NMOS with bodies on the substrate
       gives UT ln(K) / R (53.8 mV with K = 8), not n UT ln(K) / R: 0.73 uA and a gain of about 7.6 V/V, drifting
       as 1/n over the corners
     - high
     - In the plan: each body on its own source (PMOS in their own n-wells, or NMOS in an isolated p-well), or R
       sized for UT ln(K) with the 1/n drift budgeted
     - qr_ref row printing I R / UT; channel gain with BINT high at typical. Open: qr_ref is not built
   * - M2
     - BINT raised after power-up is a start-up that no supply ramp covers: a loop left at zero current leaves
       the channel dead, and the production trim, run from the pin, passes the part
     - high
     - In the plan: the start-up is released with the loop, so it always injects; start-up shown for BINT edges
       as well as supply ramps
     - VDD ramp of 10 ms with BINT low and BINT high at 20 ms, a 1-0-1 toggle with 10 us low, at the three
       corners and ss, 1.14 V, 0 C, res_wcs: 90 % of the final current within 1 ms. Open: qr_ref is not built
   * - M3
     - Checking the production trim against the exhaustive search in every mismatch sample would cost more than
       the search saves: 16 codes of 41 steps a session, about 280 CPU-minutes for the trim bench alone
     - medium
     - Agreement shown where it is cheap: the trim bench's nominal runs sweep all 16 codes on 41 steps and print
       both picks; `make trim-yield` runs both searches over its model parts; mismatch samples run the production
       search alone and are judged by the cm_shift rows on the corner's own 41-step sweep
     - trim bench, nominal runs: the same pick at the three corners (9, 8, 10; datasheet section 11);
       runs/trim_yield.md: agreement rate and yield lost (datasheet section 13.3)
   * - M4
     - In the gain-tracking mode every block's current moves 0.68 to 1.68 times (I goes as T / R): about 66 uA
       at ff, 1.32 V, 70 C, res_bcs, and the bottom fold sinks need about 1.43 times their Vdsat there
     - high
     - In the plan: the mode's supply held to 50 uA at every corner (about 29 uA at typical), fold headroom and
       noise checked at the extremes
     - supply, gm_sweep, tia_loop and noise with BINT high at slow_cold and fast_hot. Open: qr_ref is not built
   * - M5
     - The trim guard leaves little margin in the gain-tracking mode when hot: the shift goes as T there, so a
       part passed at 45 mV at 27 C reads about 51 mV at 70 C against 41 mV in the default mode
     - medium
     - In the plan: the trim bench's corner phase also reads the shift with BINT high at the picked code, held
       to 60 mV at every corner and sample as the mode's own row
     - trim bench with BINT high at fast_hot over the mismatch samples. Open: qr_ref is not built
   * - O1
     - The offset-step trim had two targets that disagreed, and its residuals were not budgeted at the ends of
       0 to 70 C: 150 uV of step gives 64.3 dB at the measured peak dwN/dVICM (about 4.1 /V), and a step
       trimmed at 27 C returns by about 14 % of its size at 70 C and 9 % at 0 C
     - high
     - One budget against 66 dB at 0 C and 70 C: rows handover_pp (<= 120 uV) and handover_cmrr (>= 66 dB) in
       signoff/quarail.toml, judged in the 30 mismatch samples of the slow corner, each read at 0 C and again at
       70 C (the trim bench's hot phase), the worse printed; the step itself was not shrunk
     - trim bench in the samples at slow_cold (CI run, README); `make trim-yield` (runs/trim_yield.md, both
       codes, five points of supply and temperature a process)
   * - O2
     - A residual that no step code removes: the feedback resistors' mismatch times the trimmed output CM bump,
       55 to 84 uV at the input at 3 sigma with rhigh of 0.5 x 55 um (1.4 % sigma)
     - medium
     - qr_rf redrawn as eight 2u/31.25u segments an Rf (500 um2, about 0.32 % sigma for the difference); its
       row rf_mismatch tightened from 4 % to 1.05 % (three times 0.35 %); the summing nodes' extra capacitance
       moved the loop's phase margin at slow_cold from 62.6 to 62.4 deg; the term is in the trim-yield model
     - `signoff run signoff/qr_rf.toml`: 177.7 kOhm at typical, 0.03 to 0.88 % in 30 samples (0.37 % sigma);
       tia_pm at every corner. Met
   * - O3
     - The step DAC was to be only monotonic, but the trim predicts from a line through two codes and the
       optimum sits near the reset code, the DAC's major carry: a DNL of up to 1 LSB adds about 1 LSB of residual
     - high
     - qr_step is an M-2M ladder of 0.85u/50u units with |INL| <= 0.5 LSB over codes 16 to 48 as its row; the
       step trim reads code 48 (one bit from 32, so its line never crosses the carry), then the predicted code
       and both neighbours, and keeps the least peak-to-peak measured
     - signoff/qr_step.toml (INL over 16 to 48 in 30 samples at typical and at the three corners without
       mismatch, the legs' sum checked at codes 31 and 63); closing/step_crossings.toml (at most 0.23 LSB);
       tests/test_trim.py (carry errors of +-0.9 LSB pick the best code; +-2.5 LSB listed misses). Met
   * - O4
     - A hand-over CMRR from finite differences of the trim's coarse sweep measures the solver: at reltol 1e-4
       point errors reach tens of uV, and at G = 10 66 dB is 125 uV of output per 25 mV of VICM
     - medium
     - The slope from a dedicated DC sweep at 10 mV steps. reltol 1e-7 did not converge on these models (most
       points fell back to a transient operating point), nor did 1e-5 in every sample; the sweep runs at 3e-5
       with itl2 400, which agrees with 1e-5 within 0.04 dB and 0.01 uV on the nominal run, and two identical
       channels' slopes agree within 0.015 mV/V against the 5 mV/V that 66 dB allows (doc/failures.md)
     - tests/test_measure.py: known-answer cases of the figure (a 5 mV/V ramp at G = 10 reads 66.02 dB and 50 uV;
       a factor of 2 moves it 6.02 dB; bad inputs and 30 mV steps raise). Met, at reltol 3e-5 rather than 1e-7
