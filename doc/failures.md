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

## qr_opamp: the 6-unit sink cannot carry the feedback current of the uncompensated extremes (open)
- Seen: scratch TIA deck, DC sweep of the current into INM: V(OUT) follows VREF - I Rf within 5 mV only for
  I <= 1.5 uA (tt, out 0.30 V), 1.4 uA (ss 0 C 1.14 V, 0.20 V), 1.7 uA (ff 70 C 1.32 V, 0.43 V); the uncompensated
  extremes need 2 uA. Sourcing is fine (2.8 / 2.0 / 3.0 uA). The loop also loses its margin as M6 starves: phase
  margin at a DC sink current of 1.0 uA is 62-65 deg, at 1.4 uA 21 deg (tt), 37 deg (ff) and unstable (ss).
- Cause: a class-A output stage sinks at most its bias, here the NOA contract's 6 units (1.5 uA); NOA units at
  Vds 0.6 V carry ~0.30 uA each.
- Fix: not made; the sink stays at the 6 units of the NOA contract in doc/design.md. At compensated operating
  points (trim code 8, and codes 0-15: a few hundred nA) the loop keeps 71-85 deg. Measured alternatives, same
  scratch deck: 9 units (op-amp 3.26 uA at tt) sink 2.1 / 1.8 / 2.4 uA but keep only 31 deg (tt) at 2 uA;
  12 units (op-amp 4.16 uA at tt) sink 2.5 / 1.9 / 3.0 uA (ss limited by the output range: Rf = 267 kOhm there) with
  72-76 deg at 2 uA. A class-AB output is the other way.

## qr_opamp: quiescent current 2.35 uA, not 2 uA
- Seen: scratch deck, tt: 2.35 uA per op-amp (ss 2.25, ff 2.48), NOA diode at 0.25 uA.
- Cause: the NOA unit (w=2u l=4u) has an Early voltage of ~2 V: the tail units at Vds 0.38 V carry 0.272 uA and the
  sink units at Vds 0.60 V carry 0.30 uA, against 0.25 uA in the diode at Vds 0.23 V.
- Fix: not made; the unit device is the NOA contract of doc/design.md. A longer unit (same W/L) would cut it.
  Four op-amps draw ~1.4 uA more than the plan's 8 uA.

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
