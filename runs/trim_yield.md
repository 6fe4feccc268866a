# Trim yield on the channel model

Result: **PASS**: 3000 of 3000 parts (100.00 %) keep the output common-mode shift within 60 mV over 1.14 to 1.32 V and 0 to 70 C after the production trim, at every process. The production procedure (the sparse search) picked the exhaustive search's code on 5915 of 6000 channels (98.58 %), and the exhaustive search's codes keep 3000 parts.

Hand-over after the step trim: **FAIL**: 2979 of 3000 parts (99.30 %) keep the peak-to-peak of (VOUTP - VOUTN) / G within 120 uV and the hand-over CMRR at or above 66 dB over VICM 0.3 V to VDD - 0.3 V at all five points; 2979 parts hold these and the CM shift together (section 2).

Made by `make trim-yield TRIM_YIELD_PARTS=1000 TRIM_YIELD_SEED=2026 SIGNOFF_JOBS=3`; 1000 parts a process, seed 2026.
The model's equations were evaluated in Python (quarail.model_fit.outputs, equal to the compiled
model/quarail.va in tests/test_model_fit.py) with the fits that the model bench made at each corner of
model/trim_yield.toml (every leaf extracted). Each part has two channels with
their own draws: residual offset sigma 5 mV, residual slope a code sigma 1.6 %, from the trim bench's 60 mismatch samples in the sign-off run of the time the study was written (commit f168885). Each channel is trimmed twice: by the production procedure (10 VICM steps, codes 8 and 12 and the predicted best) and by the exhaustive search (every code on 41 steps).

The step between the pairs is added to each channel's input as wN (b + lstep n), with wN the N pair's share of the tail from the fit's hand-overs (vcn, wn, vcp, wp), b a draw of sigma 0.27 mV (the kit's threshold mismatch on the N and P pairs), n the DAC's differential current in codes with a draw of each bit's weight error (a unit's sigma 3 %, bit k holding 2^k units) and lstep each fit's own (the model bench's lstep_v at that point, about -46 uV a code at typical). The feedback resistors' mismatch (sigma 0.35 %) turns the trimmed output CM into a differential error that no step code removes. After the CM code, the production step trim (5 VICM steps, step codes 32 and 48, the predicted best and both neighbours) picks the step code at 27 C and 1.2 V; the figures are read over 10 mV steps at the five points, over the lower of the channel's gains at the span's ends, as the trim bench reads them.

## 1. Yield by process

The worst shift of a part is the larger of its two channels' over the five points of its process, at the codes of the production procedure. The parts that the exhaustive search's codes keep, and those that the production procedure loses or gains against it, stand beside them.

| process | parts | held | yield | median worst shift | 99th percentile | largest | trim failures | held, exhaustive | lost | gained |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 1000 | 100.00 % | 21.1 mV | 23.3 mV | 23.4 mV | none | 1000 | 0 | 0 |
| ss | 1000 | 1000 | 100.00 % | 21.7 mV | 24.6 mV | 24.8 mV | none | 1000 | 0 | 0 |
| ff | 1000 | 1000 | 100.00 % | 21.6 mV | 24.3 mV | 24.5 mV | none | 1000 | 0 | 0 |

## 2. Hand-over after the step trim

The worst peak-to-peak and the lowest hand-over CMRR of a part are taken over its two channels and the five points of its process; a part holds where both figures do. The step before the trim is the peak-to-peak at step code 32 at the trim point, of each channel.

| process | parts | held | yield | held with the CM shift | worst peak-to-peak, median | 99th percentile | largest | lowest CMRR, median | 1st percentile | least | lowest at | step trim failures | step codes | readings, largest | step before trim, median | largest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 993 | 99.30 % | 993 | 44.1 uV | 116.2 uV | 137.0 uV | 74.4 dB | 67.1 dB | 65.6 dB | low_cold 362, high_hot 297, low_hot 239, high_cold 102 | none | 10 to 51 | 20 | 180 uV | 1019 uV |
| ss | 1000 | 986 | 98.60 % | 986 | 50.0 uV | 126.9 uV | 178.6 uV | 73.6 dB | 66.6 dB | 63.9 dB | low_cold 400, high_hot 327, low_hot 249, high_cold 24 | none | 10 to 55 | 20 | 193 uV | 1065 uV |
| ff | 1000 | 1000 | 100.00 % | 1000 | 34.8 uV | 73.9 uV | 86.1 uV | 75.9 dB | 68.7 dB | 66.8 dB | low_cold 539, low_hot 386, high_cold 61, trim 11, high_hot 3 | none | 12 to 55 | 20 | 180 uV | 1079 uV |

## 3. Agreement with the exhaustive search

The channels on which the two procedures pick the same code, the readings that the production procedure took, and the shift at the trim point (27 C, 1.2 V, 41 steps) that a different pick added are given in the following table.

| process | channels | same code | agreement | differ | readings, median | readings, largest | added shift, largest |
|---|---|---|---|---|---|---|---|
| tt | 2000 | 1974 | 98.70 % | 1 code: 26 | 20 | 30 | +0.3 mV |
| ss | 2000 | 2000 | 100.00 % | none | 20 | 30 | none |
| ff | 2000 | 1941 | 97.05 % | 1 code: 59 | 30 | 30 | +0.4 mV |

## 4. Codes chosen

The codes that each procedure chose, over both channels, are given in the following table.

| process | procedure | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | code 8 | code 9 | code 10 | code 11 | code 12 | code 13 | code 14 | code 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | production | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 32 | 1496 | 472 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt | exhaustive | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27 | 1480 | 493 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss | production | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 677 | 1322 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss | exhaustive | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 677 | 1322 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff | production | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 11 | 546 | 1278 | 163 | 2 | 0 | 0 | 0 |
| ff | exhaustive | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 | 495 | 1324 | 169 | 2 | 0 | 0 | 0 |

## 5. Nominal parts against the transistors

A part without mismatch, channel 0, trimmed by the production procedure, is given in the following table, beside the trim bench on the transistors (the CI sign-off run on commit e50374f) at the process's sign-off corner.

| process | code | code, exhaustive | shift trim | shift low_cold | shift low_hot | shift high_cold | shift high_hot | trim bench, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 8 | 13.8 mV | 12.8 mV | 20.1 mV | 12.6 mV | 17.8 mV | code 9, 13.4 mV at typical |
| ss | 8 | 8 | 15.7 mV | 15.5 mV | 16.6 mV | 22.7 mV | 16.0 mV | code 8, 18.0 mV at slow_cold |
| ff | 10 | 10 | 10.8 mV | 14.1 mV | 18.2 mV | 17.8 mV | 16.5 mV | code 10, 20.0 mV at fast_hot |

The shift at the trim point itself (27 C, 1.2 V) after the production trim spread as follows; the transistors' 30 samples at typical gave 12.3 to 17.5 mV in the CI sign-off run on commit e50374f.

| process | least | median | largest |
|---|---|---|---|
| tt | 11.3 mV | 13.6 mV | 15.5 mV |
| ss | 13.1 mV | 15.6 mV | 18.0 mV |
| ff | 8.8 mV | 11.2 mV | 13.8 mV |

## 6. Limits

The draws move the residual's offset and its slope a code; the residual's shape, which sets the shift left at the best code, is the nominal fit's in every part, and the trim units are drawn matched. The model's spread of the trimmed shift is therefore narrower than the transistors' (section 5), and its agreement between the procedures is an upper bound for parts whose units mismatch (tests/test_trim.py lists such misses). The step follows wN exactly: the pairs' gm/Id curvature, about 4 % of the step and not linear in wN, is left out, as is the drift of b itself (the DAC's own change with temperature and supply is in each point's fitted lstep).
