# Trim yield on the channel model

Result: **PASS on tt, ff only, ss not run**: 2000 of 2000 parts (100.00 %) keep the output common-mode shift within 60 mV over 1.14 to 1.32 V and 0 to 70 C after the production trim, for the tt and ff processes. The ss process was not run: its model fits were not made (section 3).

Made by `signoff sim model/trim_yield.toml model --corner tt_trim,tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot,ff_trim,ff_low_cold,ff_low_hot,ff_high_cold,ff_high_hot --out build/trim_yield_tf, then build/venv/bin/python model/trim_yield.py build/trim_yield_tf/spec/model --processes tt ff --parts 1000 --seed 2026`; 1000 parts a process, seed 2026.
The model's equations were evaluated in Python (quarail.model_fit.outputs, equal to the compiled
model/quarail.va in tests/test_model_fit.py) with the fits that the model bench made at each corner of
model/trim_yield.toml (qr_input extracted, the other leaves schematic). Each part has two channels with
their own draws: residual offset sigma 5 mV, residual slope a code sigma 1.6 %, from the trim bench's 60 mismatch samples in the sign-off run.

## 1. Yield by process

The worst shift of a part is the larger of its two channels' over the five points of its process.

| process | parts | held | yield | median worst shift | 99th percentile | largest | trim failures |
|---|---|---|---|---|---|---|---|
| tt | 1000 | 1000 | 100.00 % | 21.0 mV | 23.4 mV | 23.8 mV | none |
| ff | 1000 | 1000 | 100.00 % | 21.2 mV | 23.6 mV | 24.0 mV | none |

The codes that the procedure chose, over both channels, are given in the following table.

| process | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | code 8 | code 9 | code 10 | code 11 | code 12 | code 13 | code 14 | code 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 684 | 1293 | 20 | 0 | 0 | 0 | 0 | 0 |
| ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 196 | 1385 | 412 | 6 | 0 | 0 | 0 |

## 2. Nominal parts against the transistors

A part without mismatch, channel 0, is given in the following table, beside the trim bench on the transistors (sign-off run) at the process's sign-off corner.

| process | code | shift trim | shift low_cold | shift low_hot | shift high_cold | shift high_hot | trim bench, transistors |
|---|---|---|---|---|---|---|---|
| tt | 9 | 13.3 mV | 15.3 mV | 16.9 mV | 20.5 mV | 16.5 mV | code 9, 13.5 mV at typical |
| ff | 10 | 11.6 mV | 11.8 mV | 20.0 mV | 15.2 mV | 18.4 mV | code 10, 20.0 mV at fast_hot |

The shift at the trim point itself (27 C, 1.2 V) after trim spread as follows; the transistors' 30 samples at typical gave 12.5 to 18.1 mV.

| process | least | median | largest |
|---|---|---|---|
| tt | 11.6 mV | 13.8 mV | 16.1 mV |
| ff | 9.3 mV | 11.7 mV | 14.0 mV |

## 3. Not run

The ss process was not run: its five fits were not made. At slow devices the model bench's DC sweeps of the two-channel macro converge slowly and stop above VICM = 0.9 V (doc/failures.md).

## 4. Limits

The draws move the residual's offset and its slope a code; the residual's shape, which sets the shift left at the best code, is the nominal fit's in every part. The model's spread of the trimmed shift is therefore narrower than the transistors' (section 2).
