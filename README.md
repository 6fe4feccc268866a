# Quarail

Quarail is a hard macro for wearable ECG and EMG sensor chips on IHP SG13G2 (thin-oxide sg13_lv devices only,
1.14 to 1.32 V, 0 to 70 C): a DC-coupled, rail-to-rail biopotential input channel. Parallel N and P input pairs
run in weak inversion; when the input common mode nears a rail, two current switches steer the inactive pair's
tail into the active one, so the transconductance stays constant from rail to rail. The channel's differential
current output carries no common-mode current as the input crosses between the pairs: half of each pair's current
is mirrored to the opposite side of the folded cascode, and a 4-bit code, set in production, trims that ratio so
that the output common mode moves by at most 60 mV over the whole input common-mode range. Two transimpedance
stages (two-stage Miller op-amps with rhigh feedback to mid-rail) turn the currents into voltages, G = 10 V/V.

The technique follows "A compensation structure for the output common-mode current of a rail-to-rail constant-gm
transconductance stage" (section II: constant gm by doubling the active tail; compensation that mirrors half of
each tail at 2:1 to the opposite side of the folded cascode; sections III-IV: its CMRR is limited by the
compensation mirrors' mismatch). CMRR of a differential pair and its limits follow "Laboratory 2: MOSFET
differential pairs" (Eq. (4), Eq. (5) and Fig. 2.4).

```
             IBIAS (1 uA)                      VREF (VDD/2)
                  |                                 |
             +---------+  NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA
             | qr_bias |----------------------------+------------------+
             +---------+                            |                  |
  INP --+------------------------+ FTP FTN +---------+ OUTP  +--------+ |
        | qr_input               |-------->| qr_fold |------>| qr_tia |-+--> VOUTP  (5 pF)
  INN --+ N pair + P pair (WI)   | FBP FBN | folded  | OUTN  +--------+ |
        | switches MSN, MSP      |-------->| cascode |------>| qr_tia |-+--> VOUTN  (5 pF)
        | 3 steering mirrors     |         +---------+       +--------+
        | CM compensation + trim |
        +------------------------+
             ^ T3..T0 (trim code, reset 8)
```

| block | file | what it is |
|---|---|---|
| qr_bias | xschem/qr_bias.sch | references from IBIAS; switch gates at 4/9 and 5/9 of VDD; cascode bias |
| qr_input | xschem/qr_input.sch, layout/qr_input.tcl | both pairs, the switches, the three mirrors, the compensation with its trim units; drawn in Magic |
| qr_fold | xschem/qr_fold.sch | folded cascode, current outputs |
| qr_opamp | xschem/qr_opamp.sch | two-stage Miller op-amp with a class-AB output, cap_cmim and rppd compensation |
| qr_tia | spice/qr_tia.spice | qr_opamp with Rf (rhigh) from INM to FB |
| qr_channel | spice/qr_channel.spice | input stage, fold, two TIAs, with the feedback ends as ports |
| quarail_open | spice/quarail_open.spice | bias and one channel with both TIA loops open (the stability bench breaks them here) |
| quarail | spice/quarail.spice | quarail_open with each loop closed; trim pins T3..T0 |

Ports, bias contracts and unit devices are in doc/design.md, the design failures met on the way in
doc/failures.md, the review findings with the run that answers each in doc/design_review.rst, and the corner
crossings in doc/crossings.md.

The input stage is drawn by one Magic Tcl script on the kit's device generators (`make layout`, build output in
build/layout/): each pair a two-dimensional common centroid with dummies, each mirror interleaved, the replicas
among the compensation cells that copy them, guard rings round every segment. It measures 563 x 295 um
(166,100 um2), passes the kit's DRC deck with no error and matches its schematic in LVS (`signoff run
signoff/qr_input.toml`). Every figure below marked "extracted" simulates its extracted netlist (capacitance).

![qr_input layout](doc/qr_input_layout.png)

## Results

Every figure below comes from one CI run of `signoff run signoff/quarail.toml` (`make test` on a clean clone),
with qr_input simulated from its extracted layout (capacitance) and qr_bias, qr_fold and qr_opamp from their
schematics. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, worst-case passives) and
fast_hot (ff, 1.32 V, 70 C, best-case passives); rows after trim use the code that the production procedure
picked in the same run. The rows of the specification, with their worst corner or sample and the margin to the
limit, are given in the following table.

| row | limit | worst | where | margin | typical |
|---|---|---|---|---|---|
| gm_flat: Gm from its mean, VICM 0.1 V to VDD - 0.1 V | <= 20 % | 8.63 % | fast_hot | 11.4 points | 5.66 % (mean 55.8 uS) |
| cm_shift: output CM shift after trim | <= 60 mV | 20.0 mV | fast_hot (code 10) | 40.0 mV | 13.5 mV (code 9; 17.6 mV at code 8) |
| cm_shift_mismatch: the same, 30 samples at typical | <= 60 mV | 18.1 mV | sample 1 | 41.9 mV | 12.5 to 18.1 mV |
| cmrr: CMRR at 50 Hz, 0.3 V and VDD - 0.3 V, 30 samples at slow_cold (worse of 0 C and 70 C) | >= 60 dB | 74.8 dB | sample 23 | 14.8 dB | nominal runs 150.7 to 155.5 dB |
| cmrr_72 (stretch) | >= 72 dB | 74.8 dB | sample 23 | 2.8 dB | |
| noise: 0.5-150 Hz, input-referred, worst of three VICM | <= 6 uV | 4.04 uV | fast_hot, VICM 0.3 V | 1.96 uV | 3.58 uV |
| noise_4 (stretch) | <= 4 uV | 4.04 uV | fast_hot | missed by 0.04 uV | 3.58 uV |
| tia_pm: phase margin of each TIA loop, three VICM | >= 55 deg | 68.1 deg | fast_hot | 13.1 deg | 69.6 deg (unity gain 111 kHz) |
| idd: supply current, one channel and the bias | <= 50 uA | 19.0 uA | typical | 31.0 uA | 19.0 uA |
| main_gain: whole channel, 37 Hz, mid-rail | 9 to 11 V/V | 10.52 V/V | typical | 0.48 V/V | 10.52 V/V |
| main_track: gain along a rail-to-rail CM ramp, from its mean | <= 20 % | 5.77 % | slow_cold | 14.2 points | 5.58 % |

The project's own rows, from the same run, are given in the following table.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| tia_pm_overdrive: phase margin with a DC input of -40, -20, +20 and +40 mV | >= 55 deg | 68.2 deg | fast_hot, -20 mV | 13.2 deg |
| foldback: largest fall of VOUTP - VOUTN as VID rises over +-VDD/2 | <= 1 mV | 0.0023 mV | fast_hot | 1.0 mV |
| input_gm_flat (qr_input.toml): the input stage's Gm spread, extracted | <= 20 % | 8.62 % | fast_hot | 11.4 points |

The channel's gain follows rhigh over the corners (15.2 V/V at slow_cold, 6.0 V/V at fast_hot); main_gain is
a typical-corner row. The gain stays within 10 % of its small-signal value for a differential input of +-18 to
+-24 mV (overload bench, every corner). The layout rule script finds no LU.b or wide-metal spacing violation
(worst N+ point 5.94 um from a substrate tie). The model (model_gm), the trim register with its bench and flow,
the second channel and the datasheet are not built yet; they, and every figure still missed, stand on
signoff/pending, which CI prints. The corner crossings are in doc/crossings.md.

## Commands

Each command does its own set-up on a fresh machine of this kind (IHP SG13G2 under $PDK_ROOT; xschem, Magic,
ngspice and signoff on the PATH; the Python packages it imports are pinned in requirements.txt and installed
into build/venv):

    make channel     # netlist the leaves, draw the input stage, simulate the whole channel at the typical corner
    make test        # what CI runs (.ci/run): unit tests, the layout rule script, `signoff run` on each
                     # configuration in signoff/, then the pending list
    make layout      # draw qr_input (build/layout/qr_input.gds)
    make rules       # LU.b and the wide-metal spacing rules on the drawn input stage
    make crossings   # each block's shortest bench at the corner crossings (doc/crossings.md), outside CI
    make layout-png  # doc/qr_input_layout.png from the built GDS

`signoff` is the project's sign-off tool and a tool the project needs: it judges every row of the
specification on the transistors at the typical, slow and fast corners and on a fixed-seed mismatch run, and
the drawn input stage's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on signoff/pending; it is not a sign-off.

## Layout of the repository

- xschem/: the leaf schematics, with each device's sizing reason beside it; build/xschem/ has their netlists.
- layout/: the input stage's Magic Tcl script and the script that draws its picture.
- spice/: the hand-written SPICE levels above the leaves.
- benches/: one ngspice deck per figure family; the trim bench is a command (benches/trim_bench.py).
- quarail/: product code: the production trim procedure (trim.py), the benches' measurements (measure.py), the
  noise table grouped by role (noise.py) and the layout rule script (layout_rules.py).
- tests/: unit tests; tests/cases/ holds their inputs, tests/faults/ the planted faults (patches).
- signoff/: the sign-off configurations (quarail.toml, kind models; qr_input.toml, kind analog), the locked
  limits (a copy, never edited) and the pending list.
- closing/: the corner-crossing configuration, run outside CI.
- doc/: design notes, failures, review table, crossings, and the layout picture.
