# Trim yield on the channel model

Result: **PASS**: 3000 of 3000 parts (100.00 %) keep the output common-mode shift within 60 mV over 1.14 to 1.32 V and 0 to 70 C after the production trim, at every process.

Made by `make trim-yield TRIM_YIELD_PARTS=1000 TRIM_YIELD_SEED=2026`; 1000 parts a process, seed 2026.
The model's equations were evaluated in Python (quarail.model_fit.outputs, equal to the compiled
model/quarail.va in tests/test_model_fit.py) with the fits that the model bench made at each corner of
model/trim_yield.toml (qr_input extracted, the other leaves schematic). Each part has two channels with
their own draws: residual offset sigma 5 mV, residual slope a code sigma 1.6 %, from the trim bench's 60 mismatch samples in the sign-off run.

## 1. Yield by process

The worst shift of a part is the larger of its two channels' over the five points of its process.

| process | parts | held | yield | median worst shift | 99th percentile | largest | trim failures |
|---|---|---|---|---|---|---|---|
| tt | 1000 | 1000 | 100.00 % | 20.9 mV | 23.1 mV | 23.7 mV | none |
| ss | 1000 | 1000 | 100.00 % | 20.6 mV | 25.4 mV | 25.8 mV | none |
| ff | 1000 | 1000 | 100.00 % | 21.3 mV | 23.8 mV | 24.7 mV | none |

The codes that the procedure chose, over both channels, are given in the following table.

| process | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | code 8 | code 9 | code 10 | code 11 | code 12 | code 13 | code 14 | code 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 501 | 1467 | 31 | 0 | 0 | 0 | 0 | 0 |
| ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 14 | 1763 | 223 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 125 | 1245 | 616 | 13 | 0 | 0 | 0 |

## 2. Nominal parts against the transistors

A part without mismatch, channel 0, is given in the following table, beside the trim bench on the transistors (sign-off run) at the process's sign-off corner.

| process | code | shift trim | shift low_cold | shift low_hot | shift high_cold | shift high_hot | trim bench, transistors |
|---|---|---|---|---|---|---|---|
| tt | 9 | 12.8 mV | 14.2 mV | 17.1 mV | 19.3 mV | 16.7 mV | code 9, 13.5 mV at typical |
| ss | 8 | 15.8 mV | 17.2 mV | 18.9 mV | 16.2 mV | 17.8 mV | code 8, 18.1 mV at slow_cold |
| ff | 10 | 11.8 mV | 10.5 mV | 21.5 mV | 13.7 mV | 19.9 mV | code 10, 20.0 mV at fast_hot |

The shift at the trim point itself (27 C, 1.2 V) after trim spread as follows; the transistors' 30 samples at typical gave 12.5 to 18.1 mV.

| process | least | median | largest |
|---|---|---|---|
| tt | 11.4 mV | 13.7 mV | 15.8 mV |
| ss | 13.9 mV | 15.8 mV | 18.2 mV |
| ff | 9.2 mV | 11.6 mV | 14.1 mV |

## 4. Limits

The draws move the residual's offset and its slope a code; the residual's shape, which sets the shift left at the best code, is the nominal fit's in every part. The model's spread of the trimmed shift is therefore narrower than the transistors' (section 2).
