* supply: supply current at mid-rail, from a supply ramp
* ----------------------------------------------------------------------------------------------------------------
* supply.sp  Supply current of the macro at mid-rail
* ----------------------------------------------------------------------------------------------------------------

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice
.include spice/quarail.spice

* Every source ramps up from 0, so no operating point is solved at full supply: a failed one would silently
* become a transient one.
.param tramp=100u
vdds VDDS 0 PWL(0 0 {tramp} {vdd})
rvdd VDDS VDD 10
vss  VSS 0 0

iib  VDD IBIAS PWL(0 0 {tramp} {ibias})
rib  VDD IBIAS 100meg
cib  VDD IBIAS 1p

vrs  VREFS VSS PWL(0 0 {tramp} {vdd/2})
rvr  VREFS VREF 10k
cvr  VREF VSS 100n

* inputs at mid-rail
vcm  CMS VSS PWL(0 0 {tramp} {vdd/2})
vdp  INPS CMS 0
vdn  CMS INNS 0
rep  INPS INP 51k
rep1 INPS INP1 51k
cep  INPS INP 47n
cep1 INPS INP1 47n
ren  INNS INN 51k
ren1 INNS INN1 51k
cen  INNS INN 47n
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

xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13
+ S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail

* next stage, 5 pF each
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
* The electrode models settle in 2.4 ms (51 kOhm x 47 nF) and VREF in 1 ms (10 kOhm x 100 nF), so the current is
* averaged from 7.5 to 10 ms, where VREF lies within 0.4 mV of its source.
* Steps of at most 5 us. The op-amps wake up as VREF passes about 0.11 V (0.22 to 0.28 ms), and their node Y
* falls by 0.7 to 0.9 V at up to 0.14 V/us; steps of 20 us stopped there with "timestep too small".
tran 10u 10m 0 5u
* Resample and average here, not with .meas, whose result lines would read as figures.
linearize v(VDD) v(VOUTP) v(VOUTP1) i(vdds)
let idd = -i(vdds)*1e6
let n = length(idd)
if n <> 1001
  echo "ERROR: the resampled run has $&n points, not 1001"
  quit 1
end
let ia = mean(idd[750,1000])
let ib = mean(idd[750,875])
let ic = mean(idd[875,1000])
let vdd_end = v(VDD)[1000]
let vop = v(VOUTP)[1000]
let vop1 = v(VOUTP1)[1000]
if ia > 0 & ib > 0 & ic > 0
  echo "supply $&vdd_end V at 10 ms; mean current 7.5-8.75 ms $&ib uA, 8.75-10 ms $&ic uA; VOUTP $&vop V, VOUTP1 $&vop1 V (both channels run)"
  echo "idd_ua = $&ia"
else
  echo "ERROR: the supply current is not positive (ia $&ia, ib $&ib, ic $&ic)"
  quit 1
end
.endc

.end
