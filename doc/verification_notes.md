# Quarail verification notes

## 1. Production trim

Each channel is trimmed once, at 27 C and 1.2 V. The tester (or the trim bench, in simulation) sets a 4-bit code,
steps VICM from 0.1 to 1.1 V in 41 steps of 25 mV, through both hand-overs, and reads VOUTP and VOUTN at each
step. The procedure in quarail.trim takes these readings through a reader, a function that returns one VICM sweep
of (vicm, voutp, voutn) readings for a given code. It chooses the code from 0 to 15 whose sweep moves the output
common mode (VOUTP + VOUTN) / 2 least, the shift being its maximum minus its minimum over the sweep. Codes with
equal shifts are resolved towards the reset code 8.

The signed residual of a sweep is the mean output common mode over the top quarter of the VICM span minus that over
the bottom quarter. It is linear in the code. The code scales the compensation ratio to 0.5 x (1 + t) with
t = (code - 8) x 2 %, so the trim covers -16 % to +14 %. One code step moves the ratio by 0.01 against the 8 uA
span of I_P - I_N, which is 80 nA, or -16 mV at the output with Rf = 200 kOhm. A higher code gives more
compensation and less of the uncompensated rise of the output common mode from the P-only to the N-only end. The
shift is therefore a convex function of the code.

Two searches are provided. The exhaustive search reads all 16 codes. The linear search reads codes 4, 8 and 12,
predicts the zero of the residual and walks from there to the least shift, which takes about 6 sweeps and chooses
the same code as the exhaustive search because the shift is convex in the code. Mismatched trim units can bend
the residual away from a line, and the shift then need not be convex. When a residual that was read lies more than
half a code from the fitted line, the linear search reads every code. On a nominal run the trim bench runs both
searches and fails the run if they disagree. A mismatch sample runs the linear search alone.

The limits the procedure applies are listed in the following table.

| limit | value | use |
|---|---|---|
| output window | VREF +- 0.4 V | every reading, VREF = VDD / 2 (+-2 uA through Rf) |
| expected residual slope | -16 mV a code | the fitted slope must lie within 0.5 to 2 times it |
| linearity | 0.5 code | residual bend that makes the linear search read every code |
| stale run | 5 readings | identical readings in a row within one sweep |
| VICM tolerance | 2 mV | a reading's VICM against its planned step |
| production guard | 45 mV | best shift at 27 C, leaving room for drift under the 60 mV limit |

A reading that is missing, non-finite or garbled raises ReadingError. The measurement is then invalid and no
verdict is given on the part. A part that fails is given no code, and the exceptions in the following table say
why.

| exception | the part fails when |
|---|---|
| OutputOutOfRange | an output lies outside the window (clipped, or stuck at a rail) |
| DeadResponse | a sweep reads the same outputs at every step, or the residual's slope against the code is flat, of the wrong sign or far from the expected slope |
| StaleReading | a run of identical readings appears within a sweep, or two codes give the same sweep |
| OptimumOutOfRange | the best code is 0 or 15 and its shift is above the guard, so the optimum lies past the trim range |
| ShiftAboveGuard | the best shift exceeds the production guard |

StaleReading is a kind of DeadResponse, and all five are kinds of PartFailed.

## 2. Measurements

The benches and the trim compute their figures with quarail.measure. Every function raises MeasureError on a
missing, non-finite or garbled value rather than returning a number made from it. The figures are defined in the
following table.

| function | figure |
|---|---|
| gm_spread_pct(gm) | largest deviation of the transconductance from its mean over the VICM sweep, in % of the mean |
| output_cm(voutp, voutn) | output common mode (VOUTP + VOUTN) / 2 at each step |
| cm_shift(voutp, voutn) | shift of the output common mode, maximum minus minimum over the sweep |
| cmrr_db(a_dm, a_cm) | 20 log10 of the differential over the common-mode AC gain of VOUTP - VOUTN, in dB |
| worst(values, limit) | the largest value of a figure with a maximum, the smallest of one with a minimum |

A common-mode gain of zero, or one below 1e-10 of the differential gain, occurs in a nominal run without mismatch.
CMRR is then reported as 200 dB and marked as capped. A differential gain of zero is a dead channel and raises.

## 3. Noise contributions

The noise bench's post-processing (quarail.noise) groups the integrated input-referred noise of every device by
its role in the channel. Devices are classified by their connections, not by their instance names, so the table
still closes when a block is drawn and its extracted devices carry the extractor's names. A device whose role
cannot be told from its nets is listed as unresolved and is never dropped, and the noise that the groups leave of
the total is printed as a remainder.

## 4. Layout of the input stage

The input stage is drawn by layout/qr_input.tcl in Magic. Every device is drawn finger by finger from the kit's
generator, one finger a cell, in rows. Each row has a channel below it for drains and sources and a channel above
it for the gates and the guard-ring tie. Metal2 runs from each terminal to a Metal3 track of its net, and a net
used in more than one channel is carried on a Metal4 trunk west of the rows. A row holds segments, each on its own
well (VSS for the substrate, else its n-well net).

## 5. Unit tests

The product code is covered by the unit tests in tests/, which run in CI (`make pytest`). They are listed in the
following table.

| test file | covers |
|---|---|
| tests/test_trim.py | the trim on synthetic parts (tests/cases/synthetic.py) and on tables of readings, both searches, ties, and every failure |
| tests/test_measure.py | known answers of each figure, the worst value picked in both orders, and bad input |
| tests/test_noise.py | netlist flattening, roles by nets, the table's closure and the raw-file reader |
| tests/test_layout_rules.py | LU.b and wide-metal spacing on drawn shapes, the kit's layer numbers and rule values, and layouts that must fail |
