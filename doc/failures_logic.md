# Design failures: trim register

Each entry gives what was seen, the cause and the fix.

## Reset test: every output read as unknown after a clean reset
- Seen: Icarus 13.0, reset test, first version: all 11 samples counted as unknown while the printed values of sdo,
  trim0 and trim1 were plain 0 and 1 (8 and 8 on the codes).
- Cause: `$isunknown` on a concatenation that holds a continuously assigned net (sdo) returns 1 in Icarus 13.0
  although no bit is x or z; on each signal alone it returns 0.
- Fix: the test counts a sample as unknown when the reduction XOR of the outputs is x (`^{...} === 1'bx`). With
  the read-back register left without reset, as a check of the check, it counts 6 unknown samples of 11.

## Testbench: codes unknown after reset
- Seen: every check failed, trim0 and trim1 read xxxx from the start.
- Cause: rst_n was declared with an initial value of 0, and Icarus gave the flops no falling edge, so the
  asynchronous reset never ran.
- Fix: rst_n powers up unknown and is driven low 10 ns later, after the flops' processes have started.

## d_cosim: the register in ngspice was never reset
- Seen: rst_n held low from t = 0 and released at 1 us; the trim pins stayed at 0 instead of code 8.
- Cause: d_cosim passes Icarus a change of an input, not the level that it holds from t = 0, so the register
  saw no reset edge.
- Fix: the benches drive rst_n high at t = 0 (logic bench) or after the supply ramp (trim_load), then low, and
  release it later, so Icarus sees the falling edge.

## d_cosim: no code was loaded, each clock edge counted twice
- Seen: logic bench, first run: 12 failures, the written codes never reached the trim pins and read-back gave 0.
  Icarus printed two rising clk edges 2 ns apart for each tester edge.
- Cause: the adc_bridges had in_low = 0.3 VDD and in_high = 0.7 VDD. An adc_bridge reads a level between the two
  as unknown, so each 5 ns edge reached Icarus as 0, x, 1: two rising edges, and a 6-bit frame counted 12.
- Fix: the bridges switch at VDD/2 (in_low = in_high), the switching point of a CMOS input. The levels that the
  tester drives are the rails, well beyond VIL = 0.3 VDD and VIH = 0.7 VDD.

## d_cosim: path of the compiled register
- Seen while reading signoff's deck handling: ngspice lowers the case of a path in sim_args, and can hang when
  Icarus then finds no file.
- Fix: the logic bench links the compiled register into each run's own folder and names it ./trim_reg.vvp;
  trim_load.spice names it under $ROOT, which signoff links into the run folder the same way.
