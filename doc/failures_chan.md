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
