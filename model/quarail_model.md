# Quarail channel model (model/quarail.va)

## 1. Model

quarail_channel is a continuous-time Verilog-A model of one Quarail channel for OpenVAF and ngspice (OSDI). It
describes the channel by its differential transconductance against the input common mode, the residual output
common-mode current left after compensation as a function of the trim code, and the two transimpedance stages.
Its parameters are fitted at each corner from transistor sweeps by benches/model_bench.py (quarail/model_fit.py),
and its defaults are the fit of channel 0 at the typical corner. The model is checked against the transistors by
the model_gm row: its Gm must lie within 5 % of the transistors' at every point of the common-mode sweep.

With VICM = (V(inp) + V(inn)) / 2 and VID = V(inp) - V(inn), all voltages taken from vss:

| quantity | equation |
|---|---|
| pairs conducting | aN = L((VICM - vcn) / wn), aP = L((vcp - VICM) / wp), L the logistic |
| pair currents, in base tails | iN = aN (2 - aP), iP = aP (2 - aN): the active pair doubled |
| a pair's Gm against its current | g(i) = i (1 + comp) / (1 + comp i) |
| Gm | gn g(iN) + gp g(iP) - flo exp((0.1 - VICM) / wlo) - fhi exp((VICM - VDD + 0.1) / whi) |
| trim code | sum of 2^k L((V(tk) - VDD / 2) / vbit), t0 the LSB |
| residual CM current | sum over B = 1, VICM - VDD/2, rN, rP, rN (1 - rN), rP (1 - rP) of (c + d (code - 8)) B |
| outputs | VOUTP, VOUTN = VREF + Rf (+-Gm VID / 2 + I_cm), clamped smoothly to vhead from each rail |
| supply | idd from vdd to vss; the inputs, trim pins and vref draw no current |

rN and rP are logistic hand-overs of the residual's own (rcn, rwn, rcp, rwp). The compression comp is held
between weak inversion (0) and the square law (0.71), and the end falls flo and fhi are never negative, so that
the model describes a working channel and cannot bend round a broken one.

The ports are given in the following table.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | supply; idd flows from vdd to vss |
| inp, inn | input | channel inputs, no current |
| voutp, voutn | output | TIA outputs, ideal voltage outputs (the transistor TIAs' closed-loop output resistance is far below their loads) |
| vref | input | mid-rail reference, no current |
| t0, t1, t2, t3 | input | trim code, t0 the LSB; a pin above VDD/2 is a 1 |

The parameters and their defaults (typical corner, channel 0, qr_input extracted) are given in the following
table.

| parameter | default | unit | meaning |
|---|---|---|---|
| vcn, wn | 0.5194, 0.0334 | V | N pair hand-over: centre and width |
| vcp, wp | 0.6703, 0.0312 | V | P pair hand-over: centre and width |
| gn, gp | 30.00, 29.72 | uS | Gm of the N and of the P pair alone at the base tail |
| comp | 0.085 | | fall of gm/Id with pair current |
| flo, wlo | 0.41, 56 | uS, mV | Gm fall at VICM = 0.1 V and its decay length |
| fhi, whi | 0.95, 500 | uS, mV | Gm fall at VICM = VDD - 0.1 V and its decay length |
| rcn, rwn, rcp, rwp | 0.538, 0.031, 0.695, 0.058 | V | hand-overs of the residual |
| icm0 .. icmbp_code | | A | residual coefficients c and d for each shape |
| rf | 178.4 | kOhm | TIA feedback resistance |
| vhead, vsoft | 0.1, 0.01 | V | output swing from each rail, and the clamp's knee |
| vbit | 0.02 | V | trim pin threshold width |
| idd | 17.65 | uA | supply current of one channel (half the macro's at mid-rail) |

## 2. Fit and agreement with the transistors

The model bench simulates the two-channel macro on transistors (qr_input extracted, the other leaves schematic)
through the Gm sweep of the gm_sweep bench: VICM from 0.1 V to VDD - 0.1 V in steps of at most 25 mV at VID of
+1 and -1 mV, read from VOUTP - VOUTN over the TIAs' own Rf. It also sweeps the output common mode at codes 0,
8 and 15. Each channel gets its own fit, the model is compiled with OpenVAF into the run's folder, and the same
Gm sweep runs on it through the same sources and loads. The bench prints the worse channel's error as
gm_err_pct. The results of `signoff sim signoff/quarail.toml model` are given in the following table.

| corner | gm_err_pct | worst at VICM | Gm spread of the transistors | residual fit, rms / worst | CM a code | CPU |
|---|---|---|---|---|---|---|
| typical | 0.104 % | 0.550 V | 5.68 % | 0.52 / 1.23 mV | -13.66 mV | 30 s |
| fast_hot | 0.314 % | 1.120 V | 8.89 % | 0.54 / 1.18 mV | -8.81 mV | 24 s |
| slow_cold | no value (section 4) | | 5.65 % (0.1 to 0.892 V) | | | |

The two channels are nominally identical and gave the same figures to the third digit. The model's outputs equal
its Python equations (quarail.model_fit.outputs): within 0.1 uV at five points in tests/test_model_fit.py, and
2e-11 V over the typical bench's sweeps.

A planted fault (tests/faults/fold_sink_units.patch: the bottom fold sink of side P drawn with 4 units instead of
6) bends Gm down to a few uS below the P hand-over. The fitted model then misses by 13.4 % at typical and 21.8 %
at fast_hot, and the model_gm row fails.

With its default parameters the model also serves the trim register's logic bench (benches/logic_bench.py),
which runs the production trim through the register on two model instances: both channels chose code 9 and
kept 13.31 mV of shift (16.86 mV at code 8), where the trim bench on the transistors chose code 9 with 13.5 mV
at typical.

## 3. Trim yield

`make trim-yield` fits the model at each process's trim point (27 C, 1.2 V) and at the four ends of 1.14 to
1.32 V and 0 to 70 C (model/trim_yield.toml), then trims a seeded Monte Carlo of two-channel parts with the
production procedure, quarail.trim, unchanged. The result, with the command that made it, is runs/trim_yield.md:
at the tt and ff processes 2000 of 2000 parts kept within 60 mV (largest 24.0 mV). The ss process was not run,
because the model bench does not complete at slow devices (section 4).

## 4. Limits of the model and of its bench

- The model is static in its signal path: it has no noise, no bandwidth and no input offset, and its output
  clamp is not fitted (vhead is the op-amp's output range, about 0.1 V from either rail).
- Gm is linear in VID. A weak-inversion pair loses 10 % of gain at about +-22 mV of differential input, so the
  model holds for small signals only.
- The residual's fit error (about 0.5 mV rms) is the shape that a sum of six smooth terms leaves; the code's
  effect on the residual is linear by construction.
- At slow_cold the bench gives no figure: the two-channel macro's DC sweeps converge only slowly (about 20 s a
  point) and stop above VICM = 0.9 V (doc/failures_model.md). Over 0.1 to 0.892 V the fit's error there is
  0.09 % of the mean Gm, from the points that converged.
