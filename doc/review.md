# Review table

Each serious finding of the plan's design review (R1-R8), the test or run that answers it in this project, and
its state. Runs: `signoff run signoff/quarail.toml` (all corners, 30 fixed-seed mismatch samples where a row asks
for them) or `signoff sim signoff/quarail.toml BENCH --corner C`; netlist: schematic (no block is drawn yet).
The second review's cases are in doc/design_review.rst.

| id | finding | answered by | state |
|---|---|---|---|
| R1 | compensation outputs and trim units must run in strong inversion (noise, matching) | qr_input: outputs, replicas and units are cells of 0.4u/100u (NMOS) and 0.8u/50u (PMOS), Vov ~0.25 V, 880 um2 a base. noise bench's contribution table: compensation outputs 0.39 uVrms at VICM 0.3 V (typical). trim bench, 30 samples at slow_cold: CMRR 77.2 to 115.3 dB after trim | met at every corner on the schematic; to be run again on the extracted input stage |
| R2 | gain sized on the weak-inversion ceiling | Rf = rhigh l=55u (~178 kOhm) from the simulated typical Gm, 55.9 uS (gm_sweep, typical); channel bench: main_gain 10.53 V/V at typical | met |
| R3 | N pair starved of Vds at the top of the range (and P pair at the bottom) | gm_sweep prints the input devices' Vds and Vsd at VICM 0.1 V and VDD - 0.1 V against 4 UT: typical 0.170 / 0.163 V (4 UT 0.103 V); slow_cold 0.213 / 0.188 V; fast_hot 0.120 / 0.107 V against 0.118 V | open at fast_hot (on signoff/pending as review_R3_fast_hot); gm_flat met there (8.57 %) |
| R4 | fold sources' noise and current | qr_fold: 3 uA a side, cascodes 1 uA, fold sources 1536 um2, sinks 288 um2; noise bench at 0.3 V: fold sources 1.62, fold sinks 1.67, cascodes 0.37 uVrms (typical); supply 18.2 uA for one channel and the bias (typical) | met for one channel; the supply bench with two channels waits for the second channel (pending) |
| R5 | P hand-over starves the P tail at slow_cold; inactive pair's share at the CMRR points | VSWN, VSWP = 4/9, 5/9 VDD; gm_sweep prints tail margins and shares: typical N 147 mV, P 111 mV over the knee, shares 0.11 % / 0.08 %; slow_cold N 79 mV, P 36 mV, shares 0.23 % / 0.11 %; switch gates at 0.507 and 0.633 V at 1.14 V (qr_bias alone, a scratch run at every corner and 0 / 70 C) | shares met; P-tail margin at slow_cold under the plan's 50 mV (pending as review_R5_slow_cold); cmrr met in all 30 samples |
| R6 | production trim accepts a dead channel or an out-of-range code | tests/test_trim.py: all-flat readings, a stale repeated sweep, a stale run of readings, clipped outputs, an optimum past either end, the guard, wrong-sign and off-slope responses each fail the part | met (pytest) |
| R7 | trim bench must fit sign-off and measure the right part | benches/trim_bench.py: one ngspice session a run (codes in a .control loop at 27 C / 1.2 V, then the corner's own supply and temperature, and 70 C at the slow corner); prints the temperature and supply of each phase, caps cmrr_db at 200 dB and says so; as_printed cm_shift_mv. Run time: 27 s (typical), ~50 s (slow_cold, with the 70 C phase); the whole `signoff run` took 322 s of spec checks on 8 cores | met |
| R8 | differential input range of a weak-inversion pair | channel bench at VICM = VDD/2: gain 9.66 V/V (91.7 %) with +20 mV of differential DC offset, 6.26 V/V (59.4 %) with +50 mV (typical) | figure for the datasheet (datasheet pending) |
