# Quarail

| Block diagram | Assembled macro, 906 um x 813 um (layout/quarail.tcl) |
|---|---|
| <img src="doc/block_diagram.png" width="440" alt="block diagram"> | <img src="doc/quarail_layout.png" width="400" alt="assembled macro"> |

Quarail is a hard macro of two matched, DC-coupled, rail-to-rail biopotential input channels for wearable ECG and
EMG sensor chips on IHP SG13G2 (thin-oxide sg13_lv devices only, 1.14 to 1.32 V, 0 to 70 C). Parallel N and P
input pairs run in weak inversion; when the input common mode nears a rail, two current switches steer the
inactive pair's tail into the active one, so the transconductance stays constant from rail to rail. The
channel's differential current output carries no common-mode current as the input crosses between the pairs:
half of each pair's current is mirrored to the opposite side of the folded cascode, and a 4-bit code, set in
production for each channel, trims that ratio so that the output common mode moves by at most 60 mV over the
whole input common-mode range. Two transimpedance stages per channel (two-stage Miller op-amps with rhigh
feedback to mid-rail) turn the currents into voltages, G = 10 V/V. The two channels share the bias block and the
chip's mid-rail reference; a serial trim register (SystemVerilog) holds the codes.

The channel's input offset is the P pair's below the hand-overs and the N pair's above them, so a common mode
that swings through them (mains pickup on a dry electrode) writes the step between the two offsets onto the
output. A 6-bit current-steering DAC on the N pair's replica current (qr_step) injects a differential current
proportional to the N pair's share of the tail into the fold, and a second production code, picked from the same
VICM readings as the CM code, trims the step out.

The technique follows "A compensation structure for the output common-mode current of a rail-to-rail constant-gm
transconductance stage" (section II: constant gm by doubling the active tail; compensation that mirrors half of
each tail at 2:1 to the opposite side of the folded cascode; sections III-IV: its CMRR is limited by the
compensation mirrors' mismatch). CMRR of a differential pair and its limits follow "Laboratory 2: MOSFET
differential pairs" (Eq. (4), Eq. (5) and Fig. 2.4).

```
             IBIAS (1 uA)                      VREF (VDD/2)
                  |                                 |
             +---------+  NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA (to both channels)
             | qr_bias |----------------------------+------------------+
             +---------+                            |                  |
  INPc -+------------------------+ FTP FTN +---------+ OUTP  +--------+ |
        | qr_input (drawn)       |-------->| qr_fold |------>| qr_tia |-+--> VOUTPc  (5 pF)
  INNc -+ N pair + P pair (WI)   | FBP FBN | folded  | OUTN  +--------+ |
        | switches MSN, MSP      |-------->| cascode |------>| qr_tia |-+--> VOUTNc  (5 pF)
        | 3 steering mirrors     |         +---------+       +--------+
        | CM compensation + trim |   RN  +---------+ FBP FBN (into the fold)
        |                        |------>| qr_step |-------->   channel c = 0 and 1
        +------------------------+       +---------+
             ^ Tc3..Tc0                       ^ Sc5..Sc0
             |                                |
   +-----------------------------------------------------------------------------+
   | quarail_trim_reg: clk rst_n csb sdi sdo -> trim0, trim1, step0, step1        |  (reset 8 and 32)
   +-----------------------------------------------------------------------------+
```

| block | file | what it is |
|---|---|---|
| qr_bias | xschem/qr_bias.sch, layout/qr_bias.tcl | references from IBIAS; switch gates at 4/9 and 5/9 of VDD; cascode bias |
| qr_input | xschem/qr_input.sch, layout/qr_input.tcl | both pairs, the switches, the three mirrors, the compensation with its trim units |
| qr_step | xschem/qr_step.sch, layout/qr_step.tcl | offset-step DAC: a 6-bit M-2M PMOS ladder on RN, each leg steered to FBP or FBN |
| qr_fold | xschem/qr_fold.sch, layout/qr_fold.tcl | folded cascode, current outputs |
| qr_opamp | xschem/qr_opamp.sch, layout/qr_opamp.tcl | two-stage Miller op-amp with a class-AB output, cap_cmim and rppd compensation |
| qr_rf | xschem/qr_rf.sch, layout/qr_rf.tcl | a channel's two feedback resistors, eight rhigh segments each, interdigitated |
| qr_tia | spice/qr_tia.spice | a channel's two TIAs: two qr_opamp and qr_rf, Rf from each INM to its FB |
| qr_channel | spice/qr_channel.spice | input stage, fold, the two TIAs, with the feedback ends as ports |
| quarail_open | spice/quarail_open.spice | the bias block and both channels with the TIA loops open (the stability bench breaks them here) |
| quarail | spice/quarail.spice | quarail_open with each loop closed; trim pins T00..T03, T10..T13 and step pins S00..S05, S10..S15 |
| quarail_trim_reg | rtl/quarail_trim_reg.sv | serial register of each channel's CM code and step code; taken through the kit's stock OpenROAD flow (flow/) |
| quarail_channel | model/quarail.va | Verilog-A model of one channel for OpenVAF, fitted at each corner by the model bench |

The datasheet is doc/datasheet.md (ports, characteristics over corners and mismatch, trim, register, model,
verification). Ports, bias contracts and unit devices are in doc/design.md, the design failures met on the way in
doc/failures.md, the review findings with the run that answers each in doc/design_review.rst, and the corner
crossings in doc/crossings.md.

Every leaf is drawn by one short Magic Tcl script on the kit's device generators, DRC and LVS clean, and
extracted. One more short script places them into the macro above (channel 1 the mirror of channel 0 about the
bias block, every net between leaves a hand-placed strap), which is DRC clean, matches the leaves' netlists and
the hand-written levels in LVS, and comes with its LEF abstract (lef/quarail.lef, pins in datasheet section 15).
The wire loads that the hand-written levels carry between leaves are the assembled macro's extracted wiring.

## Results

The figures below come from the CI run of `signoff run signoff/quarail.toml` (`.ci/run` on a clean clone with an
empty HOME, commit b658523), with every leaf (qr_input, qr_step, qr_fold, qr_opamp, qr_rf and qr_bias) simulated
from its extracted layout (capacitance; Magic's extraction with each group of parallel drawn units merged into one
device, doc/design.md) and, on the nets between leaves, the wire loads that the assembled macro's extraction
shows (datasheet section 15.2); each figure is the worse of the two channels. The corners are typical (tt, 1.2 V,
27 C), slow_cold (ss, 1.14 V, 0 C, worst-case passives) and fast_hot (ff, 1.32 V, 70 C, best-case passives); rows
after trim use the codes that the production procedure picked for each channel in the same run. The rows of the
specification are given in the following table; every binding row is met.

| row | limit | worst | where | typical |
|---|---|---|---|---|
| gm_flat: Gm from its mean, VICM 0.1 V to VDD - 0.1 V | <= 20 % | 6.02 % | fast_hot | 5.04 % |
| cm_shift: output CM shift after trim | <= 60 mV | 16.9 mV | fast_hot (code 10) | 14.7 mV (code 8) |
| cm_shift_mismatch: the same, 30 samples at typical | <= 60 mV | 17.3 mV | | 12.4 to 17.3 mV |
| cmrr: CMRR at 50 Hz, 0.3 V and VDD - 0.3 V, 30 samples at slow_cold (worse of 0 C and 70 C) | >= 60 dB | 86.1 dB | | |
| cmrr_72 (stretch) | >= 72 dB | 86.1 dB | | |
| noise: 0.5-150 Hz, input-referred, worst of three VICM | <= 6 uV | 3.94 uV | fast_hot, VICM 0.3 V | 3.64 uV |
| noise_4 (stretch) | <= 4 uV | 3.94 uV | fast_hot; missed at 70 C with slow devices (4.11 uV at the crossing ss_hot) and with typical devices | 3.64 uV |
| tia_pm: phase margin of each of the four TIA loops, three VICM | >= 55 deg | 60.8 deg | slow_cold | 62.3 deg (unity gain 122 kHz) |
| idd: supply current, both channels and the bias | <= 50 uA | 37.1 uA | typical | 37.1 uA |
| model_gm: model Gm against the transistors | <= 5 % | 0.17 % | slow_cold | 0.13 % |
| main_gain: whole channel, 37 Hz, mid-rail | 9 to 11 V/V | 10.47 V/V | typical | 10.46 and 10.47 V/V |
| main_track: gain along a rail-to-rail CM ramp, from its mean | <= 20 % | 5.31 % | slow_cold | 4.97 % |
| logic_bench, logic_reset: trim register bench and reset test | 0 | 0 | | |
| flow_slack_slow, flow_slack_fast, flow_violations | >= 0 ns, >= 0 ns, 0 | 0.62 ns, 0.20 ns, 0 | | |

The project's own rows are given in the following table. The two hand-over rows are missed in the slow corner's
samples and stand on signoff/pending.

| row | limit | worst | where |
|---|---|---|---|
| tia_pm_overdrive: phase margin with a DC input of -40, -20, +20 and +40 mV | >= 55 deg | 62.7 deg | fast_hot |
| foldback: largest fall of VOUTP - VOUTN as VID rises over +-VDD/2 | <= 1 mV | 0.11 mV | slow_cold |
| model_overload: the model's VOUTP - VOUTN against the transistors over VID to +-VDD/2, three VICM, in % of the output swing | <= 2.5 % | 1.35 % | fast_hot |
| model_noise: the model's integrated input-referred noise against the transistors', three VICM | <= 0.5 % | 0.21 % | slow_cold |
| handover_pp: peak-to-peak of (VOUTP - VOUTN) / G over VICM 0.3 V to VDD - 0.3 V after both trims, 30 samples at slow_cold, 0 C and 70 C | <= 120 uV | 123.0 uV (missed, 1 of 60 channels; next 65.5 uV) | sample 29, 70 C |
| handover_cmrr: 20 log10(G / largest slope of VOUTP - VOUTN) over the same span | >= 66 dB | 63.55 dB (missed, 2 of 60 channels; next 66.9 dB) | sample 29, 70 C |
| input_gm_flat (qr_input.toml): the input stage's Gm spread | <= 20 % | 6.13 % | fast_hot |
| fold_balance (qr_fold.toml): side P less side N of the fold's own current, equal inputs, 30 samples | <= 60 nA | 31.5 nA | typical |
| open_loop_gain, unity_gain_frequency (qr_opamp.toml): into Rf and 5 pF | >= 34 dB; 50 to 200 kHz | 40.9 dB; 101 kHz | fast_hot |
| VSWN and VSWP over VDD (qr_bias.toml): three corners and 30 samples | 0.4298 to 0.4649; 0.5351 to 0.5702 | 0.44411; 0.55605 | typical samples |
| rf_kohm, rf_mismatch (qr_rf.toml): each Rf; their mismatch in 30 samples | 170 to 190 kOhm; <= 1.05 % | 177.7 kOhm; 0.88 % | typical |
| step_inl, step_lsb, step_range (qr_step.toml): the step DAC's INL over codes 16 to 48, its LSB and range at the input, 30 samples | <= 0.5 LSB; <= 50 uV; >= 1.3 mV | 0.23 LSB; 47.2 uV; 1.381 mV | typical samples |
| step_inl_corners, step_sum (qr_step.toml): INL without mismatch; the legs' sum against codes 31 and 63 | <= 0.5 LSB; <= 0.1 LSB | 0.23 LSB (fast_hot); 0.0004 LSB | |
| macro_gain0, macro_gain1, macro_gain_match (quarail_macro.toml): each channel's gain on the assembled macro's extraction; their match | 9 to 11 V/V at typical; <= 0.5 % | 10.468 V/V; < 1e-5 % | typical (`signoff sim`, commit 9d3c1c5) |

Without mismatch the channel has no step: the hand-over figures read 2.6 uV and 99.7 dB at typical, 1.7 uV and
102.0 dB at slow_cold and 12.6 uV and 87.0 dB at fast_hot. In the slow corner's samples the step before the step
trim reached 654 uV at the input; the step trim, 15 or 20 readings a channel at 27 C, brought every channel to
65.5 uV or less at 0 C, and 59 of the 60 channels to 79.7 uV or less at 70 C. The one that missed carries the
654 uV step, which returns by about 14 % at 70 C because the DAC's correction goes as n UT and the threshold step
does not (review O1 in doc/design_review.rst; datasheet section 5.1). With 600 mVpp of 50 Hz common mode through
both hand-overs, 5 samples read 47 to 527 uVpp at the input before the step trim and 6 to 39 uVpp after it at
typical (`make pickup`). The production CM trim reads 20 or 30 readings a channel and picked the exhaustive
search's code at the three corners. Each leaf's own configuration and the assembled macro's pass DRC, LVS,
extraction and their planted faults, and end in SIGNOFF OPEN on their two 'tool:' rows alone (the layout rule
script, which `make rules` runs instead). The trim-yield run on the model (`make trim-yield`, runs/trim_yield.md)
kept 3000 of 3000 parts within 60 mV and 2979 of 3000 within both hand-over limits at five points of supply and
temperature. Every figure still missed, and every part not yet built, stands on signoff/pending, which CI prints.

## Commands

Each command does its own set-up on a fresh machine of this kind (IHP SG13G2 under $PDK_ROOT, the OpenROAD flow
scripts under $FLOW_HOME; xschem, Magic, ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD and signoff on the
PATH; the Python packages it imports are pinned in requirements.txt and installed into build/venv, and
matplotlib for `make plots` only in doc/requirements-plots.txt):

    make channel     # netlist and draw the leaves, simulate the whole channel at the typical corner
    make test        # what CI runs (.ci/run): unit tests, the layout rule script, the wire loads, `signoff
                     # run` on each configuration in signoff/, then the pending list
    make layout      # draw every leaf and the assembled macro (build/layout/CELL.gds, quarail.lef)
    make extracted   # Magic's extraction of every leaf and of the macro, parallel units merged (the netlists
                     # sign-off simulates)
    make wire-loads  # the levels' wire loads against the assembled macro's extraction; fails where one is low
    make merge-spread  # mismatch spread of the input stage on the merged and on Magic's extraction, outside CI
    make rules       # LU.b and the wide-metal spacing rules on every drawn leaf and the macro
    make crossings   # each block's shortest bench at the corner crossings (doc/crossings.md), outside CI
    make recovery    # overload recovery at the three corners, outside CI (datasheet section 9)
    make pickup      # 600 mVpp of 50 Hz common mode through the hand-overs, before and after the step trim,
                     # in 5 mismatch samples, outside CI (PICKUP_CORNER=typical by default)
    make layout-png  # doc/CELL_layout.png of every leaf and the macro from the built GDS
    make model       # compile the channel's Verilog-A model (build/model/quarail.osdi)
    make logic       # compile the trim register for Icarus (build/logic/), used by d_cosim in the channel bench
    make flow        # the trim register through the kit's stock OpenROAD flow (build/flow/)
    make trim-yield  # the long trim-yield run on the model, outside CI; result in runs/trim_yield.md
                     # (SIGNOFF_JOBS=2 cores by default)
    make plots       # the datasheet's curves (doc/*.png) from a sign-off run's folder

The CI run on commit 5c23272 (`.ci/run` on a clean clone with an empty HOME, 8 cores: build, 760 unit tests, the
rule script on the six leaves and the assembled macro, the wire loads, and `signoff run` on the eight
configurations) took 24 min 1 s of wall time and 105.3 CPU-minutes (user + sys), against 50.4 CPU-minutes before
the step code, and ended with exit 0: quarail.toml SIGNOFF OPEN on its two hand-over rows, every other
configuration SIGNOFF OPEN on its two 'tool:' rows alone. The figures above come from the run before it, on
commit b658523, which ran the same circuits and benches (it stopped after quarail.toml, whose hand-over rows were
not yet on signoff/pending); the later commits changed the documents, the pending list and the benches' shared
Python code, and the run on 5c23272 read the same hand-over and row figures. The trim bench takes 49
CPU-minutes (the slow corner's 30 samples 38) and qr_step's leaf rows 12. This is far above the aim of about 60
CPU-minutes and stands on signoff/pending; a machine of 2 cores would need about 55 minutes of wall time, which
was not run.

`signoff` is the project's sign-off tool and a tool the project needs: it judges every row of the
specification on the transistors at the typical, slow and fast corners and on a fixed-seed mismatch run, and
each drawn leaf's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on signoff/pending; it is not a sign-off.

## Layout of the repository

- xschem/: the leaf schematics, with each device's sizing reason beside it; build/xschem/ has their netlists.
- layout/: one Magic Tcl script a leaf on a shared row engine (rows.tcl), the macro's assembly (quarail.tcl),
  the script that adds the resistor
  layers Magic leaves out, the script that draws the pictures, and the configuration that `make extracted` hands
  to `signoff extract`.
- spice/: the hand-written SPICE levels above the leaves.
- benches/: one ngspice deck per figure family; the trim bench is the deck benches/trim.sp driven job by job by
  its command (benches/trim_bench.py), and the pickup bench runs the same trim before its transient.
- quarail/: product code: the production trim procedure, both codes (trim.py), the trim bench's jobs and corner
  figures (trim_procedure.py), the step DAC's transfer (step_dac.py), the pickup figures (pickup.py), the benches'
  measurements (measure.py), the noise table grouped by role (noise.py), the layout rule script (layout_rules.py),
  the model fit (model_fit.py), the flow report reader (flow_report.py), the merge of the extracted units
  (merge_units.py), the macro's LVS netlist (lvs_netlist.py) and the wire-load comparison (wire_loads.py).
- rtl/: the trim register; flow/: its OpenROAD flow script, configuration and constraints.
- model/: the channel's Verilog-A model and the trim-yield study; runs/: recorded results of long runs.
- tests/: unit tests; tests/cases/ holds their inputs, tests/faults/ the planted faults (patches).
- lef/: the macro's abstract, written by layout/quarail.tcl and checked against each new build.
- signoff/: the sign-off configurations (quarail.toml, kind models; one of kind analog for each drawn leaf and
  one for the assembled macro, quarail_macro.toml), the
  locked limits (a copy, never edited) and the pending list.
- closing/: configurations run outside CI: the corner crossings, the mismatch spread of the merged extraction
  and the overload recovery.
- doc/: the datasheet, design notes, failures, review table, crossings, the plot scripts (plots.py for the
  curves, block_diagram.py for the block diagram) and the pictures.
