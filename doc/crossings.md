# Quarail corner crossings

## 1. Runs

The three sign-off corners pair slow devices with low supply, cold and worst-case passives, and fast devices with
high supply, hot and best-case passives. The crossings below pair them the other ways that the specification's
ranges allow. Each block's shortest bench was run once at each crossing, outside CI, with qr_input extracted from
its layout and every other block as its schematic:

    make crossings

which runs `signoff sim closing/crossings.toml gm_sweep tia_loop overload noise trim` and tia_loop again at
vid = -40 and +40 mV. gm_sweep serves qr_bias, qr_input and qr_fold; tia_loop and overload serve qr_opamp; the
trim bench is run at its nominal (no mismatch) point.

The figures below come from `make crossings` on commit 0fb4342 (the two-channel macro with the op-amp's 400 um2
input pair and the 3.5 uA fold; the DC and AC decks set rshunt = 1e11 themselves, as in the sign-off run): 21 min
of wall time (beside a sign-off run) and 73.0 CPU-minutes. No operating point needed a transient there. Runs on
the earlier circuits (fb878de: 3 uA fold, 200 um2 pair) read foldback 3.75 mV at ff_res_wcs; that is R16, which
the 3.5 uA fold answers.

The crossings are listed in the following table.

| crossing   | process | VDD (V) | temperature (C) | resistors, capacitors |
|------------|---------|---------|-----------------|-----------------------|
| ss_hot     | ss      | 1.14    | 70              | wcs                   |
| ff_cold    | ff      | 1.32    | 0               | bcs                   |
| ff_hot_low | ff      | 1.14    | 70              | bcs                   |
| ff_res_wcs | ff      | 1.32    | 70              | wcs                   |
| ss_res_bcs | ss      | 1.14    | 0               | bcs                   |

## 2. Results against the rows

The figures of the rows at each crossing are given in the following table (worst over both channels, their TIAs
and the input common modes each bench uses; both channels picked the same code).

| crossing   | gm_dev_pct (<= 20 %) | pm_deg, vid 0 (>= 55) | pm_deg, vid +-40 mV (>= 55) | foldback_mv (<= 1) | vn_uvrms (<= 6) | cm_shift_mv, nominal (<= 60) | code |
|------------|------|-------|-------|--------|------|-------|----|
| ss_hot     | 5.07 | 66.33 | 68.46 | 0.0108 | 4.15 | 19.45 | 8  |
| ff_cold    | 4.79 | 66.26 | 68.42 | 0.445  | 3.47 | 13.85 | 10 |
| ff_hot_low | 4.58 | 63.76 | 64.99 | 0      | 4.37 | 21.18 | 10 |
| ff_res_wcs | 4.70 | 70.36 | 71.56 | 0      | 4.14 | 32.93 | 10 |
| ss_res_bcs | 5.30 | 60.65 | 64.77 | 0      | 3.61 | 11.08 | 8  |

Every block works at every crossing, and every row holds. The least margins: phase margin 60.6 deg at ss_res_bcs
(5.6 deg over the row), and foldback 0.445 mV at ff_cold (VID well into overload, half the row). No crossing is
therefore added as a row of signoff/quarail.toml. The nominal CMRR (147 to 157 dB) is limited only by the
extracted layout's asymmetry; the mismatch rows are judged at the sign-off corners. The stretch row noise_4 (4
uV) is missed at ss_hot (4.15 uV), ff_hot_low (4.37 uV) and ff_res_wcs (4.14 uV), as at fast_hot. The largest
shift after trim, 32.9 mV at ff_res_wcs, comes from the worst-case rhigh (Rf 202 kOhm, against 121 kOhm at
ff_hot_low) with the fast devices' wider hand-overs; it keeps 27 mV of margin before mismatch.

## 3. Headroom of the review items R3 and R5

gm_sweep prints the input devices' drain-source voltages at the ends of the range (R3) and each tail's margin
over its knee at the CMRR test points (R5), given in the following table.

| crossing   | N inputs Vds at VDD - 0.1 V (V) | P inputs Vsd at 0.1 V (V) | 4 UT (V) | N tail margin at 0.3 V (mV) | P tail margin at VDD - 0.3 V (mV) |
|------------|-------|-------|-------|----|-----|
| ss_hot     | 0.152 | 0.176 | 0.118 | 93 | 73  |
| ff_cold    | 0.213 | 0.156 | 0.094 | 227| 211 |
| ff_hot_low | 0.125 | 0.127 | 0.118 | 167| 169 |
| ff_res_wcs | 0.137 | 0.124 | 0.118 | 242| 249 |
| ss_res_bcs | 0.227 | 0.201 | 0.094 | 70 | 46  |

R3: with the 3.5 uA fold the input devices keep more than 4 UT of Vds at the ends of the range at every
crossing (0.124 V at least, against 0.118 V), and Gm falls less there (ff_hot_low: gm_dev_pct 4.58 %, mean 45.8
uS, against 9.96 % with the 3 uA fold). R5: at ss_res_bcs the P tail keeps 46 mV over its knee at VDD - 0.3 V,
and the N tail 70 mV at 0.3 V; the shift after trim is 11.1 mV there, and CMRR in 30 mismatch samples at
slow_cold is given in the README. gm_sweep estimates that the inactive pair carries 0.33 % (N, at 0.3 V) and
0.07 % (P, at VDD - 0.3 V) of its tail there. Both items are closed by these measurements
(doc/design_review.rst).
