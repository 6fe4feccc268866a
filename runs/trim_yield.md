# Trim yield on the channel model

Result: **PASS**: 3000 of 3000 parts (100.00 %) keep the output common-mode shift within 60 mV over 1.14 to 1.32 V and 0 to 70 C after the production trim, at every process. The production procedure (the sparse search) picked the exhaustive search's code on 5923 of 6000 channels (98.72 %), and the exhaustive search's codes keep 3000 parts.

Made by `make trim-yield TRIM_YIELD_PARTS=1000 TRIM_YIELD_SEED=2026 SIGNOFF_JOBS=2`; 1000 parts a process, seed 2026.
The model's equations were evaluated in Python (quarail.model_fit.outputs, equal to the compiled
model/quarail.va in tests/test_model_fit.py) with the fits that the model bench made at each corner of
model/trim_yield.toml (qr_input extracted, the other leaves schematic). Each part has two channels with
their own draws: residual offset sigma 5 mV, residual slope a code sigma 1.6 %, from the trim bench's 60 mismatch samples in the sign-off run of the time the study was written (commit f168885). Each channel is trimmed twice: by the production procedure (10 VICM steps, codes 8 and 12 and the predicted best) and by the exhaustive search (every code on 41 steps).

## 1. Yield by process

The worst shift of a part is the larger of its two channels' over the five points of its process, at the codes of the production procedure. The parts that the exhaustive search's codes keep, and those that the production procedure loses or gains against it, stand beside them.

| process | parts | held | yield | median worst shift | 99th percentile | largest | trim failures | held, exhaustive | lost | gained |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 1000 | 100.00 % | 20.8 mV | 23.0 mV | 23.5 mV | none | 1000 | 0 | 0 |
| ss | 1000 | 1000 | 100.00 % | 20.4 mV | 25.4 mV | 25.8 mV | none | 1000 | 0 | 0 |
| ff | 1000 | 1000 | 100.00 % | 21.3 mV | 24.0 mV | 25.0 mV | none | 1000 | 0 | 0 |

## 2. Agreement with the exhaustive search

The channels on which the two procedures pick the same code, the readings that the production procedure took, and the shift at the trim point (27 C, 1.2 V, 41 steps) that a different pick added are given in the following table.

| process | channels | same code | agreement | differ | readings, median | readings, largest | added shift, largest |
|---|---|---|---|---|---|---|---|
| tt | 2000 | 1969 | 98.45 % | 1 code: 31 | 30 | 30 | +0.3 mV |
| ss | 2000 | 2000 | 100.00 % | none | 20 | 30 | none |
| ff | 2000 | 1954 | 97.70 % | 1 code: 46 | 30 | 30 | +0.5 mV |

## 3. Codes chosen

The codes that each procedure chose, over both channels, are given in the following table.

| process | procedure | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | code 8 | code 9 | code 10 | code 11 | code 12 | code 13 | code 14 | code 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | production | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 607 | 1366 | 25 | 0 | 0 | 0 | 0 | 0 |
| tt | exhaustive | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 578 | 1393 | 27 | 0 | 0 | 0 | 0 | 0 |
| ss | production | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 1791 | 189 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss | exhaustive | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 1791 | 189 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff | production | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 156 | 1305 | 529 | 9 | 0 | 0 | 0 |
| ff | exhaustive | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 141 | 1290 | 560 | 8 | 0 | 0 | 0 |

## 4. Nominal parts against the transistors

A part without mismatch, channel 0, trimmed by the production procedure, is given in the following table, beside the trim bench on the transistors (the CI sign-off run on commit e50374f) at the process's sign-off corner.

| process | code | code, exhaustive | shift trim | shift low_cold | shift low_hot | shift high_cold | shift high_hot | trim bench, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | 9 | 12.6 mV | 14.4 mV | 16.8 mV | 19.6 mV | 16.4 mV | code 9, 13.4 mV at typical |
| ss | 8 | 8 | 15.5 mV | 16.7 mV | 18.6 mV | 15.8 mV | 17.5 mV | code 8, 18.0 mV at slow_cold |
| ff | 10 | 10 | 11.5 mV | 10.5 mV | 21.2 mV | 13.8 mV | 19.6 mV | code 10, 20.0 mV at fast_hot |

The shift at the trim point itself (27 C, 1.2 V) after the production trim spread as follows; the transistors' 30 samples at typical gave 12.3 to 17.5 mV in the CI sign-off run on commit e50374f.

| process | least | median | largest |
|---|---|---|---|
| tt | 11.3 mV | 13.5 mV | 15.6 mV |
| ss | 13.7 mV | 15.6 mV | 18.1 mV |
| ff | 8.8 mV | 11.3 mV | 13.8 mV |

## 5. Limits

The draws move the residual's offset and its slope a code; the residual's shape, which sets the shift left at the best code, is the nominal fit's in every part, and the trim units are drawn matched. The model's spread of the trimmed shift is therefore narrower than the transistors' (section 4), and its agreement between the procedures is an upper bound for parts whose units mismatch (tests/test_trim.py lists such misses).
