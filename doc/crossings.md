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

The figures below come from `make crossings` on commit fb878de (the two-channel macro; the DC and AC decks set
rshunt = 1e11 themselves, as in the sign-off run): 12 min of wall time and 67.6 CPU-minutes on 8 cores. No
operating point needed a transient there.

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
| ss_hot     | 5.79 | 69.95 | 71.91 | 0.0010 | 4.04 | 19.63 | 8  |
| ff_cold    | 5.39 | 69.66 | 70.81 | 0.0286 | 3.27 | 13.96 | 10 |
| ff_hot_low | 9.96 | 66.64 | 67.63 | 0      | 4.07 | 21.91 | 10 |
| ff_res_wcs | 8.94 | 73.75 | 74.59 | 3.75 (missed) | 3.82 | 34.06 | 10 |
| ss_res_bcs | 5.84 | 64.32 | 66.91 | 0.0017 | 3.53 | 11.17 | 8  |

Every block works at every crossing, and every row but foldback holds with margin. foldback is missed at
ff_res_wcs: 3.74 and 3.75 mV (channels 0 and 1) at VICM = VDD/2, the same dip in deep overload as at fast_hot
(R16 in doc/design_review.rst, doc/failures.md). It is the same differential current, about 18.5 nA, through the
worst-case rhigh (Rf 202 kOhm against 121 kOhm at fast_hot): 2.24 mV / 121 kOhm and 3.75 mV / 202 kOhm. The case
is not mended, and ff_res_wcs is not added as a corner of signoff/quarail.toml: the foldback row already fails
at fast_hot and is on signoff/pending (with this crossing's figure), and the corner would add every bench's runs
to a sign-off run that is already over its CPU aim. ff_res_wcs goes into the configuration with the fix of R16.

The nominal CMRR (148 to 156 dB) is limited only by the extracted layout's asymmetry; the mismatch rows are
judged at the sign-off corners. The stretch row noise_4 (4 uV) is missed at ss_hot (4.04 uV) and ff_hot_low
(4.07 uV), as at fast_hot. The largest shift after trim, 34.1 mV at ff_res_wcs, comes from the worst-case rhigh
(Rf 202 kOhm, against 121 kOhm at ff_hot_low) with the fast devices' wider hand-overs; it keeps 26 mV of margin
before mismatch.

## 3. Headroom of the review items R3 and R5

gm_sweep prints the input devices' drain-source voltages at the ends of the range (R3) and each tail's margin
over its knee at the CMRR test points (R5), given in the following table.

| crossing   | N inputs Vds at VDD - 0.1 V (V) | P inputs Vsd at 0.1 V (V) | 4 UT (V) | N tail margin at 0.3 V (mV) | P tail margin at VDD - 0.3 V (mV) |
|------------|-------|-------|-------|----|-----|
| ss_hot     | 0.134 | 0.159 | 0.118 | 93 | 73  |
| ff_cold    | 0.198 | 0.141 | 0.094 | 227| 211 |
| ff_hot_low | 0.107 | 0.111 | 0.118 | 167| 169 |
| ff_res_wcs | 0.118 | 0.107 | 0.118 | 242| 249 |
| ss_res_bcs | 0.212 | 0.187 | 0.094 | 70 | 46  |

R3: at the fast, hot crossings both pairs have slightly less than 4 UT of Vds at the ends of the range, as at
fast_hot. The cost is a fall of Gm at the two end points (ff_hot_low: 42.7 and 41.6 uS against a mean of 46.2
uS), and gm_flat holds at 10.0 % against 20 %; main_track holds at every sign-off corner. R5: at ss_res_bcs the
P tail keeps 46 mV over its knee at VDD - 0.3 V, and the N tail 70 mV at 0.3 V; the shift after trim is 11.2 mV
there, and CMRR in 30 mismatch samples at slow_cold is given in the README. gm_sweep estimates that the inactive
pair carries 0.32 % (N, at 0.3 V) and 0.08 % (P, at VDD - 0.3 V) of its tail there. Both items are closed by
these measurements (doc/design_review.rst).
