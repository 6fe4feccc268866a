# Design failures: channel bench

Each entry gives what was seen, the cause and the fix.

## Channel bench hung at the start of the transient with the trim register in the deck
- Seen: `signoff sim signoff/quarail.toml channel --corner typical`, first version with trim_load: ngspice printed
  "This VVP simulation has already run and can not be reused" and mismatched co-simulator input and output
  counts (4/0, 9/0), then sat idle at 0.2 % CPU for 15 minutes without starting the transient.
- Cause: the deck ran an operating point (`op`) to read its timing from DC sources before `tran`. The operating
  point starts the Icarus simulation of the register, which d_cosim can't restart for a second analysis.
- Fix: the timing reaches .control as constant vectors (`.csparam`), and the transient is the deck's only
  analysis.

## Crosstalk read along the common-mode ramp was the fit's floor
- Seen: typical, schematic, first version with channel 1 at 27.75 Hz through the ramp windows only: crosstalk of
  -46.3 dB (37 Hz into channel 1) and -46.0 dB (27.75 Hz into channel 0) in the window at VICM 0.50 V, -72.3 and
  -71.3 dB at mid-rail. A fit at 18.5 Hz, which no source carries, gave -46.3 dB in the same window.
- Cause: while VICM ramps through a hand-over, each output's offset moves along a curve that the fitted offset,
  slope and curvature don't follow (fit residual up to 46 uVrms), and that remainder lands on every fitted tone.
- Fix: channel 1 keeps 27.75 Hz through the first offset window, where VICM stands still at VDD/2, and the
  crosstalk figures come from there with the 18.5 Hz floor beside them. Channel 1's 37 Hz gain moves to the second
  offset window. The ramp windows still print each window's leaks and floor.
