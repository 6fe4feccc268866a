# Quarail corner crossings

## 1. Runs

The three sign-off corners pair slow devices with low supply, cold and worst-case passives, and fast devices with
high supply, hot and best-case passives. The crossings below pair them the other ways that the specification's
ranges allow. Each block's shortest bench was run once at each crossing, outside CI, with every leaf extracted from
its layout:

    make crossings

which runs `signoff sim closing/crossings.toml gm_sweep tia_loop overload noise trim` and tia_loop again at
vid = -40 and +40 mV. gm_sweep serves qr_bias, qr_input and qr_fold; tia_loop and overload serve qr_opamp; the
trim bench is run at its nominal (no mismatch) point, where it runs the production search and also sweeps every
code.

The figures below come from `make crossings` on commit 2cf0656, with every leaf drawn, extracted and its units
merged (`make extracted`) and the DC and AC decks setting rshunt = 1e11 themselves, as in the sign-off run: 3 min
19 s of wall time on 6 cores and 12.1 CPU-minutes (user + sys). No operating point needed a transient there. The
run before every leaf was drawn (commit 179e3de, qr_input alone extracted) is quoted where a figure moved.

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
and the input common modes each bench uses; both channels picked the same code, and the exhaustive search
agreed at every crossing).

| crossing   | gm_dev_pct (<= 20 %) | pm_deg, vid 0 (>= 55) | pm_deg, vid +-40 mV (>= 55) | foldback_mv (<= 1) | vn_uvrms (<= 6) | cm_shift_mv, nominal (<= 60) | code | readings a channel |
|------------|------|-------|-------|--------|------|-------|----|----|
| ss_hot     | 5.12 | 64.29 | 67.16 | 0.0220 | 4.11 | 19.38 | 8  | 20 |
| ff_cold    | 4.71 | 64.77 | 67.23 | 0.313  | 3.28 | 14.15 | 10 | 30 |
| ff_hot_low | 5.17 | 62.35 | 63.66 | 0      | 3.95 | 21.75 | 10 | 30 |
| ff_res_wcs | 6.01 | 69.02 | 70.21 | 0      | 3.82 | 33.59 | 10 | 30 |
| ss_res_bcs | 5.37 | 58.29 | 63.55 | 0.0623 | 3.59 | 10.88 | 8  | 20 |

Every block works at every crossing, and every row holds. The least margins: phase margin 58.3 deg at ss_res_bcs
(3.3 deg over the row; 59.8 deg with the op-amp as a schematic, whose extracted wiring, 73 fF on INM and 162 fF
on X, takes 1 to 2 deg at every corner), and foldback 0.31 mV at ff_cold (VID well into overload). No crossing is therefore added
as a row of signoff/quarail.toml. The nominal CMRR (149 to 156 dB) is limited only by the extracted layout's
asymmetry; the mismatch rows are judged at the sign-off corners. The stretch row noise_4 (4 uV) is missed at
ss_hot (4.11 uV) and met at the other crossings (ff_hot_low 3.95 uV, against 4.37 uV before the larger fold
cascodes). The largest shift after trim, 33.6 mV at ff_res_wcs, comes from the worst-case rhigh with the fast
devices' wider hand-overs; it keeps 26 mV of margin before mismatch.

## 3. Headroom of the review items R3 and R5

gm_sweep prints the input devices' drain-source voltages at the ends of the range (R3) and each tail's margin
over its knee at the CMRR test points (R5), given in the following table.

| crossing   | N inputs Vds at VDD - 0.1 V (V) | P inputs Vsd at 0.1 V (V) | 4 UT (V) | N tail margin at 0.3 V (mV) | P tail margin at VDD - 0.3 V (mV) |
|------------|-------|-------|-------|----|-----|
| ss_hot     | 0.148 | 0.157 | 0.118 | 93 | 72  |
| ff_cold    | 0.209 | 0.145 | 0.094 | 227| 210 |
| ff_hot_low | 0.121 | 0.121 | 0.118 | 167| 169 |
| ff_res_wcs | 0.133 | 0.119 | 0.118 | 242| 249 |
| ss_res_bcs | 0.223 | 0.177 | 0.094 | 77 | 37  |

R3: the input devices keep at least 4 UT of Vds at the ends of the range at every crossing, but with the
larger bottom cascode of the fold the P inputs at VICM = 0.1 V have only 0.5 mV to spare at ff_res_wcs (0.1187 V
against 0.1183 V) and 2.9 mV at ff_hot_low; Gm falls little there (gm_dev_pct 6.01 % and 5.17 %). R5: at
ss_res_bcs the P tail keeps 37 mV over its knee at VDD - 0.3 V, and the N tail 77 mV at 0.3 V; the shift after
trim is 10.9 mV there, and CMRR in 30 mismatch samples at slow_cold is given in the README. Both items are closed
by these measurements (doc/design_review.rst).

## 4. Offset-step DAC at the crossings

qr_step's leaf bench (benches/step_dac.sp: qr_step extracted, fed from qr_input and qr_bias and loaded by qr_fold
and the TIAs, the transfer built from code 0 and each leg and checked at codes 31 and 63) was run once at each
crossing without mismatch, `signoff sim closing/step_crossings.toml step` on commit 71053ad. The results are given
in the following table.

| crossing   | LSB (nA) | LSB at the input (uV) | range (mV) | worst INL, codes 16-48 (LSB) | worst DNL (LSB) | code 32 (nA) |
|------------|------|-------|-------|-------|-------|--------|
| ss_hot     | 2.61 | 52.3  | 1.62  | 0.033 | 0.066 | -0.093 |
| ff_cold    | 2.64 | 43.5  | 1.34  | 0.158 | 0.311 | 0.447  |
| ff_hot_low | 2.53 | 49.5  | 1.52  | 0.227 | 0.453 | 0.616  |
| ff_res_wcs | 2.58 | 49.7  | 1.53  | 0.229 | 0.457 | 0.634  |
| ss_res_bcs | 2.60 | 41.9  | 1.30  | 0.027 | 0.055 | -0.073 |

The DAC works at every crossing, with |INL| at most 0.23 LSB against 0.5. The INL grows with the fast devices'
gate leakage, which the ladder's lower rungs draw from RN (about 1 nA), and shows as the current left at code 32.
The LSB and range at the input follow the pairs' Gm, as the correction must; the rows on them are judged at 27 C,
where the trim runs. No crossing is added as a row.
