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

The crossings below were run on the one-channel macro, before the second channel, and have not been run again on
the two-channel macro. The second channel adds no new block, but its DC sweeps at slow devices needed rshunt on
every node (doc/failures.md, R13 in doc/design_review.rst); closing/crossings.toml now carries the same rshunt,
and the crossings with slow devices (ss_hot, ss_res_bcs) are the ones to run again first.

The crossings are listed in the following table.

| crossing   | process | VDD (V) | temperature (C) | resistors, capacitors |
|------------|---------|---------|-----------------|-----------------------|
| ss_hot     | ss      | 1.14    | 70              | wcs                   |
| ff_cold    | ff      | 1.32    | 0               | bcs                   |
| ff_hot_low | ff      | 1.14    | 70              | bcs                   |
| ff_res_wcs | ff      | 1.32    | 70              | wcs                   |
| ss_res_bcs | ss      | 1.14    | 0               | bcs                   |

## 2. Results against the rows

The figures of the rows at each crossing are given in the following table (worst over both TIAs and the input
common modes each bench uses).

| crossing   | gm_dev_pct (<= 20 %) | pm_deg, vid 0 (>= 55) | pm_deg, vid +-40 mV (>= 55) | foldback_mv (<= 1) | vn_uvrms (<= 6) | cm_shift_mv, nominal (<= 60) | code |
|------------|------|------|------|---------|------|-------|----|
| ss_hot     | 5.78 | 69.98 | 71.99 | 0.0003 | 4.04 | 19.39 | 8  |
| ff_cold    | 5.33 | 69.76 | 70.91 | 0.0325 | 3.28 | 14.17 | 10 |
| ff_hot_low | 9.17 | 66.72 | 67.77 | 0.0005 | 4.08 | 21.56 | 10 |
| ff_res_wcs | 8.61 | 73.84 | 74.78 | 0.0051 | 3.83 | 33.47 | 10 |
| ss_res_bcs | 5.86 | 64.33 | 66.96 | 0.0010 | 3.53 | 10.82 | 8  |

Every block works at every crossing, and every row holds with margin, so no crossing is added as a row of
signoff/quarail.toml. The nominal CMRR (148 to 166 dB) is limited only by the extracted layout's asymmetry; the
mismatch rows are judged at the sign-off corners. The stretch row noise_4 (4 uV) is missed at ss_hot (4.04 uV)
and ff_hot_low (4.08 uV), as at fast_hot. The largest shift after trim, 33.5 mV at ff_res_wcs, comes from the
worst-case rhigh (Rf 202 kOhm, against 121 kOhm at ff_hot_low) with the fast devices' wider hand-overs; it keeps 26 mV of margin before
mismatch.

## 3. Headroom of the review items R3 and R5

gm_sweep prints the input devices' drain-source voltages at the ends of the range (R3) and each tail's margin
over its knee at the CMRR test points (R5), given in the following table.

| crossing   | N inputs Vds at VDD - 0.1 V (V) | P inputs Vsd at 0.1 V (V) | 4 UT (V) | N tail margin at 0.3 V (mV) | P tail margin at VDD - 0.3 V (mV) |
|------------|-------|-------|-------|----|-----|
| ss_hot     | 0.135 | 0.160 | 0.118 | 93 | 72  |
| ff_cold    | 0.199 | 0.141 | 0.094 | 227| 211 |
| ff_hot_low | 0.109 | 0.111 | 0.118 | 167| 169 |
| ff_res_wcs | 0.120 | 0.107 | 0.118 | 242| 249 |
| ss_res_bcs | 0.213 | 0.188 | 0.094 | 79 | 36  |

R3: at the fast, hot crossings both pairs have slightly less than 4 UT of Vds at the ends of the range, as at
fast_hot. The cost is a fall of Gm at the two end points of 6 to 8 % against the flat top (ff_hot_low: 42.9 and
42.0 uS against 45.4 uS), and gm_flat holds at 9.2 % against 20 %; main_track holds at every sign-off corner.
R5: at ss_res_bcs the P tail keeps 36 mV over its knee at VDD - 0.3 V, as at slow_cold; the shift after trim is
10.8 mV there, and CMRR in 30 mismatch samples at slow_cold is given in the README. The inactive pair's share
that gm_sweep estimates at ss_res_bcs, VDD - 0.3 V, is void: one of its operating points was found only by a
transient (doc/failures.md). Both items are closed by these measurements (doc/design_review.rst).
