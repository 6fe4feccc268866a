* pickup: 50 Hz mains common mode through both hand-overs, both channels
* ----------------------------------------------------------------------------------------------------------------
* pickup.sp  Mains pickup of both channels, VICM 0.3 to 0.9 V
* ----------------------------------------------------------------------------------------------------------------
* benches/pickup_bench.py includes this deck after $SIGNOFF_HEADER and $SIGNOFF_NETLIST and sets the four codes
* after it; python3 -m quarail.pickup reads what it writes.

.option rshunt=1e11
.include ../spice/qr_tia.spice
.include ../spice/qr_channel.spice
.include ../spice/quarail_open.spice
.include ../spice/quarail.spice

.param code0=8 code1=8 step0=32 step1=32
.param vcm=0.6 vpk=0.3 fmains=50

* settling, then two whole mains periods
.param tsettle=10m tend={tsettle + 2/fmains}

.csparam vddv={vdd}
.csparam code0={code0}
.csparam code1={code1}
.csparam step0={step0}
.csparam step1={step1}
.csparam tend={tend}

* ================================================================================================================
* Supply, bias and reference
* ================================================================================================================
vdds    VDDS   0      dc {vdd}
rvdd    VDDS   VDD    10
vss     VSS    0      0

iib     VDD    IBIAS  dc {ibias}
rib     VDD    IBIAS  100meg
cib     VDD    IBIAS  1p

vrefs   VREFS  VSS    dc {vdd/2}
rref    VREFS  VREF   10k
cref    VREF   VSS    100n

* ================================================================================================================
* Mains common mode and electrodes
* ================================================================================================================
* The common mode reaches every input through its own electrode (51 kOhm || 47 nF). The differential sources
* carry only the 50 Hz AC that gives each channel's gain; in the transient they are 0.
vcm     CMS    VSS    dc {vcm} sin({vcm} {vpk} {fmains})

vdp0    INPS0  CMS    dc 0 ac 0.5
vdn0    INNS0  CMS    dc 0 ac 0.5 180
rep0    INPS0  INP0   51k
cep0    INPS0  INP0   47n
ren0    INNS0  INN0   51k
cen0    INNS0  INN0   47n

vdp1    INPS1  CMS    dc 0 ac 0.5
vdn1    INNS1  CMS    dc 0 ac 0.5 180
rep1    INPS1  INP1   51k
cep1    INPS1  INP1   47n
ren1    INNS1  INN1   51k
cen1    INNS1  INN1   47n

* ================================================================================================================
* Trim and step pins through 10 kOhm, levels set in .control
* ================================================================================================================
vt00 T00S VSS dc 0
vt01 T01S VSS dc 0
vt02 T02S VSS dc 0
vt03 T03S VSS dc 0
vt10 T10S VSS dc 0
vt11 T11S VSS dc 0
vt12 T12S VSS dc 0
vt13 T13S VSS dc 0
rt00 T00S T00 10k
rt01 T01S T01 10k
rt02 T02S T02 10k
rt03 T03S T03 10k
rt10 T10S T10 10k
rt11 T11S T11 10k
rt12 T12S T12 10k
rt13 T13S T13 10k

vs00 S00S VSS dc 0
vs01 S01S VSS dc 0
vs02 S02S VSS dc 0
vs03 S03S VSS dc 0
vs04 S04S VSS dc 0
vs05 S05S VSS dc 0
vs10 S10S VSS dc 0
vs11 S11S VSS dc 0
vs12 S12S VSS dc 0
vs13 S13S VSS dc 0
vs14 S14S VSS dc 0
vs15 S15S VSS dc 0
rs00 S00S S00 10k
rs01 S01S S01 10k
rs02 S02S S02 10k
rs03 S03S S03 10k
rs04 S04S S04 10k
rs05 S05S S05 10k
rs10 S10S S10 10k
rs11 S11S S11 10k
rs12 S12S S12 10k
rs13 S13S S13 10k
rs14 S14S S14 10k
rs15 S15S S15 10k

* ================================================================================================================
* The macro and its loads
* ================================================================================================================
* The macro is the first kit device of the deck, as in benches/trim.sp, so that a mismatch sample draws the
* same devices in both sessions; the witness below checks it.
xq VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13
+  S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail

* next stage: 5.0 pF of cap_cmim on each output
xclp0 VOUTP0 VSS cap_cmim w=57.7u l=57.7u m=1
xcln0 VOUTN0 VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pickup: codes $&code0 $&code1, step codes $&step0 $&step1"

* pin levels at a supply
let level = vddv
foreach ch 0 1
  let code = code{$ch}
  foreach b 0 1 2 3
    let bit = level * (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1)))
    alter vt{$ch}{$b} dc = $&bit
  end
  let code = step{$ch}
  foreach b 0 1 2 3 4 5
    let bit = level * (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1)))
    alter vs{$ch}{$b} dc = $&bit
  end
end

* ================================================================================================================
* Gain at 50 Hz, VICM at the mains' mean
* ================================================================================================================
ac lin 1 50 50
let a_out0 = v(voutp0) - v(voutn0)
let a_out1 = v(voutp1) - v(voutn1)
wrdata pickup_ac.txt a_out0 a_out1
destroy all

* ================================================================================================================
* Mains pickup
* ================================================================================================================
* Steps of at most 50 us, so that VICM moves by at most 4.7 mV between points.
tran 50u $&tend 0 50u
let vod0 = v(voutp0) - v(voutn0)
let vod1 = v(voutp1) - v(voutn1)
let vicm = v(cms)
wrdata pickup_wave.txt vicm vod0 vod1
destroy all

* ================================================================================================================
* Witness of the part: the trim's conditions, codes as set, VICM 0.3 and 0.9 V
* ================================================================================================================
* The bench compares these outputs with the trim session's readings at the same codes: a different mismatch
* draw moves them by millivolts.
option temp=27
alter vdds dc = 1.2
alter vrefs dc = 0.6
let level = 1.2
foreach ch 0 1
  let code = code{$ch}
  foreach b 0 1 2 3
    let bit = level * (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1)))
    alter vt{$ch}{$b} dc = $&bit
  end
  let code = step{$ch}
  foreach b 0 1 2 3 4 5
    let bit = level * (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1)))
    alter vs{$ch}{$b} dc = $&bit
  end
end
dc vcm 0.3 0.9 0.6
wrdata pickup_witness.txt v(voutp0) v(voutn0) v(voutp1) v(voutn1)

echo pickup: session complete
quit
.endc
.end
