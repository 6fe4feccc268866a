# Failures met on the channel model and its bench

## Model Gm read within the simulator's tolerance
- Seen: the first model bench run at typical gave gm_err_pct = 0.30 % where the fit alone gave 0.11 %, with
  point errors of up to 47 uV on outputs that move 10 mV for each mV of VID.
- Cause: the model session took the configuration's reltol = 1e-4, so ngspice stopped each point within about
  60 uV of the 0.6 V outputs, and Gm is read from a 20 mV difference of them.
- Fix: the model session sets reltol = 1e-7 and vntol = 1e-10 (a few hundred model evaluations, no cost). The
  model's outputs then equal its Python equations to 2e-11 V, and gm_err_pct equals the fit's own error.

## Model supply read from the nominal supply
- Seen: the Python equations and the compiled model differed by a constant 2.4 uV on both outputs.
- Cause: the model reads V(vdd, vss) at its own pins, which sit 0.35 mV below the source behind the bench's
  10 Ohm; the fit used the nominal supply.
- Fix: the bench fits at the VDD pin's voltage from its operating point, and quarail.model_fit takes the supply
  that the model sees.

## Gm fit settled in a wrong basin
- Seen: a synthetic curve (hand-overs at 0.48 and 0.72 V, unequal pairs) was fitted with hand-overs at 0.82 and
  0.84 V and 0.47 % rms error.
- Cause: Levenberg-Marquardt from the single best grid point walked into a basin where the two hand-overs
  nearly coincide.
- Fix: the fit runs from the six best grid points and keeps the best result.

## Unbounded fit followed a broken channel
- Seen: with the bottom fold sink of side P drawn with 4 units instead of 6, Gm fell to 4 uS near VSS (spread
  88 %), and the model still followed it within 1.8 %, with a compression of 3 and a negative end fall.
- Cause: the compression and the end falls were free to take values that no working channel has, so the model
  could bend round any plateau.
- Fix: the compression of gm/Id with pair current is held between weak inversion (0) and the square law (0.71),
  and the end falls may not be negative (Gm only falls towards a rail). The fits at the three corners are
  unchanged (0.10, 0.32 and the slow_cold figure in model/quarail_model.md), and the broken channel now misses
  by 13.4 % at typical.

## "singular matrix" warnings read as failures
- Seen: the bench failed at fast_hot on "Warning: singular matrix: check node xq.xo.xch0.xtiap.xoa.z".
- Cause: the warning comes from gmin stepping on the way to an operating point that then converges.
- Fix: it is not counted as a failure. A failed operating point still fails the run (source stepping failed,
  transient operating point), as does a missing completion line.

## Operating points at slow_cold with two channels
- Seen: at slow_cold (ss, 1.14 V, 0 C) every operating point of the two-channel macro from scratch needs gmin
  stepping (about 10 s). Along a DC sweep at 25 mV steps, Newton runs out of its DC limit (itl2 = 50) from the
  last point at both ends of VICM, and each such point falls back to gmin stepping, source stepping and a
  transient operating point: more than 4 min of CPU for one sweep. None of these helped: an operating point found
  at 27 C and 1.2 V first, an operating point walked down to 0.1 V in 0.1 V steps, sweeps started from
  mid-rail, itl2 = 100 and 200, rshunt = 1e12, 5 mV steps (they failed in the hand-overs), and source stepping
  alone. One channel at the same corner (the sign-off run before the second channel) swept in a few seconds.
- Cause: not found. The warnings point at the op-amps' node Z (behind the nulling resistor) during stepping.
- Fix, partial: slow devices run with itl1 = itl2 = itl6 = 500, so that Newton alone carries each point, and
  every sweep starts where the last one ended (up and down in turn, after a walk from mid-rail to 0.1 V). The
  low end then sweeps without a transient operating point, but at about 20 s a point, and the sweeps stop at the
  top: the +1 mV Gm sweep ended at VICM = 0.916 V and the code 0 sweep at 0.892 V of the planned 1.04 V, and the
  -1 mV sweep, downwards from 1.04 V, wrote no point. The run was stopped after 25 min (about 13 min of CPU a
  core, two foreign runs sharing the cores). From the points that did converge (0.1 to 0.892 V, Gm from the +1 mV
  sweep against the code 0 sweep at zero input) the fit's error is 0.09 % of the mean Gm (60.7 uS, spread
  5.65 %). The model_gm row has no value at slow_cold. It stays open: the DC convergence of the two-channel
  macro above VICM = 0.9 V at slow_cold must be found first. The gm_sweep deck shows the same at slow_cold
  (`signoff sim signoff/quarail.toml gm_sweep --corner slow_cold`, two channels, 13 transient operating points):
  Gm reads 60.0 uS at 0.867 V, 30.0 uS at 0.892 V and 0 from 0.916 V up, so gm_dev_pct = 100 % in both
  channels, where the one-channel macro gave 5.86 % over the whole range.
