trim_load case: codes 5 and 11 through the serial port into 10 kOhm loads
* Run by tests/test_logic_trim_load.py, which puts the project's root in place of $ROOT (as signoff does for a
* deck) and compares the eight pins with the codes at t = 15 us.

.include $ROOT/benches/trim_load.spice
.param vdd=1.2

vsup VDDS 0 {vdd}
rsup VDDS VDD 10
vss VSS 0 0

xtrim VDD VSS T00 T01 T02 T03 T10 T11 T12 T13 trim_load code0=5 code1=11 tstart=5u

rl00 T00 VSS 10k
rl01 T01 VSS 10k
rl02 T02 VSS 10k
rl03 T03 VSS 10k
rl10 T10 VSS 10k
rl11 T11 VSS 10k
rl12 T12 VSS 10k
rl13 T13 VSS 10k

.control
set num_threads=1
tran 10n 16u 0 0.1u
meas tran v00 find v(T00) at=15u
meas tran v01 find v(T01) at=15u
meas tran v02 find v(T02) at=15u
meas tran v03 find v(T03) at=15u
meas tran v10 find v(T10) at=15u
meas tran v11 find v(T11) at=15u
meas tran v12 find v(T12) at=15u
meas tran v13 find v(T13) at=15u
meas tran r03 find v(T03) at=6u
meas tran r13 find v(T13) at=6u
quit 0
.endc
.end
