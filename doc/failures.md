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
