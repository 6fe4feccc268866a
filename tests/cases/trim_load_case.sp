trim_load case: CM codes 5 and 11, step codes 45 and 19 through the serial port into 10 kOhm loads
* Run by tests/test_logic_trim_load.py, which puts the project's root in place of $ROOT (as signoff does for a
* deck) and compares the twenty pins with the codes at t = 15 us and with the reset codes at t = 6 us.

.include $ROOT/benches/trim_load.spice
.param vdd=1.2

vsup VDDS 0 {vdd}
rsup VDDS VDD 10
vss VSS 0 0

xtrim VDD VSS T00 T01 T02 T03 T10 T11 T12 T13 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 trim_load
+ code0=5 code1=11 step0=45 step1=19 tstart=5u

rl00 T00 VSS 10k
rl01 T01 VSS 10k
rl02 T02 VSS 10k
rl03 T03 VSS 10k
rl10 T10 VSS 10k
rl11 T11 VSS 10k
rl12 T12 VSS 10k
rl13 T13 VSS 10k
rs00 S00 VSS 10k
rs01 S01 VSS 10k
rs02 S02 VSS 10k
rs03 S03 VSS 10k
rs04 S04 VSS 10k
rs05 S05 VSS 10k
rs10 S10 VSS 10k
rs11 S11 VSS 10k
rs12 S12 VSS 10k
rs13 S13 VSS 10k
rs14 S14 VSS 10k
rs15 S15 VSS 10k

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
meas tran w00 find v(S00) at=15u
meas tran w01 find v(S01) at=15u
meas tran w02 find v(S02) at=15u
meas tran w03 find v(S03) at=15u
meas tran w04 find v(S04) at=15u
meas tran w05 find v(S05) at=15u
meas tran w10 find v(S10) at=15u
meas tran w11 find v(S11) at=15u
meas tran w12 find v(S12) at=15u
meas tran w13 find v(S13) at=15u
meas tran w14 find v(S14) at=15u
meas tran w15 find v(S15) at=15u
meas tran r03 find v(T03) at=6u
meas tran r13 find v(T13) at=6u
meas tran r05 find v(S05) at=6u
meas tran r15 find v(S15) at=6u
meas tran r04 find v(S04) at=6u
meas tran r14 find v(S14) at=6u
quit 0
.endc
.end
