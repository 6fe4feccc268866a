* macro_gain: both channels of the assembled macro at mid-rail
* ----------------------------------------------------------------------------------------------------------------
* macro_gain.sp  Gain of each channel and their match, AC
* ----------------------------------------------------------------------------------------------------------------

* 1e11 Ohm from every node to ground (10 pA at 1 V): DC convergence of the two-channel macro at slow devices
.option rshunt=1e11

vdds VDDS 0 {vdd}
rvdd VDDS VDD 10
vss  VSS 0 0

iib  VDD IBIAS {ibias}
rib  VDD IBIAS 100meg
cib  VDD IBIAS 1p

vrs  VREFS VSS {vdd/2}
rvr  VREFS VREF 10k
cvr  VREF VSS 100n

* one differential source drives both channels, each input through 51 kOhm || 47 nF
vcm  CMS VSS {vdd/2}
vdp  INPS CMS dc 0 ac 0.5
vdn  CMS INNS dc 0 ac 0.5
rep0 INPS INP0 51k
cep0 INPS INP0 47n
ren0 INNS INN0 51k
cen0 INNS INN0 47n
rep1 INPS INP1 51k
cep1 INPS INP1 47n
ren1 INNS INN1 51k
cen1 INNS INN1 47n

* trim pins at the reset code 8
rt03 VDD T03 10k
rt13 VDD T13 10k
rt02 VSS T02 10k
rt12 VSS T12 10k
rt01 VSS T01 10k
rt11 VSS T11 10k
rt00 VSS T00 10k
rt10 VSS T10 10k

* step pins at the reset code 32
rs05 VDD S05 10k
rs15 VDD S15 10k
rs04 VSS S04 10k
rs14 VSS S14 10k
rs03 VSS S03 10k
rs13 VSS S13 10k
rs02 VSS S02 10k
rs12 VSS S12 10k
rs01 VSS S01 10k
rs11 VSS S11 10k
rs00 VSS S00 10k
rs10 VSS S10 10k

xq VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13
+ S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail

* next stage, 5 pF each
xclp0 VOUTP0 VSS cap_cmim w=57.7u l=57.7u m=1
xcln0 VOUTN0 VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
op
let vod0 = v(VOUTP0) - v(VOUTN0)
let vod1 = v(VOUTP1) - v(VOUTN1)
print vod0 vod1
ac lin 1 37 37
let g0 = mag(v(VOUTP0) - v(VOUTN0))
let g1 = mag(v(VOUTP1) - v(VOUTN1))
let gain0_vv = g0
let gain1_vv = g1
let gain_match_pct = 100 * abs(g0 - g1) / ((g0 + g1) / 2)
print gain0_vv gain1_vv gain_match_pct
quit 0
.endc
.end
