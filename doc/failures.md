# Design failures

Each entry: what was seen, the cause, the fix. Figures name their run; "dev deck" runs used the typical models
(tt, 1.2 V, 27 C) with the fold outputs held at 0.6 V and the bias nets from diode references fed by ideal
currents (a scratch fixture used only while sizing, never in a bench).

## qr_input: N-tail current drifted with VICM, 36 mV of output common-mode shift that trim can't reach
- Seen: first cut (N tail 10 units of w=1u l=10u), dev deck, VICM 0.1 to 1.1 V at code 8: the output CM current
  fell by 155 nA from VICM 0.7 to 1.1 V in a straight line (31 mV at 200 kOhm), after both hand-overs.
- Cause: the N tail and the MSP-mirror output sit on the N pair's source, which follows VICM (0.5 to 0.86 V). The
  wide weak-inversion NMOS (w=1u l=10u at 0.2 uA) has a strong DIBL: its current rose 9 % from 0.45 to 0.9 V of
  Vds. The replicas copy the tail at a fixed drain voltage, so the extra N current reaches the top fold nodes
  uncompensated; the trim scales (I_P - I_N), which is flat there, so no code can cancel it.
- Fix: NB unit w=0.5u l=20u (narrower, longer, moderate to strong inversion): 4 % over the same Vds span. The
  drift fell to ~90 nA over the top half; best-code shift 13-15 mV (dev deck).

## qr_input: compensation ~3.5 % short, typical optimum at code 10 instead of 8
- Seen: dev deck, code sweep 0..15: least CM shift at code 10 with the base at 84 %.
- Cause: each replica is built from copies (tail copy plus steered-in copy minus switch copy) whose drains sit at
  the replica node, not at the pair's source; channel-length modulation leaves a residual of ~10-14 nA in each
  replica at the rails (the copies of a tail and of the switch that carries it no longer cancel).
- Fix: base of each compensation output 22 cells (88 % of nominal) instead of 21 (84 %): the typical optimum moved
  to code 9, leaving +-7 codes of range for mismatch and corners. Code 8 stays the reset code.

## qr_input and qr_fold: input-referred noise 6.6 uVrms in the first sizes
- Seen: dev deck, .noise 0.5 to 150 Hz of the fold output currents referred to the input: 6.6 uVrms at
  VICM = 0.3 V before the op-amps were added (limit 6 uVrms for the whole channel). Largest contributors: the P
  input devices (3.2 uV each, w=100u l=3u), the bottom fold sinks (2.5 uV each, w=6u l=12u), the top fold sources
  (1.9 uV each, w=48u l=8u) and the top cascodes (1.3 uV each: PCAS left the fold source at 0.11 V, near triode, so
  the cascode was not degenerated).
- Cause: flicker noise of gate areas sized for current alone.
- Fix: P inputs w=240u l=4u (960 um2, also W/L 60 to match the N pair's gm/Id), N inputs w=100u l=5u, fold sinks
  w=12u l=24u, fold sources w=96u l=16u (same W/L, four times the area), top node at VDD - 0.15 V. Input stage plus
  fold: 3.5 / 2.7 / 3.2 uVrms at VICM 0.3 / 0.6 / 0.9 V (dev deck).

## qr_opamp: TIA loop phase margin 42-62 deg with a small nulling resistor
- Seen: scratch TIA deck (qr_opamp, Rf = rhigh 201 kOhm, 0.5 pF stand-in for the fold output, 5 pF cap_cmim load,
  Tian probe), tt / ss 0 C 1.14 V / ff 70 C 1.32 V: Cc 4.8 pF with Rz = rppd 26 kOhm gave 42-43 deg at 150-165 kHz;
  Cc 7.2 pF with Rz 51 kOhm gave 60-62 deg at 107-119 kHz, too close to 55 deg.
- Cause: with beta = 1 from a current-source input, the loop carries the Rf x C(INM) pole (C(INM) ~0.9-1.4 pF:
  M1's 0.84 pF gate plus the fold output) at ~0.6-0.9 MHz on top of the output pole gm6/C(load) near 1 MHz; a
  nulling resistor near 1/gm6 (36 kOhm) only cancels the right-half-plane zero and recovers neither.
- Fix: Rz = rppd w=0.5u l=250u (~127 kOhm), well above 1/gm6, so the Miller zero sits in the left half plane near
  300 kHz and cancels most of the Rf x C(INM) pole; Cc 6.1 pF (two 45 x 45 um cap_cmim). Scratch deck: 72-77 deg;
  tia_loop (`signoff sim signoff/quarail.toml tia_loop`, whole channel on the schematics): 81.0-81.4 deg typical,
  84.7-85.0 slow_cold, 76.1-78.0 fast_hot, unity-gain 143-146 kHz, both TIAs at all three common modes.

## qr_opamp: the class-A sink let the loop open and the output fold back under a large input
- Seen: tia_loop with a DC differential input in series with the INP electrode model, slow_cold, schematic, with
  the class-A output (six NOA units): 85.6 deg on both loops at VID = 0. At VID = 50 mV and VICM = VDD/2 the VOUTN
  loop kept 21.4 deg (unity gain at 95 kHz); at 100 mV its gain was below 0 dB at 10 Hz, VOUTN returned to
  0.48 V near VREF, and VOUTP - VOUTN fell from 0.63 V (at 50 mV) to 0.48 V; at 300 mV and VICM = 0.3 V it read
  0.45 V. A large input read as a small one. The overload bench on that op-amp (`signoff sim
  signoff/quarail.toml overload --corner slow_cold`, former qr_opamp netlist) gives foldback_mv 281.9, 255.3
  and 244.2 at VICM 0.3 V, VDD/2 and VDD - 0.3 V.
- Cause: a class-A output sinks at most its bias, here about 1.5 uA, while the fold delivers up to 1.95 uA to
  one side (full steering of both pairs plus the common-mode residual). With the fold outputs held at VREF and
  the input swept over the whole range (scratch run), the largest output current per side was 1.95, 1.92 and
  1.85 uA at typical, slow_cold and fast_hot. Once the sink starves, the second stage stops following X, the
  loop opens, and INM is pulled away from VREF until the fold itself gives way.
- Fix: a class-AB output (doc/design.md, Op-amp and TIA). A floating pair (MFP, MFN) on a translinear bias
  drives both output devices, so the sink is limited only by the output range. Runs on the schematic:
  foldback_mv at most 0.0021, 0.0011 and 0.0025 mV (overload at typical, slow_cold and fast_hot, where
  VOUTP - VOUTN reaches +-0.66, +-0.89 and +-0.43 V). At slow_cold and VICM = VDD/2 (tia_loop, `--at vid=0.05`,
  `0.1`, `0.3`), VOUTP - VOUTN is 0.626 V at VID = 50 mV and 0.791 V at 100 mV, where the two loops keep 69.7
  and 65.5 dB of gain at 10 Hz; 300 mV at VICM = 0.3 V gives 0.885 V. Phase margin with VID from -40 to +40 mV
  is at least 68.1 deg at every corner and VICM (rows tia_pm and tia_pm_overdrive).

## qr_opamp: first class-AB cuts, with the floating pair on the first stage's own current or on noisy sources
- Seen: scratch TIA deck (qr_opamp, Rf = rhigh l=55u, 0.5 pF at INM, 5 pF load, NOA diode fed by 0.25 uA),
  typical. (1) Floating pair between M4's drain (X) and M2's drain (Y): with no input current, OUT sat at
  0.425 V instead of VREF (0.6 V), with M2 at 7 mV of Vds. (2) Floating current fed by a second M4 unit and sunk
  by a NOA unit at Y: the op-amp's output noise (0.5-150 Hz) rose from 5.3 to 10.7 uVrms. (3) Floating-pair
  source and sink copied from short units: 58 uVrms (l=1u) and 15.6 uVrms (l=10u); with l=40u, 6.5 uVrms at
  typical and 7.8 uVrms at fast_hot, which put the whole channel at 4.16 uVrms at fast_hot (noise bench). (4) A
  sink made of six copies of M1's current: at 2 uA of sink the loop kept 10 deg, and the op-amp drew 3.3 uA.
  (5) References at l=80u: the supply and channel benches stopped at about 0.2 ms with "timestep too small"
  (`signoff sim signoff/quarail.toml supply --corner typical`).
- Cause: (1) Y must stay above the tail node plus a Vds,sat (0.38 V at typical, 0.48 V at fast_hot), but the
  NMOS output device idles at a Vgs of only 0.22 V. (2) With a 2:1 mirror the tail noise no longer cancels at X
  (3.5 uVrms for each tail unit) and the NOA-unit sink adds 7.6 uVrms. (3) Any bias current that enters X or Y
  counts as noise current over gm1 (6 uS); at fast_hot the short PR diode (w=5u l=1u) of the translinear stack
  added 2.1 uVrms more, because its noise moves both output gates. (4) The sink can never exceed six times the
  tail current, and the first stage saturates on the way there. (5) While VREF is still low the first stage is
  off and MPX lifts X and Y to the rail; the wake-up as VREF passes 0.1 V is a sharp step (Y falls by 0.4 V in
  7 us), which the solver no longer resolved with the larger reference node.
- Fix: the floating pair is fed by its own source MPX and sink MNY, copies of 40 um long strong-inversion
  references (MQP 8u/40u, MQN 4u/40u); the noise that they copy from NOA and MQP enters X and leaves Y alike.
  The mirror M3, M4 went from l=20u to l=40u and the M6 unit (with its diode MRP) from w=5u l=1u to w=10u l=4u.
  TIA output noise on the scratch deck: 5.78 uVrms at typical and 6.53 at fast_hot (class-A op-amp: 5.31 and
  5.62). Noise bench: whole channel 3.58 uVrms at typical (3.56 with the class-A op-amp) and 4.04 uVrms at
  fast_hot (3.96), op-amps 0.83 and 1.68 uVrms input-referred. The stretch row noise_4 (4 uV) is missed at
  fast_hot by 0.04 uV.

## qr_opamp: quiescent current above the plan's 2 uA
- Seen: scratch TIA deck, class-AB op-amp: 2.75 uA at typical (2.36 at slow_cold, 3.26 at fast_hot), NOA diode at
  0.25 uA. Supply bench at typical (`signoff sim signoff/quarail.toml supply --corner typical`): 18.99 uA for one
  channel and the bias, against 18.2 uA with the class-A op-amp.
- Cause: the class-AB output needs four 0.25 uA references (the two translinear stacks and the two quiet
  references for the floating pair), the floating pair carries 0.25 uA, and the output idles at 0.72 uA. The
  NOA unit (w=2u l=4u) also has an Early voltage of ~2 V, so its copies carry 0.27-0.30 uA instead of 0.25 uA.
- Fix: not made. One channel and the bias draw 19.0 uA; with qr_bias at 2.62 uA, two channels and the bias come
  to about 35.4 uA, under the planned 40 uA. Halving the output idle current (one unit each of M6 and MN) would
  save about 0.4 uA per op-amp at the cost of output-stage gm.

## qr_opamp: "singular matrix at node z" and rhigh/rppd vmax warnings at each operating point
- Seen: in some runs (tia_loop at slow_cold with vid = +-0.02, overload at slow_cold and fast_hot, noise at
  fast_hot), ngspice prints "singular matrix: check node xq.xo.xch0.xtiap.xoa.z" (or an internal node of RZ,
  xrz.nr1#i2) before its first operating point. Every operating point of tia_loop, overload, noise and gm_sweep
  needs dynamic gmin stepping, and on the way the rhigh and rppd resistors print "V(i1,c) voltage is greater
  than specified by vmax".
- Cause: the first Newton iteration starts from all nodes at 0 V. The 1 uA IBIAS source then drives a node whose
  diodes are all off, and V(IBIAS) becomes NaN on that first step (`set ngdebug`: "non-convergence, node ibias is
  nan"). Z has no DC path but RZ, so once the resistor models are evaluated at such voltages it can be left
  without one, hence the singular matrix (inferred from the order of the messages, not isolated). The vmax
  warnings come from the intermediate gmin steps, where node voltages are still far from the solution.
- Verdict: harmless. The operating point of tia_loop (typical, schematic) was solved twice from the same deck,
  once by the default dynamic gmin stepping and once with gmin stepping off (`option gminsteps=0`, so source
  stepping): the 638 node voltages agree within 0.3 uV and the supply current within 7 pA. The benches read
  their figures only from the converged point.

## trim bench: operating points fail in mismatch samples at slow_cold with the class-AB op-amp
- Seen: `signoff sim signoff/quarail.toml trim --corner slow_cold` (30 fixed-seed samples, schematic): samples 10,
  13, 18, 27 and 28 stopped with "source stepping failed" after both operating-point orders of the bench, so
  cm_shift_mismatch, cmrr and cmrr_72 got no value there. Source stepping alone ("ramp") failed in every sample and
  in the nominal run; gmin stepping carried the other 25. With the class-A op-amp all 30 samples ran.
- Cause: each session solved some 150 operating points (every DC sweep and every AC run starts from one), and
  the class-AB stage, with its floating pair between the two high-impedance nodes X and Y, makes a few of them
  hard to find from 0 V. The odds of a failure grow with the count.
- Fix: the session now solves about 20 (entry below), gmin stepping comes first, and a session in which one
  still fails runs again with higher iteration limits (`option itl1=500 itl6=500`). On the extracted input stage,
  30 samples at slow_cold: 29 ran with the first order; sample 7 failed with it and ran with the second (scratch
  runs of that sample with the higher limits, with KLU or with `gminsteps=100`: no transient operating point).

## trim bench: 150 s a mismatch sample once the input stage is extracted
- Seen: `signoff run signoff/quarail.toml` with qr_input extracted: one slow_cold sample took 2.5 min (00:09:00 to
  00:11:23 in its run folder), against about 50 s on the schematic; 60 samples would take some two CPU-hours.
- Cause: the extracted input stage holds every finger as its own device (about 440 MOS against 70), and the
  bench swept all 16 codes twice (at 27 C / 1.2 V and at the corner) with four 50 Hz AC runs a code, each AC run
  and each sweep starting from an operating point of some 2 s (timed with `shell date` stamps in a copy of a
  sample's deck: 15 AC runs 28.9 s, 7 sweeps 21.1 s, 3 operating points 6.1 s of 56.6 s).
- Fix: the production search runs inside the session (trim_bench.py --next, called by ngspice's shell
  command): the session sweeps only the codes that the linear search asks for (5 or 6), and measures the corner
  at the chosen code alone. A nominal run also sweeps the remaining codes, so the exhaustive search still checks
  the linear one at every corner, and measures the reset code at the corner for the untrimmed figures. A
  mismatch sample now takes 28-31 s at typical and about 40 s at slow_cold (extracted, six runs at once).

## gm_sweep: an operating point found only by a transient voids the bench's R5 share estimate
- Seen: crossing ss_res_bcs (ss, 1.14 V, 0 C, res and cap bcs), qr_input extracted: the R5 line reads "the
  inactive P pair carries 1460.58 % of its tail current" at VICM 0.84 V, against 0.09 % on the schematic.
- Cause: one of the three operating points of that estimate was found only by ngspice's transient operating
  point (gmin and source stepping both failed), so S moved by 146 mV for 10 mV of VICM.
- Fix: none in the bench; the R5 lines are plain lines, not figures, and this one is reported as void in
  doc/crossings.md. The P tail's margin on the same line (36 mV) comes from one operating point that converged.

## supply bench: "timestep too small" at 175 us with the class-AB op-amp and the extracted input stage
- Seen: CI run of `signoff run signoff/quarail.toml`, supply bench at typical: ngspice stopped at t = 174.9 us
  ("Timestep too small ... trouble with node vdd"), 165 us after its 10 us supply ramp; the channel bench, whose
  sources ramp over 100 us, ran at every corner.
- Cause (likely; not isolated by a run of its own): VREF rises through its 10 kOhm x 100 nF filter and passes
  about 0.1 V near 175 us, where the op-amps' first stages wake up and their floating pairs leave the rail in a
  few microseconds (doc/failures.md, first class-AB cuts, item 5); the solver lost that step.
- Fix: the supply bench ramps its sources over 100 us, as the channel bench does (still a real edge, far faster
  than the 1 ms filter). `signoff sim signoff/quarail.toml supply --corner typical,slow_cold,fast_hot -j 3`,
  extracted: 18.99, 18.01 and 21.93 uA, the two halves of the window equal to 0.1 nA.

## qr_bias: the VSWN/VSWP divider drew 80 pA instead of ~60 nA
- Seen: scratch deck, typical: nine diode-connected sg13_lv_pmos w=150u l=0.13u in series drew 80 pA, where one
  w=10u l=0.13u diode at VDD/9 carries 3.9 nA (so 150u should carry ~59 nA). The taps were still at 4/9 and 5/9.
- Cause: a single finger much wider than ~10 um falls outside the range where the kit's PSP model scales with
  width: w=20u ng=1 carried 1.8 nA and w=50u ng=1 0.1 nA, against 7.9 and 19.6 nA with 10 um fingers (ng=2, 5).
  An nmos w=20u l=1u ng=1 carried 46 % more than w=20u ng=4.
- Fix: every device in qr_bias keeps its fingers at 10 um or less (divider w=330u l=0.5u ng=33, NCAS replica
  w=80u ng=8). qr_input's P pair and MSP (w=240u ng=12) and the fold sources (w=96u ng=6, the PFOLD unit itself is
  16 um) have wider fingers: at l=16u the 16 um finger reads 2.4 % low against two 8 um fingers (reported, not
  changed here).

## qr_bias: NB copies feeding the PMOS references ran 11-12 % high
- Seen: scratch deck, typical, first cut (NB unit w=1u l=10u): the PB reference carried 0.224 uA and PFOLD
  0.609 uA against 0.2 and 0.5; the P tail copied 2.23 uA against the N tail's 2.00 uA.
- Cause: each NMOS copy's drain sat at its PMOS diode's gate, ~0.8 V, while the NB diode sits at its Vgs,
  ~0.3 V; a weak-inversion l=10u NMOS gains ~12 % over that span (DIBL). The PFOLD feed was also one w=2.5u
  device, 9 % above 2.5 w=1u units at equal Vds (narrow-width effect).
- Fix: IBIAS now runs through a cascode diode (MK1-MK5) on top of the NB diode; its gate voltage biases cascodes
  on the PB and PFOLD feeds, holding each copy at the NB diode's Vds; every ratio is made of whole units (2.5 =
  two units and a series pair). PB 0.201 uA, PFOLD 0.500 uA, NFOLD 0.501 uA, NOA 0.252 uA at typical, with
  the later NB unit (w=0.5u l=20u).

## qr_bias: the bias budget of 2.5 uA cannot hold the references at their unit currents
- Seen: qr_bias at typical draws 2.62 uA, IBIAS included (limit set for the block: 2 to 2.5 uA).
- Cause: the unit currents of doc/design.md already add to 2.45 uA (NB 1.0 from IBIAS, PB 0.2, PFOLD 0.5,
  NFOLD 0.5, NOA 0.25); the divider needs 50-100 nA and the PCAS replica its own branch (0.1 uA): the top fold
  node at VDD - 0.15 V lies 0.29 V above the PFOLD diode's drain, so no PCAS replica can stack on a reference.
  The NCAS replica does stack on the NFOLD reference and costs nothing.
- Fix: not made; the excess is 0.12 uA (the divider's 60 nA and the PCAS replica's 0.1 uA). Meeting 2.5 uA
  needs a change of contract: a larger bias budget, or reference currents below the unit currents.

## channel bench: "timestep too small" during start-up at the slow corner
- Seen: `signoff run signoff/quarail.toml`, channel bench at slow_cold: ngspice stopped at t = 31 us ("trouble with
  node vdd"), just after a 10 us supply ramp; typical and fast_hot ran.
- Cause (likely; not isolated by a run of its own): at ss, 0 C, 1.14 V the divider of nine PMOS diodes that makes
  VSWN and VSWP carries ~2 nA, so its taps and the switch gates lag far behind a supply that rises in 10 us, and
  the solver's step collapsed while the channel started.
- Fix: the supply, IBIAS, VREF and the input common mode ramp over 100 us (still a real edge, ~1000 times faster
  than anything the channel measures). All three corners run (`signoff sim signoff/quarail.toml channel
  --corner slow_cold`: gain_dev_pct 5.76 %).

## qr_input layout: the steering mirrors drawn two fingers short
- Seen: first LVS of the drawn input stage (`signoff run signoff/qr_input.toml --only drc,lvs`): MON W=32 u and
  MOP W=4 u in the layout against 40 u and 5 u in the schematic; after a first correction, MDN and MDP one finger
  short instead.
- Cause: the interleaved mirror rows were spelt by hand (I for the input, O for the output), and the two halves
  of the string around the replica copies were not mirror images, so one side lost an O and then an I.
- Fix: each row is the mirror image of itself around the copies (IOIOIOIOIO PN OIOIOIOIOI), ten of each.

## qr_input layout: Metal1 under its minimum area and Via1 enclosure at the gate contacts
- Seen: first DRC of the drawn input stage (kit KLayout deck): M1.d (392), V1.c (2670) and V1.c1 (445).
- Cause: the generator's unused bottom gate contact of the 0.5 um switches left a 0.46 x 0.16 um Metal1 pad
  (0.074 um2); the Via1 added on each top gate contact had only 0.005 um of Metal1 around it where the contact's
  metal is 0.16 um tall.
- Fix: fingers are drawn without the bottom gate contact, and each gate Via1 gets a Metal1 pad of 0.26 x 0.3 um.

## qr_input layout: narrow fingers under the Metal1 area, and terminals placed off their contacts
- Seen: DRC after the fix above: M1.d (136) at the drain and source contacts of the 0.4 and 0.5 um fingers;
  after growing those contacts, M1.b (272) against the gate contact above them.
- Cause: a 0.4 or 0.5 um finger has a 0.3 x 0.26 um contact pad (0.078 um2). The pads were first grown up and
  down around the assumed finger centre, but with no bottom gate contact the generator centres the cell's
  bounding box, not the finger, so the finger sat 0.095 um below the assumed centre and the growth reached the
  gate contact.
- Fix: the terminals are read from the generator's own port labels (D, S, G) of each unit cell, and the pads
  of fingers under 1 um are grown downwards only.

## noise bench: no figure once the input stage is simulated from its layout
- Seen: `signoff sim signoff/quarail.toml noise --corner typical` with qr_input extracted: ngspice stops at
  'RHS "input_pairs + "inoise_total_n.xq.xch0.xin.xmn1.nsg13_lv_nmos "^2" invalid' and 358 more, so noise and
  noise_4 give no value.
- Cause: the bench's breakdown of the input-referred noise names qr_input's schematic devices (xmn1, xmktp0 and so
  on); the extracted netlist draws every finger as its own device, numbered by Magic, so those vectors do not
  exist.
- Fix: the deck writes its integrated noise to a raw file, and quarail.noise groups each device by its role, found
  from the nets it touches in its own cell (an extractor does not tell drain from source, so either end counts).
  `signoff sim signoff/quarail.toml noise --corner typical`, qr_input extracted: 3.56 uVrms at VICM 0.3 V, input
  pairs 2.52, compensation outputs and trim switches 0.39, every device resolved.

## trim register: reset test: every output read as unknown after a clean reset
- Seen: Icarus 13.0, reset test, first version: all 11 samples counted as unknown while the printed values of sdo,
  trim0 and trim1 were plain 0 and 1 (8 and 8 on the codes).
- Cause: `$isunknown` on a concatenation that holds a continuously assigned net (sdo) returns 1 in Icarus 13.0
  although no bit is x or z; on each signal alone it returns 0.
- Fix: the test counts a sample as unknown when the reduction XOR of the outputs is x (`^{...} === 1'bx`). With
  the read-back register left without reset, as a check of the check, it counts 6 unknown samples of 11.

## trim register: testbench: codes unknown after reset
- Seen: every check failed, trim0 and trim1 read xxxx from the start.
- Cause: rst_n was declared with an initial value of 0, and Icarus gave the flops no falling edge, so the
  asynchronous reset never ran.
- Fix: rst_n powers up unknown and is driven low 10 ns later, after the flops' processes have started.

## trim register: d_cosim: the register in ngspice was never reset
- Seen: rst_n held low from t = 0 and released at 1 us; the trim pins stayed at 0 instead of code 8.
- Cause: d_cosim passes Icarus a change of an input, not the level that it holds from t = 0, so the register
  saw no reset edge.
- Fix: the benches drive rst_n high at t = 0 (logic bench) or after the supply ramp (trim_load), then low, and
  release it later, so Icarus sees the falling edge.

## trim register: d_cosim: no code was loaded, each clock edge counted twice
- Seen: logic bench, first run: 12 failures, the written codes never reached the trim pins and read-back gave 0.
  Icarus printed two rising clk edges 2 ns apart for each tester edge.
- Cause: the adc_bridges had in_low = 0.3 VDD and in_high = 0.7 VDD. An adc_bridge reads a level between the two
  as unknown, so each 5 ns edge reached Icarus as 0, x, 1: two rising edges, and a 6-bit frame counted 12.
- Fix: the bridges switch at VDD/2 (in_low = in_high), the switching point of a CMOS input. The levels that the
  tester drives are the rails, well beyond VIL = 0.3 VDD and VIH = 0.7 VDD.

## trim register: d_cosim: path of the compiled register
- Seen while reading signoff's deck handling: ngspice lowers the case of a path in sim_args, and can hang when
  Icarus then finds no file.
- Fix: the logic bench links the compiled register into each run's own folder and names it ./trim_reg.vvp;
  trim_load.spice names it under $ROOT, which signoff links into the run folder the same way.

## channel bench: channel bench hung at the start of the transient with the trim register in the deck
- Seen: `signoff sim signoff/quarail.toml channel --corner typical`, first version with trim_load: ngspice printed
  "This VVP simulation has already run and can not be reused" and mismatched co-simulator input and output
  counts (4/0, 9/0), then sat idle at 0.2 % CPU for 15 minutes without starting the transient.
- Cause: the deck ran an operating point (`op`) to read its timing from DC sources before `tran`. The operating
  point starts the Icarus simulation of the register, which d_cosim can't restart for a second analysis.
- Fix: the timing reaches .control as constant vectors (`.csparam`), and the transient is the deck's only
  analysis.

## channel bench: crosstalk read along the common-mode ramp was the fit's floor
- Seen: typical, schematic, first version with channel 1 at 27.75 Hz through the ramp windows only: crosstalk of
  -46.3 dB (37 Hz into channel 1) and -46.0 dB (27.75 Hz into channel 0) in the window at VICM 0.50 V, -72.3 and
  -71.3 dB at mid-rail. A fit at 18.5 Hz, which no source carries, gave -46.3 dB in the same window.
- Cause: while VICM ramps through a hand-over, each output's offset moves along a curve that the fitted offset,
  slope and curvature don't follow (fit residual up to 46 uVrms), and that remainder lands on every fitted tone.
- Fix: channel 1 keeps 27.75 Hz through the first offset window, where VICM stands still at VDD/2, and the
  crosstalk figures come from there with the 18.5 Hz floor beside them. Channel 1's 37 Hz gain moves to the second
  offset window. The ramp windows still print each window's leaks and floor.

## channel model: model Gm read within the simulator's tolerance
- Seen: the first model bench run at typical gave gm_err_pct = 0.30 % where the fit alone gave 0.11 %, with
  point errors of up to 47 uV on outputs that move 10 mV for each mV of VID.
- Cause: the model session took the configuration's reltol = 1e-4, so ngspice stopped each point within about
  60 uV of the 0.6 V outputs, and Gm is read from a 20 mV difference of them.
- Fix: the model session sets reltol = 1e-7 and vntol = 1e-10 (a few hundred model evaluations, no cost). The
  model's outputs then equal its Python equations to 2e-11 V, and gm_err_pct equals the fit's own error.

## channel model: model supply read from the nominal supply
- Seen: the Python equations and the compiled model differed by a constant 2.4 uV on both outputs.
- Cause: the model reads V(vdd, vss) at its own pins, which sit 0.35 mV below the source behind the bench's
  10 Ohm; the fit used the nominal supply.
- Fix: the bench fits at the VDD pin's voltage from its operating point, and quarail.model_fit takes the supply
  that the model sees.

## channel model: gm fit settled in a wrong basin
- Seen: a synthetic curve (hand-overs at 0.48 and 0.72 V, unequal pairs) was fitted with hand-overs at 0.82 and
  0.84 V and 0.47 % rms error.
- Cause: Levenberg-Marquardt from the single best grid point walked into a basin where the two hand-overs
  nearly coincide.
- Fix: the fit runs from the six best grid points and keeps the best result.

## channel model: unbounded fit followed a broken channel
- Seen: with the bottom fold sink of side P drawn with 4 units instead of 6, Gm fell to 4 uS near VSS (spread
  88 %), and the model still followed it within 1.8 %, with a compression of 3 and a negative end fall.
- Cause: the compression and the end falls were free to take values that no working channel has, so the model
  could bend round any plateau.
- Fix: the compression of gm/Id with pair current is held between weak inversion (0) and the square law (0.71),
  and the end falls may not be negative (Gm only falls towards a rail). The fits at the three corners are
  unchanged (0.10, 0.32 and the slow_cold figure in doc/datasheet.md), and the broken channel now misses
  by 13.4 % at typical.

## channel model: "singular matrix" warnings read as failures
- Seen: the bench failed at fast_hot on "Warning: singular matrix: check node xq.xo.xch0.xtiap.xoa.z".
- Cause: the warning comes from gmin stepping on the way to an operating point that then converges.
- Fix: it is not counted as a failure. A failed operating point still fails the run (source stepping failed,
  transient operating point), as does a missing completion line.

## channel model: operating points at slow_cold with two channels
- Seen: at slow_cold (ss, 1.14 V, 0 C) every operating point of the two-channel macro from scratch needs gmin
  stepping (about 10 s). Along a DC sweep at 25 mV steps, Newton runs out of its DC limit (itl2 = 50) from the
  last point at both ends of VICM, and each such point falls back to gmin stepping, source stepping and a
  transient operating point: more than 4 min of CPU for one sweep. None of these helped: an operating point found
  at 27 C and 1.2 V first, an operating point walked down to 0.1 V in 0.1 V steps, sweeps started from
  mid-rail, itl2 = 100 and 200, rshunt = 1e12, 5 mV steps (they failed in the hand-overs), and source stepping
  alone. One channel at the same corner (the sign-off run before the second channel) swept in a few seconds.
- Cause: not found. The warnings point at the op-amps' node Z (behind the nulling resistor) during stepping.
- Fix, partial: slow devices run with itl1 = itl2 = itl6 = 500, so that Newton alone carries each point, and
  every sweep starts where the last one ended (up and down in turn, after a walk from mid-rail to 0.1 V). The
  low end then sweeps without a transient operating point, but at about 20 s a point, and the sweeps stop at the
  top: the +1 mV Gm sweep ended at VICM = 0.916 V and the code 0 sweep at 0.892 V of the planned 1.04 V, and the
  -1 mV sweep, downwards from 1.04 V, wrote no point. The run was stopped after 25 min (about 13 min of CPU a
  core, two foreign runs sharing the cores). From the points that did converge (0.1 to 0.892 V, Gm from the +1 mV
  sweep against the code 0 sweep at zero input) the fit's error is 0.09 % of the mean Gm (60.7 uS, spread
  5.65 %). The model_gm row has no value at slow_cold. It stays open: the DC convergence of the two-channel
  macro above VICM = 0.9 V at slow_cold must be found first. The gm_sweep deck shows the same at slow_cold
  (`signoff sim signoff/quarail.toml gm_sweep --corner slow_cold`, two channels, 13 transient operating points):
  Gm reads 60.0 uS at 0.867 V, 30.0 uS at 0.892 V and 0 from 0.916 V up, so gm_dev_pct = 100 % in both
  channels, where the one-channel macro gave 5.86 % over the whole range.

## macro, two channels: DC sweeps at slow_cold fell back to transient operating points
- Seen: `signoff sim signoff/quarail.toml trim --corner slow_cold --samples 0` with the two-channel macro, before
  the fix: the session in the default operating-point order logged 18 transient operating points and ran again
  with more iterations; it had not finished after 30 min. A scratch deck of the same netlist at 0 C and 1.14 V
  needed a transient operating point at 5 steps of a 39-step VICM sweep (185 s for the sweep). itl2 = 300,
  gmin = 1e-11, abstol = 1e-11, a downward sweep and 12 mV steps did not help.
- Cause: nodes with no DC path of their own in the extracted input stage (dummy gates and diffusions, the
  devices' internal noise nodes) leave the Jacobian near-singular at cold slow devices, where every device
  conductance is lowest; the second channel doubles their count.
- Fix: rshunt in the [spice] options of signoff/quarail.toml. With 1e12 Ohm (1 pA a node at 1 V) the same
  scratch sweep needed no stepping (14 s), gm_sweep at slow_cold gave gm_dev_pct 5.86 % with no transient
  operating point, and source stepping alone converged at ss at 27 C. The sign-off run with 1e12 Ohm still met
  one transient operating point in the overload bench at slow_cold, VICM 0.84 V, whose wrong solution read as
  369 mV of fold-back in both channels; the model bench at slow_cold still timed out. A scratch copy of that
  overload run with 1e11 Ohm (10 pA a node at 1 V, against branch currents of tens of nA and more) or 1e10 Ohm
  had no transient operating point and read 0 mV; itl2 = 200 did not help. With 1e11 Ohm in the configuration's
  [spice] options, the supply bench's transient then stopped with "timestep too small" at 0.21 ms, just after
  its supply ramp, and read no current. The DC and AC benches (gm_sweep, overload, tia_loop, noise, trim, model)
  therefore set rshunt = 1e11 in their own decks, and the transient benches (supply, channel) run without it. Its
  10 pA a node is not free: between the sign-off runs with 1e12 and with 1e11 Ohm the output CM shift after trim
  moved from 13.54 to 13.65 mV at typical, 18.11 to 18.66 mV at slow_cold and 20.09 to 20.32 mV at fast_hot
  (13.51 mV at typical with no rshunt, one channel), against the 60 mV limit.
  Slow devices start with the default operating-point order in the trim and model benches, because source
  stepping alone still failed there. The option is applied in the header of every run, so the noise bench sees
  it too: with 1e12 Ohm it read 3.57403 uV at typical and VICM 0.3 V against 3.57406 uV without it (`signoff sim
  signoff/quarail.toml noise --corner typical`, qr_input extracted).

## overload bench, two channels: the DC sweep at fast_hot crawls through transient operating points
- Seen: the sign-off run on commit d038cad (rshunt = 1e11 in the deck): overload at fast_hot was still running
  after 22 CPU-minutes. Scratch copies of that deck, each stopped after 400 s: with rshunt 1e11, 1e12 and none,
  VICM = 0.3 V completed in all three (fold-back 0 mV in both channels), and at VICM = VDD/2 each had met one to
  three transient operating points within the 1 mV steps of the differential sweep and had not finished. A
  scratch sweep at VICM = VDD/2 with both channels driven needed a transient operating point at every step
  beyond |VID| = 0.62 V (about one step a minute), from -VDD/2 upwards and from 0 outwards alike, and with
  itl2 = 200.
- Cause: both channels overloaded at once; with one channel overloaded and the other at VID = 0 the same sweep
  from 0 outwards converged in 44 s. A transient operating point is not a DC solution: at VID = 0.64 V the one
  found for both channels held VREF 18 mV low (1.78 uA through its 10 kOhm), where the DC sweep holds VREF
  within 2 uV of VDD/2.
- Fix: the overload deck drives each channel in turn through its own electrode model, the other held at VID =
  0 through its own, and sweeps each side of the transfer from VID = 0 outwards (1 mV steps), so every sweep
  starts at the balanced operating point. It also prints how far the held channel's output moves meanwhile
  (at most 0.0001 mV at fast_hot). `signoff sim signoff/quarail.toml overload --corner fast_hot`: 273 s.

## overload at fast_hot: the saturated transfer dips by about 1 mV and more
- Seen: with the sweep above (`signoff sim signoff/quarail.toml overload --corner fast_hot`, qr_input
  extracted, rshunt = 1e11): foldback_mv 2.243 (channel 0) and 2.240 (channel 1) at VICM = VDD/2, 0 at 0.3 V
  and VDD - 0.3 V: the row (at most 1 mV) is missed. The same deck with rshunt = 1e12 read 1.154 mV (channel
  0, VDD/2), and with none 0.954 mV; without rshunt the slow_cold run met transient operating points again and
  read 501.8 mV at VICM 0.3 V (wrong solutions), so the deck cannot drop the option. With 1e12 the slow_cold run
  converged (at most 0.0032 mV).
- Cause: in overload at mid-rail both folding nodes of the channel run out of current. A scratch sweep at
  fast_hot, VICM = VDD/2, no rshunt, 4 mV steps: from VID = 0.36 to 0.54 V the N device on the INP side has
  3 mV of Vds (FTP - sn) and the P device on the INN side 2 to 5 mV (sp - FBN), both in triode: the whole 2 uA
  tail of each pair plus the compensation currents meet a 3 uA fold source. The N source node sn then falls
  (0.549 to 0.513 V) while INP rises, the N steering switch conducts more (dsn 1.099 to 1.050 V), and its
  mirrored current moves the P tail and the compensation: VOUTP - VOUTN falls from 0.4256 to 0.4248 V and
  recovers (dsn 1.136 V at VID = 1.12 V). The currents that set the output there are small differences, which
  is why 10 pA a node (rshunt = 1e11) moves the fall by 1.3 mV.
- Attempts: two on the fold at fast_hot (qr_input extracted, rshunt = 1e11), neither kept: fold sources and sinks
  of 8 units (4 uA a side, cascodes at 2 uA; `signoff sim signoff/quarail.toml overload --corner fast_hot` on a
  working copy with qr_fold.sch changed, VICM 1.02 V not reached) read 0 mV at VICM = VDD/2 but 2.33 mV at VICM =
  0.3 V (0 mV there before), with the small-signal gain down from 5.65 to 5.44 V/V; 10 units (5 uA, a scratch copy
  of that run, stopped after VICM = 0.3 V) read 11.8 mV at VICM = 0.3 V, gain 5.24 V/V. More fold current moves
  the dip rather than removing it, so the fold nodes' collapse is not the whole story: the steering switches see
  the pairs' source nodes, which a large VID moves in opposite directions. Attempts recorded: the two-channel
  sweep (stalled); the channel-by-channel sweep with 1e11 (2.24 mV), with 1e12 (1.15 mV) and without rshunt (0.95
  mV at fast_hot, wrong solutions at slow_cold); fold currents of 4 uA (2.33 mV), 5 uA (11.8 mV) and 3.5 uA (0 mV,
  below).
- Fix: fold sources and sinks of 7 units, 3.5 uA a side (cascodes at 1.5 uA). Scratch copies of the overload
  runs with that fold (rshunt = 1e11; typical and slow_cold on commit a5f4dcd, fast_hot with the op-amp's
  earlier 200 um2 input pair): foldback 0 mV at every VICM and both channels at
  typical, slow_cold and fast_hot; small-signal gain at fast_hot 5.55 and 5.92 V/V at VICM 0.3 V and VDD/2
  (5.65 and 6.06 with 3 uA). The price: the noise at fast_hot, VICM 0.3 V, rose from 3.91 to 4.27 uVrms
  (scratch copy of the noise run), so the stretch row noise_4 is missed again; the row noise (6 uV) holds. The
  sign-off figures are in the datasheet (R16 in doc/design_review.rst).

## supply bench: "timestep too small" after the op-amp's input pair grew
- Seen: the sign-off run on commit 5941fe9 (op-amp M1, M2 at 400 um2): the supply bench at typical stopped with
  "Timestep too small; time = 0.000244539 ... trouble with node vdd", 0.14 ms after its 100 us supply ramp, and
  read no current (idd row: no value, CI failed). Scratch copies of that run: with at most 20 us a step it
  stopped at the same time; with 10 us (32 s) or 5 us (54 s), or with the ramp at 300 us or 1 ms and 50 us steps
  (12 s), it ran through and read 35.32 uA.
- Cause (not traced further): the transient was allowed steps of 50 us, about six periods at the TIA loops'
  unity-gain frequency (about 120 kHz, 8 us); on the way out of the ramp the integrator most likely stepped over
  a fast move of the op-amps' start-up and could not recover, since steps of 10 us or less, or a slower ramp,
  ran through. The larger input capacitance on the summing node changed the start-up trajectory; the circuit at
  the end of the ramp reads the same current.
- Fix: the supply bench's transient takes steps of at most 5 us. The ramp stays at 100 us.
- Cause, shown afterwards: scratch copies of benches/supply.sp with steps of at most 0.2 us to 1.5 ms, qr_input
  extracted, at typical, slow_cold and fast_hot. Nothing rings after the ramp. Until VREF, rising through the
  bench's 10 kOhm x 100 nF filter, passes 0.103 to 0.116 V (220 us at fast_hot, 265 us at typical, 279 us at
  slow_cold), the op-amps' first stages are off and their outputs sit at 1 to 4 mV. They then wake up: node Y
  falls from 0.88 to 0.37 V between 262 and 268 us at typical (1.10 to 0.18 V at fast_hot, at the same rate of
  0.14 V/us; 0.46 to 0.30 V over 92 us at slow_cold), and the outputs rise to VREF without overshoot and follow
  it. In the 300 us after the wake-up the output less VREF, the supply current and Y move in one direction only,
  and no step was taken below the 0.2 us limit. The same deck with 20 us steps stopped at 258.6 us, inside the
  wake-up. The failure is the op-amps' wake-up, a fall of 0.7 to 0.9 V at Y within a few microseconds that one
  step of 20 us spans; it is neither ringing nor the settling of the VREF filter. The 5 us limit stays.

## trim bench: a sweep of the production plan fell back to source stepping
- Seen: scratch decks on the trim bench's netlist (typical, mismatch sample 1, qr_input extracted). The sweep of
  the ten-point production plan started source stepping again within the sweep, took three operating points
  where the 41-step sweep took two, and cost more CPU than it saved.
- Cause: across the 0.2 V steps at both ends of the plan, Newton from the previous point did not converge, and
  ngspice solved those points as fresh operating points.
- Fix: three points that are not read (0.2, 0.525 and 1.0 V) keep every step at 0.1 V or less. A single sweep that
  ramped trim bit 2 (codes 8 and 12 in one sweep) fell back with ramps of 4 and 24 steps but not of 12, so each
  code keeps its own sweep.


## qr_opamp: MNY out of saturation when fast and hot (R12)
- Seen: opamp_point bench (closing/opamp_point.toml), fast_hot: MNY's Vds 0.144 to 0.152 V against a Vdsat of
  0.187 V, and MNY sank 16 to 18 nA less than MPX delivered.
- Cause: node Y sits one output-device Vgs above VSS, about 0.15 V at fast_hot, and MNY at W/L 0.1 and 0.33 uA
  needs 0.187 V.
- Fix: MNY and its reference MQN at 16u/40u (Vdsat 0.144 V): Vds - Vdsat +0.2 mV at fast_hot, +87.9 mV at
  typical, and MNY sinks 4.6 to 6.7 nA more than MPX. A wider 24u/40u sank 17 nA over MQN, because Y falls as
  MNY sinks more, so the fast_hot margin stays slim.

## qr_fold: noise_4 missed at fast_hot with the 3.5 uA fold
- Seen: noise bench, fast_hot, VICM 0.3 V: 4.27 uVrms. The top cascodes added 1.03 uVrms each and the bottom
  ones 0.73 uVrms each, 1.79 uVrms for the four.
- Cause: at fast_hot the fold sources and sinks run 19 to 21 mV into triode, so the fold nodes are not stiff and
  the cascodes' flicker noise reaches the outputs.
- Fix: cascodes of larger gate area, top 20u/2u ng=2 and bottom 7u/3u (0.78 uVrms for the four): 3.93 uVrms at
  fast_hot. A bottom cascode of 8u/2u gave 3.89 uVrms but lifted the bottom fold node by 24 mV, which left the P
  inputs 0.101 V of Vds at VICM 0.1 V against 4 UT = 0.118 V and raised gm_flat at fast_hot to 7.8 %; it was not
  kept.

## recovery bench: "timestep too small" at 0.22 ms
- Seen: the first cut of benches/recovery.sp, with the 100 us supply ramp and steps of at most 0.25 ms, stopped
  with "timestep too small" at 0.22 ms, where the op-amps wake up (supply bench entry above).
- Fix: the bench starts from the operating point at full supply, which converged by gmin stepping at the three
  corners with no transient operating point.

## qr_bias: the 0.15 um MPC finger failed DRC (M1.b, M1.a)
- Seen: first drawing of qr_bias, `signoff run signoff/qr_bias.toml`: M1.b and M1.a at MPC.
- Cause: for a 0.15 um finger, Magic's sg13_lv_pmos generator draws a three-contact gate strip only 0.12 um from
  the source and drain metal (0.15 um on the diagonal against 0.18 um). Erasing only the outer contacts left
  Metal1 slivers (M1.a, M1.d).
- Fix: layout/qr_bias.tcl cuts the strip down to its middle contact, erasing contact and Metal1 together, which
  leaves it 0.37 um clear.

## qr_opamp: open-loop gain read 8 dB high on the first bench
- Seen: the first cut of benches/opamp_open.sp read 53.0 dB at typical, where the op-amp has 44.7 dB.
- Cause: the loop was broken with about 160 MOhm of rhigh and 100 pF at INM, driven at INP; the corner of that
  RC sat near 10 Hz, not at 0.01 Hz, so below it the INP drive moved the common mode as well.
- Fix: the test signal goes into INM through the capacitor with INP held at VDD/2, so the inputs carry only the
  error signal: 44.67 dB.

## qr_opamp: DRC M2.d on the rppd heads and TM1.b at the Miller capacitors
- Seen: first drawing of qr_opamp: ten Metal2 head pads of the rppd generator below Metal2's minimum area, and
  notches under 1.64 um where the TopMetal1 strap to Z crossed the gap between two cap_cmim units.
- Fix: the generator runs with `vias 0` and the strips are joined in Metal1; the resistor was moved so that the
  strap crosses the middle of a unit.

## qr_rf: DRC M2.d and V2.c1 on the first drawing
- Seen: `signoff run signoff/qr_rf.toml`: Metal2 pads of 0.3 um square where the dummies' VSS straps drop to the
  substrate ring, and Metal2 stubs that ended flush with their Via2.
- Fix: 0.4 um square pads, and stubs that run 0.05 um past each via, as the row engine draws them.

## Extraction: resistor bodies as floating nodes, refused by the merge and listed by the noise table
- Seen: `make extracted` stopped on qr_rf and qr_opamp with "an element this merge does not read: Rfloat0 ...";
  once kept, the noise post listed xq.xo.xch0.xtia.xrf among the "devices not found in the netlist".
- Cause: Magic gives each poly resistor's body a node of its own, joined to the rest by capacitance only, and
  signoff ties each such node to ground through 1e15 Ohm. Those ties are plain resistors, which make noise.
- Fix: quarail/merge_units.py keeps each tie, marked noisy=0 (a solver aid, not a device).

## Layout rule script: no N+ active in qr_rf
- Seen: `make rules` on qr_rf stopped with "no N+ active outside NWell".
- Cause: the script reads a missing N+ layer as a GDS that was not read right, and qr_rf holds only poly
  resistors and a p+ ring.
- Fix: the option --nplus-free for cells drawn without N+ (NPLUS_FREE in the Makefile); in such a cell any N+
  found is an error.

## Macro benches: devices read by name were lost to extraction
- Seen: with qr_rf and qr_bias extracted, gm_sweep's @n.xq.xo.xch0.xtiap.xrf.nr1[r_dc] and the qr_bias diodes'
  [vdss], the model bench's Rf and the noise bench's Rf check named devices that no longer exist.
- Fix: gm_sweep and the model bench close each loop through an ammeter and read Gm as the Rf current (the
  transimpedance as output step over current step); the tail knees come from tail-sized probes whose gates are
  set to NB and PB; quarail/noise.py checks each channel's qr_rf noise by cell, not by name.

## Faults: schematic patches no longer reached the simulation
- Seen: with qr_opamp and qr_fold extracted, tests/faults/miller_cap_on_x.patch and fold_sink_units.patch
  changed only schematics that the rows of signoff/quarail.toml no longer simulate.
- Fix: circuit faults in drawn leaves are planted in the schematic and the drawing alike (build
  "make netlist extracted"): the second Miller column left out (tia_pm) and the fold sink of 4 units (model_gm).
  miller_cap_on_x.patch stays in signoff/qr_opamp.toml, where LVS catches it.

## Assembly: trim pins named by string surgery
- Seen: Magic reported "Port index 0 is already used by port T20" while the macro was drawn, and the pins
  T02 and T12 were missing.
- Cause: the trim pins were named by appending the channel to the input stage's port name (T2 and channel 0
  gave T20), while the macro's pins are Tcb, channel first.
- Fix: the script lists each channel's pin names beside the ports they strap (INPc, INNc, Tc0 to Tc3).

## Assembly: wire loads estimated too low
- Seen: the first extraction of the assembled macro put 32 to 63 fF of wiring on the summing nodes, outputs
  and fold nodes, and 100 to 430 fF on the bias nets and VREF, against estimates of 5 to 40 fF.
- Cause: the estimates counted 50 to 400 um of Metal2 at one net's own length; the bias nets and VREF run the
  macro's height and cross both input stages to the fold and the op-amps, and every strap crosses the leaves'
  trunks.
- Fix: each estimate is now the extracted wiring rounded up to 5 fF, and `make wire-loads` fails where one lies
  below the extraction.

## Assembly: supply straps as narrow as the signal straps
- Seen: with VDD and VSS drawn 0.3 um wide like the signals, a hand count gave about 100 Ohm of Metal4 from the
  pins to a channel's far taps and 200 Ohm across each input stage.
- Cause: at 17 uA a channel that leaves a leaf's VSS a few mV above the bias block's, which moves every
  current that qr_bias sets by several per cent in weak inversion; the capacitance-only extraction does not
  show it.
- Fix: VDD and VSS at 3 um on the buses, the crossings and the pins, landing through via arrays.

## Model bench: the bench's own resistor noise counted twice
- Seen: the model's integrated noise read 0.89 % above the transistors'.
- Cause: the bench's 51 kOhm electrode models and other resistors made thermal noise, which the fit took into
  the channel's noise and the model run then added again.
- Fix: every bench resistor noiseless (noisy=0), as in the noise bench; the error fell to 0.21 %.

## Model: the idle pair turned on too slowly in overload
- Seen: the overload transfer missed the transistors' by 15.4 mV (1.1 % of the swing) at typical.
- Cause: the idle pair's turn-on followed the tanh width, while in the transistors each pair's common source
  follows its outer input and turns the idle pair on as VID grows.
- Fix: each pair's source follows the outer input by a fitted share (kshift); 9.7 mV.

## Model: TIA response and AC spans
- Seen: fitted down to half the low-frequency gain, the model's -3 dB point lay 5.6 % off; an AC span that was not
  a whole number of decades gave 55 points where the bench read 56, and the bench stopped.
- Fix: the loop is fitted down to -3 dB (within 2.3 %), and every span is whole decades.

## Model: the N pair's white noise cannot be told apart
- Seen: the fit put the N pair's white level at zero at every corner.
- Cause: the N pair's white noise and the rest's white current have the same shape over VICM within the fit's
  reach.
- Fix: the rest's white current carries it; the N pair's white level is set so that its flicker corner lies at
  1 MHz, far above the band.

## Macro with wire resistance: no DC operating point
- Seen: on Magic's rc extraction of the macro (20,600 wire resistors) ngspice's Newton, gmin and source stepping
  all failed, and its transient operating point left VREF at 0.19 V behind the bench's 100 nF.
- Cause: not found; the rhigh segments reported voltages past their vmax during the iterations.
- Fix: none yet. The run's gain is not used; its supply spread is quoted with the caveat (design review R20).

## qr_rf at 2 um: EXTBlock spacing, then a low Rf
- Seen: the first wide drawing (2u segments at the narrow pitch's 0.6 um gap) failed EXTB.b 17 times (EXTBlock
  space 0.31 um); with the gap at 0.9 um it passed, but Rf read 156.5 kOhm at typical against 170 to 190.
- Cause: the gap was taken from the 0.5 um drawing; at 2 um the heads' resistance a segment falls four times
  and the width's loss (delta W) counts for less, so the same squares give less resistance.
- Fix: 0.9 um between segments and a segment length of 31.25 um: 177.7 kOhm.

## Op-amp output sinks at 2u/3u: phase margin
- Seen: with MN1, MN2 and MRN at 2u/3u MNY kept 25 mV over Vds,sat at fast_hot (R12), but the loop's phase
  margin fell from 62.4 to 60.2 deg at slow_cold and to 55.4 deg at the crossing ss_res_bcs.
- Cause: at W/L 0.67 the output sink's gm at its idle current is lower (closer to moderate inversion), which
  lowers the output pole; 0.7u/1u, with less gate area, lost as much.
- Fix: 1u/1u (W/L 1): MNY 26 mV or more over Vds,sat at every corner and crossing, 56.4 deg at ss_res_bcs.

## Step trim: the step code's sign
- Seen: every part failed the step trim as a reversed DAC.
- Cause: the procedure assumed that VOUTP - VOUTN rises with the step code; current steered into FBP reaches the
  P-side TIA's summing node and lowers VOUTP, so the circuit gives -0.37 mV a code at typical and -0.48 mV at
  slow_cold.
- Fix: the expected change is -0.43 mV a code; the synthetic parts and the yield model follow.

## Hand-over sweep: reltol 1e-7 does not converge
- Seen: at reltol 1e-7 most points of the 10 mV hand-over sweep fell back to source stepping and a transient
  operating point (itl2 up to 500 and vntol to 1e-10 tried); at 1e-6 two points failed, at 1e-5 a point of two
  mismatch samples, each session then running again slower.
- Fix: reltol 3e-5 with itl2 400, where every point of the samples tried converges. On the nominal run 3e-5
  agrees with 1e-5 within 0.04 dB and 0.01 uV, and two identical channels' slopes agree within 0.015 mV/V, against
  the 5 mV/V of output slope that 66 dB allows.

## First-cut step DAC: the carry at 31/32
- Seen: with the first-cut ladder (units 1.6u/100u) VOUTP - VOUTN at 0.9 V moved 0.84 mV from code 31 to 32,
  about 1.2 LSB of DNL, so the pick by measurement landed a code above the prediction in 22 of 52 channels.
- Cause: not found; the first cut was not simulated again.
- Fix: the ladder as drawn (units 0.85u/50u, sized for a 46 uV LSB) reads |INL| 0.06 LSB and DNL 0.12 LSB at
  typical (`signoff sim signoff/qr_step.toml step --corner typical`), and on the trim bench codes 31 and 33 read
  alike (0.463 mV each, nominal typical).

## Trim bench cost with the step code
- Seen: a mismatch sample's session took 20 to 27 s of CPU at typical and 66 to 80 s at slow_cold, against 8
  and 24 s before; the sign-off's trim share rose from about 17 to about 50 CPU-minutes.
- Cause: each analysis's operating point (about 1.4 s at typical and 2.5 s at slow_cold, gmin stepping in every
  one) dominates; the step adds two to four readings at 27 C and a hand-over sweep in each phase, and qr_step
  and the larger qr_rf add devices and capacitors. Skipping ngspice's direct Newton attempt at the slow corner
  saved nothing (104.6 s against 105.5 s for the nominal session).
- Fix: one operating point fewer a phase (the witness read from the hand-over sweep), and a typical-corner
  mismatch sample, where only cm_shift is judged, runs the corner's CM sweep alone (no AC, no hand-over sweep):
  9.5 to 10.2 s against 16.8 to 18.8 s, every judged figure the same to its last digit. ngspice solves an
  operating point before every AC run (its noopac option serves linear circuits only), and the slow corner's 17
  operating points a session are most of its cost; that is open (README).

## Trim bench: a corner witness row that is not at mid-rail
- Seen: reading the corner phase's witness from the CM sweep's mid-rail point failed at 1.14 V and 1.32 V.
- Cause: the 41-step plan of 0.1 V to VDD - 0.1 V holds 39 and 46 points there, none at exactly VDD / 2.
- Fix: the mid-rail point, or the lower of the two nearest it; a test at the three supplies.
