* gm_sweep: channel Gm over the input common mode
* ----------------------------------------------------------------------------------------------------------------
* gm_sweep.sp  Channel transconductance over input common mode
* ----------------------------------------------------------------------------------------------------------------

* 1e11 Ohm from every node to ground (10 pA at 1 V): DC convergence of the two-channel macro at slow devices
.option rshunt=1e11

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice

vdds VDDS 0 {vdd}
rvdd VDDS VDD 10
vss  VSS 0 0

iib  VDD IBIAS {ibias}
rib  VDD IBIAS 100meg
cib  VDD IBIAS 1p

vrs  VREFS VSS {vdd/2}
rvr  VREFS VREF 10k
cvr  VREF VSS 100n

* input common mode and differential input
vcm  CMS VSS 0.6
vdp  INPS CMS 0.0005
vdn  CMS INNS 0.0005
rep  INPS INP 51k
rep1 INPS INP1 51k
cep  INPS INP 47n
cep1 INPS INP1 47n
ren  INNS INN 51k
ren1 INNS INN1 51k
cen  INNS INN 47n
cen1 INNS INN1 47n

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

* The macro with its loops closed here through ammeters: each carries the current of its TIA's Rf, which is
* the fold's output current, so Gm is read as a current and needs no value of Rf.
xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN FBP0 FBN0 INP1 INN1 VOUTP1 VOUTN1 FBP1 FBN1
+ T00 T01 T02 T03 T10 T11 T12 T13
+ S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail_open
vfp0 VOUTP FBP0 0
vfn0 VOUTN FBN0 0
vfp1 VOUTP1 FBP1 0
vfn1 VOUTN1 FBN1 0

* tail-sized probes, their gates set to NB and PB at mid-rail: the knee (Vdsat) of a tail device
* The probes stand apart from the macro, so they load no bias net.
vkn KNG VSS 0
vkp KPG VSS 0
vknd KND VSS {vdd/2}
vkpd KPD VSS {vdd/2}
xkn KND KNG VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1 m=1
xkp KPD KPG VDD VDD sg13_lv_pmos w=4u l=5u ng=1 m=1

* next stage, 5 pF each
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1

* ---- operating point at mid-rail ----
let vddv = @vdds[dc]
let vmid = vddv/2
set vmid = "$&vmid"
alter vcm dc = $vmid
op
let vddv = v(VDDS)
* Keep scalars as variables, because vectors stay behind in the plot that made them.
set vddv = "$&vddv"

* The knees: the probes' gates at the macro's NB and PB, a second operating point.
let vnb = v(xq.nb)
let vpb = v(xq.pb)
alter vkn dc = $&vnb
alter vkp dc = $&vpb
op
let kneen = @n.xkn.nsg13_lv_nmos[vdss]
let kneep = @n.xkp.nsg13_lv_pmos[vdss]
if kneen <= 0 | kneep <= 0
  echo "ERROR: a tail knee is not positive (N $&kneen V, P $&kneep V)"
  quit 1
end
set kneen = "$&kneen"
set kneep = "$&kneep"

* ---- Gm sweeps at +1 mV and -1 mV ----
* Steps of at most 25 mV resolve both hand-overs. The stop lies a quarter step past VDD - 0.1 V so that
* rounding cannot drop the last point.
let span = $vddv - 0.2
let npts = ceil(span/0.025)
let stp = span/npts
let stopv = $vddv - 0.1 + stp/4
set stp = "$&stp"
set npts = "$&npts"
set stopv = "$&stopv"
alter vdp dc = 0.0005
alter vdn dc = 0.0005
dc vcm 0.1 $stopv $stp
let vodp0 = v(VOUTP) - v(VOUTN)
let vodp1 = v(VOUTP1) - v(VOUTN1)
let iodp0 = i(vfp0) - i(vfn0)
let iodp1 = i(vfp1) - i(vfn1)
let snx = v(xq.xch0.xin.sn)
let spx = v(xq.xch0.xin.sp)
let ftpx = v(xq.xch0.ftp)
let ftnx = v(xq.xch0.ftn)
let fbpx = v(xq.xch0.fbp)
let fbnx = v(xq.xch0.fbn)
set pp = $curplot
alter vdp dc = -0.0005
alter vdn dc = -0.0005
dc vcm 0.1 $stopv $stp
let vodn0 = v(VOUTP) - v(VOUTN)
let vodn1 = v(VOUTP1) - v(VOUTN1)
let iodn0 = i(vfp0) - i(vfn0)
let iodn1 = i(vfp1) - i(vfn1)
let np = length(vodn0)
let npp = length({$pp}.vodp0)
if np <> npp | np <> $npts + 1
  echo "ERROR: the two sweeps differ in length or from the plan ($&np, $&npp points; planned $npts steps)"
  quit 1
end
let vicm = v(CMS)

* ---- Gm of each channel ----
* Each ammeter reads the current from its output through Rf into the summing node.
let gm0 = ({$pp}.iodp0 - iodn0)/0.002
let gm1 = ({$pp}.iodp1 - iodn1)/0.002
let gmu0 = gm0*1e6
let gmu1 = gm1*1e6
* transimpedance of each channel over the sweep: output step over Rf current step (Rf within the op-amps' loop gain)
let rfk0 = mean(({$pp}.vodp0 - vodn0)/({$pp}.iodp0 - iodn0))/1e3
let rfk1 = mean(({$pp}.vodp1 - vodn1)/({$pp}.iodp1 - iodn1))/1e3
echo "supply $vddv V, transimpedance $&rfk0 kOhm (channel 0), $&rfk1 kOhm (channel 1)"
print vicm gmu0 gmu1
foreach ch 0 1
  if $ch = 0
    let gm = gm0
  else
    let gm = gm1
  end
  let gmean = mean(gm)
  if gmean <= 0
    echo "ERROR: channel $ch: mean Gm is not positive ($&gmean S)"
    quit 1
  end
  let gdev = 100*vecmax(abs(gm - gmean))/gmean
  let gmeanu = gmean*1e6
  let gmaxu = vecmax(gm)*1e6
  let gminu = vecmin(gm)*1e6
  echo "channel $ch: Gm over VICM 0.1 V to VDD - 0.1 V, $&np points of $stp V: mean $&gmeanu uS, max $&gmaxu uS, min $&gminu uS"
  echo "gm_dev_pct = $&gdev"
end

* ---- R3 and R5 lines, channel 0 ----
* These read nets, not devices: the nets keep their names when qr_input is drawn and extracted, its devices do
* not. The mean of the two sweeps stands for zero differential input. The inactive pair's share is estimated as
* dV(S)/dVICM over the neighbouring steps, because S follows a common-mode step by I_pair / I_tail.
let sn = ({$pp}.snx + v(xq.xch0.xin.sn))/2
let sp = ({$pp}.spx + v(xq.xch0.xin.sp))/2
let ftp = ({$pp}.ftpx + v(xq.xch0.ftp))/2
let ftn = ({$pp}.ftnx + v(xq.xch0.ftn))/2
let fbp = ({$pp}.fbpx + v(xq.xch0.fbp))/2
let fbn = ({$pp}.fbnx + v(xq.xch0.fbn))/2
let vddn = v(VDD)
let fourut = 4*1.380649e-23*($temp + 273.15)/1.602177e-19
let last = np - 1
foreach k 0 $&last
  let vc = vicm[$k]
  let vdsnp = ftp[$k] - sn[$k]
  let vdsnn = ftn[$k] - sn[$k]
  let vsdpp = sp[$k] - fbp[$k]
  let vsdpn = sp[$k] - fbn[$k]
  echo "R3 at VICM $&vc V: N inputs Vds $&vdsnp (INP) $&vdsnn (INN) V; P inputs Vsd $&vsdpp (INP) $&vsdpn (INN) V; 4 UT $&fourut V"
end
let klo = floor(0.2/$stp + 0.5)
let khi = floor(($vddv - 0.4)/$stp + 0.5)
foreach k $&klo $&khi
  let vc = vicm[$k]
  let dv = vicm[$k + 1] - vicm[$k - 1]
  let vdsn = sn[$k]
  let vsdp = vddn[$k] - sp[$k]
  let mn = vdsn - $kneen
  let mp = vsdp - $kneep
  let shn = 100*(sn[$k + 1] - sn[$k - 1])/dv
  let shp = 100*(sp[$k + 1] - sp[$k - 1])/dv
  echo "R5 at VICM $&vc V: N tail Vds $&vdsn V, margin $&mn V over its knee $kneen V; P tail Vsd $&vsdp V, margin $&mp V over its knee $kneep V"
  if $k = $&klo
    echo "R5 at VICM $&vc V: the inactive N pair carries $&shn % of its tail current (from dV(SN)/dVICM)"
  else
    echo "R5 at VICM $&vc V: the inactive P pair carries $&shp % of its tail current (from dV(SP)/dVICM)"
  end
end
.endc

.end
