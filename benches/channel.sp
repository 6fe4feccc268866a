* channel: both channels along a rail-to-rail common-mode ramp
* ----------------------------------------------------------------------------------------------------------------
* channel.sp  Both channels, trim load and common-mode ramp
* ----------------------------------------------------------------------------------------------------------------

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice
.include spice/quarail.spice
.include benches/trim_load.spice

* ---- supply, bias and reference -------------------------------------------------------------------------------

* A 10 us supply edge stopped ngspice with "timestep too small" at the slow corner, so the ramp takes 100 us.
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

* ---- timing ---------------------------------------------------------------------------------------------------

* settling, ramp windows, two offset windows
.param t0=30m tw={4/37} nw=21 ts=30m
.param t1={t0+nw*tw} t2={t1+ts+tw} t3={t2+ts+tw}
.param t27={ceil(t2*27.75)/27.75} t37={ceil(t2*37)/37}
.param code0=9 code1=8 step0=32 step1=32

* Pass the timing to .control as constant vectors, never through an op: d_cosim runs the register's VVP once,
* so an op before tran exhausts it and the transient must be the only analysis.
.csparam t0={t0}
.csparam tw={tw}
.csparam nw={nw}
.csparam ts={ts}
.csparam tend={t3+1m}
.csparam toff={t2+ts}
.csparam t27={t27}
.csparam t37={t37}
.csparam vddv={vdd}
.csparam code0={code0}
.csparam code1={code1}
.csparam step0={step0}
.csparam step1={step1}

* ---- inputs ---------------------------------------------------------------------------------------------------

* common-mode ramp and 50 Hz pickup
vcm  CMR VSS PWL(0 0 {tramp} 0.1 {t0} 0.1 {t1} {vdd-0.1} {t1+10m} {vdd/2})
vpk  CMS CMR SIN(0 10m 50)

* channel 0, 37 Hz and offset steps
vdp0 INPX0 CMS SIN(0 0.5m 37)
vop0 INPS0 INPX0 PWL(0 0 {t1} 0 {t1+2m} 10m {t2} 10m {t2+2m} 25m)
vdn0 CMS INNX0 SIN(0 0.5m 37)
von0 INNX0 INNS0 PWL(0 0 {t1} 0 {t1+2m} 10m {t2} 10m {t2+2m} 25m)

* channel 1, 27.75 Hz then 37 Hz
* The delayed sine cancels the first exactly from t27 on, because t27 is a whole number of its periods.
vdp1 INPX1 CMS SIN(0 0.5m 27.75)
vsp1 INPY1 INPX1 SIN(0 -0.5m 27.75 {t27})
vtp1 INPS1 INPY1 SIN(0 0.5m 37 {t37})
vdn1 CMS INNX1 SIN(0 0.5m 27.75)
vsn1 INNX1 INNY1 SIN(0 -0.5m 27.75 {t27})
vtn1 INNY1 INNS1 SIN(0 0.5m 37 {t37})

* electrode models
rep0 INPS0 INP0 51k
cep0 INPS0 INP0 47n
ren0 INNS0 INN0 51k
cen0 INNS0 INN0 47n
rep1 INPS1 INP1 51k
cep1 INPS1 INP1 47n
ren1 INNS1 INN1 51k
cen1 INNS1 INN1 47n

* ---- macro, trim register and loads ---------------------------------------------------------------------------

xq VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13
+ S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail

xtrim VDD VSS T00 T01 T02 T03 T10 T11 T12 T13 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 trim_load
+ code0={code0} code1={code1} step0={step0} step1={step1} tstart={tramp+20u}

* next stage, 5 pF each
xclp0 VOUTP0 VSS cap_cmim w=57.7u l=57.7u m=1
xcln0 VOUTN0 VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1

* timing
set t0 = "$&t0"
set tw = "$&tw"
set nw = "$&nw"
set ts = "$&ts"
set vddv = "$&vddv"
set tend = "$&tend"
if t27 > toff - 5m or t37 > toff - 5m
  echo "ERROR: channel 1's tones change at $&t27 s and $&t37 s, less than 5 ms before the second offset window"
  quit 1
end

* Steps of up to 0.5 ms, 54 a period at 37 Hz. Linear resampling of a tone sampled at that step reads it up to
* 0.2 % low, so exact tones at the solver's own time points go through the same resampling, and each window's
* fits are divided by what they kept.
tran 0.25m $tend 0 0.5m
let cal37 = sin(2*pi*37*time)
let cal27 = sin(2*pi*27.75*time)
let cal50 = sin(2*pi*50*time)
let cal18 = sin(2*pi*18.5*time)

* resampling
linearize cal37 cal27 cal50 cal18 v(VOUTP0) v(VOUTN0) v(VOUTP1) v(VOUTN1) v(VREF) v(CMR) v(T00) v(T01) v(T02) v(T03) v(T10) v(T11) v(T12) v(T13) v(S00) v(S01) v(S02) v(S03) v(S04) v(S05) v(S10) v(S11) v(S12) v(S13) v(S14) v(S15) v(xq.xo.nb) v(xq.xo.pb) v(xq.xo.pfold) v(xq.xo.nfold) v(xq.xo.noa) v(xq.xo.pcas) v(xq.xo.ncas)
let dt = time[1] - time[0]
if abs(dt - 0.25m) > 1u
  echo "ERROR: resampling step $&dt s, not 0.25 ms"
  quit 1
end
let it0 = floor($t0/dt + 0.5) - 4
let iend = length(time) - 1

* trim read-back, start and end: CM code bits 0-3, then step code bits 0-5, channel 0 then 1
let pins = vector(40)
let k = 0
let at = it0
foreach read start end
  foreach pin T00 T01 T02 T03 S00 S01 S02 S03 S04 S05 T10 T11 T12 T13 S10 S11 S12 S13 S14 S15
    let pins[k] = v($pin)[at]
    let k = k + 1
  end
  let at = iend
end
let bits = pins gt $vddv/2
let margin = vecmax(abs(pins - $vddv*bits))/$vddv
let w = vector(10)
let w[0] = 1
let w[1] = 2
let w[2] = 4
let w[3] = 8
let w[4] = 1
let w[5] = 2
let w[6] = 4
let w[7] = 8
let w[8] = 16
let w[9] = 32
let read0 = floor(4 * mean(bits[0,3] * w[0,3]) + 0.5)
let step0r = floor(6 * mean(bits[4,9] * w[4,9]) + 0.5)
let read1 = floor(4 * mean(bits[10,13] * w[0,3]) + 0.5)
let step1r = floor(6 * mean(bits[14,19] * w[4,9]) + 0.5)
let read0e = floor(4 * mean(bits[20,23] * w[0,3]) + 0.5)
let step0e = floor(6 * mean(bits[24,29] * w[4,9]) + 0.5)
let read1e = floor(4 * mean(bits[30,33] * w[0,3]) + 0.5)
let step1e = floor(6 * mean(bits[34,39] * w[4,9]) + 0.5)
let tt0 = time[it0]
let ttend = time[iend]
echo "trim read-back: channel 0 code $&read0 at $&tt0 s and $&read0e at $&ttend s (written $&code0), channel 1 code $&read1 and $&read1e (written $&code1); every pin within $&margin x VDD of its rail"
echo "step read-back: channel 0 code $&step0r and $&step0e (written $&step0), channel 1 code $&step1r and $&step1e (written $&step1)"
if read0 ne code0 or read0e ne code0 or read1 ne code1 or read1e ne code1
  echo "ERROR: the trim pins do not carry the codes written"
  quit 1
end
if step0r ne step0 or step0e ne step0 or step1r ne step1 or step1e ne step1
  echo "ERROR: the step pins do not carry the codes written"
  quit 1
end
if margin > 0.1
  echo "ERROR: a trim pin lies $&margin x VDD from its rail"
  quit 1
end

* start-up at t0
let vpo0 = v(VOUTP0)[it0]
let vno0 = v(VOUTN0)[it0]
let vpo1 = v(VOUTP1)[it0]
let vno1 = v(VOUTN1)[it0]
let vro = v(VREF)[it0]
let vnb = v(xq.xo.nb)[it0]
let vpb = v(xq.xo.pb)[it0]
let vpf = v(xq.xo.pfold)[it0]
let vnf = v(xq.xo.nfold)[it0]
let vpc = v(xq.xo.pcas)[it0]
let vnc = v(xq.xo.ncas)[it0]
echo "start-up: at $&tt0 s (VICM 0.1 V) VOUTP0 $&vpo0 V, VOUTN0 $&vno0 V, VOUTP1 $&vpo1 V, VOUTN1 $&vno1 V, VREF $&vro V; NB $&vnb, PB $&vpb, PFOLD $&vpf, NFOLD $&vnf, PCAS $&vpc, NCAS $&vnc V"

* ---- window fits ----------------------------------------------------------------------------------------------
* No source carries 18.5 Hz: its fitted amplitude is the floor that the common-mode ramp leaves under the
* crosstalk figures.

let vod0 = v(VOUTP0) - v(VOUTN0)
let vod1 = v(VOUTP1) - v(VOUTN1)
let voc0 = (v(VOUTP0) + v(VOUTN0))/2
let voc1 = (v(VOUTP1) + v(VOUTN1))/2
let np = floor($tw/dt + 0.5)
let nwin = $nw + 2
let vicms = vector(nwin)
let ocm0 = vector(nwin)
let ocm1 = vector(nwin)
let amp37 = vector(2*nwin)
let amp27 = vector(2*nwin)
let amp50 = vector(2*nwin)
let amp18 = vector(2*nwin)
let resid = vector(2*nwin)
let keep = vector(4*nwin)
let k = 0
while k < nwin
  if k < $nw
    let ta = $t0 + k*$tw
  else
    let ta = $t0 + $nw*$tw + (k - $nw + 1)*$ts + (k - $nw)*$tw
  end
  let lo = floor(ta/dt + 0.5)
  let hi = lo + np - 1
  set lo = "$&lo"
  set hi = "$&hi"
  let t = time[$lo,$hi]
  let u = t - mean(t)
  let q = u*u - mean(u*u)
  let uu = mean(u*u)
  let qq = mean(q*q)
  let s1 = sin(2*pi*37*t)
  let c1 = cos(2*pi*37*t)
  let s2 = sin(2*pi*27.75*t)
  let c2 = cos(2*pi*27.75*t)
  let s3 = sin(2*pi*50*t)
  let c3 = cos(2*pi*50*t)
  let s4 = sin(2*pi*18.5*t)
  let c4 = cos(2*pi*18.5*t)
  let ss1 = mean(s1*s1)
  let cc1 = mean(c1*c1)
  let sc1 = mean(s1*c1)
  let ss2 = mean(s2*s2)
  let cc2 = mean(c2*c2)
  let sc2 = mean(s2*c2)
  let ss3 = mean(s3*s3)
  let cc3 = mean(c3*c3)
  let sc3 = mean(s3*c3)
  let ss4 = mean(s4*s4)
  let cc4 = mean(c4*c4)
  let sc4 = mean(s4*c4)
  let vicms[k] = mean(v(CMR)[$lo,$hi])

  * resampling loss of each tone
  let y = cal37[$lo,$hi]
  let rs = mean(y*s1)
  let rc = mean(y*c1)
  let de = ss1*cc1 - sc1*sc1
  let keep[k] = sqrt(((rs*cc1 - rc*sc1)/de)^2 + ((rc*ss1 - rs*sc1)/de)^2)
  let y = cal27[$lo,$hi]
  let rs = mean(y*s2)
  let rc = mean(y*c2)
  let de = ss2*cc2 - sc2*sc2
  let keep[nwin + k] = sqrt(((rs*cc2 - rc*sc2)/de)^2 + ((rc*ss2 - rs*sc2)/de)^2)
  let y = cal50[$lo,$hi]
  let rs = mean(y*s3)
  let rc = mean(y*c3)
  let de = ss3*cc3 - sc3*sc3
  let keep[2*nwin + k] = sqrt(((rs*cc3 - rc*sc3)/de)^2 + ((rc*ss3 - rs*sc3)/de)^2)
  let y = cal18[$lo,$hi]
  let rs = mean(y*s4)
  let rc = mean(y*c4)
  let de = ss4*cc4 - sc4*sc4
  let keep[3*nwin + k] = sqrt(((rs*cc4 - rc*sc4)/de)^2 + ((rc*ss4 - rs*sc4)/de)^2)
  let ocm0[k] = mean(voc0[$lo,$hi])
  let ocm1[k] = mean(voc1[$lo,$hi])
  let ch = 0
  while ch < 2
    if ch = 0
      let y = vod0[$lo,$hi]
    else
      let y = vod1[$lo,$hi]
    end
    let f0 = 0*y
    let f1 = 0*y
    let f2 = 0*y
    let f3 = 0*y
    let f4 = 0*y
    let it = 0
    * alternating projections
    while it < 12
      let r = y - f1 - f2 - f3 - f4
      let f0 = mean(r) + mean(r*u)/uu*u + mean(r*q)/qq*q
      let r = y - f0 - f2 - f3 - f4
      let rs = mean(r*s1)
      let rc = mean(r*c1)
      let de = ss1*cc1 - sc1*sc1
      let a1 = (rs*cc1 - rc*sc1)/de
      let b1 = (rc*ss1 - rs*sc1)/de
      let f1 = a1*s1 + b1*c1
      let r = y - f0 - f1 - f3 - f4
      let rs = mean(r*s2)
      let rc = mean(r*c2)
      let de = ss2*cc2 - sc2*sc2
      let a2 = (rs*cc2 - rc*sc2)/de
      let b2 = (rc*ss2 - rs*sc2)/de
      let f2 = a2*s2 + b2*c2
      let r = y - f0 - f1 - f2 - f4
      let rs = mean(r*s3)
      let rc = mean(r*c3)
      let de = ss3*cc3 - sc3*sc3
      let a3 = (rs*cc3 - rc*sc3)/de
      let b3 = (rc*ss3 - rs*sc3)/de
      let f3 = a3*s3 + b3*c3
      let r = y - f0 - f1 - f2 - f3
      let rs = mean(r*s4)
      let rc = mean(r*c4)
      let de = ss4*cc4 - sc4*sc4
      let a4 = (rs*cc4 - rc*sc4)/de
      let b4 = (rc*ss4 - rs*sc4)/de
      let f4 = a4*s4 + b4*c4
      let it = it + 1
    end
    let j = ch*nwin + k
    let amp37[j] = sqrt(a1^2 + b1^2)/keep[k]
    let amp27[j] = sqrt(a2^2 + b2^2)/keep[nwin + k]
    let amp50[j] = sqrt(a3^2 + b3^2)/keep[2*nwin + k]
    let amp18[j] = sqrt(a4^2 + b4^2)/keep[3*nwin + k]
    let resid[j] = sqrt(mean((y - f0 - f1 - f2 - f3 - f4)^2))
    let ch = ch + 1
  end
  let k = k + 1
end

* ---- results --------------------------------------------------------------------------------------------------

let kmin = vecmin(keep)
let kmax = vecmax(keep)
echo "resampling: the fitted tones kept $&kmin to $&kmax of their amplitude"
if kmin < 0.98 or kmax > 1.001
  echo "ERROR: the resampling loss is out of range ($&kmin to $&kmax)"
  quit 1
end

* gains and leaks by window
let nm = $nw
let g0 = amp37[0,nm - 1]/1m
let g1 = amp27[nwin,nwin + nm - 1]/1m
let x01 = 20*log10(amp37[nwin,nwin + nm - 1]/amp37[0,nm - 1])
let x10 = 20*log10(amp27[0,nm - 1]/amp27[nwin,nwin + nm - 1])
let mt = 200*(g1 - g0)/(g1 + g0)
let fl0 = 20*log10(amp18[0,nm - 1]/amp37[0,nm - 1])
let fl1 = 20*log10(amp18[nwin,nwin + nm - 1]/amp27[nwin,nwin + nm - 1])
let k = 0
while k < nm
  let vc = vicms[k]
  let ga = g0[k]
  let gb = g1[k]
  let xa = x01[k]
  let xb = x10[k]
  let oa = ocm0[k]
  let ob = ocm1[k]
  let la = amp50[k]*1e6
  let lb = amp50[nwin + k]*1e6
  let ra = resid[k]*1e6
  let rb = resid[nwin + k]*1e6
  let fa = fl0[k]
  let fb = fl1[k]
  echo "window $&k: VICM $&vc V; channel 0 gain $&ga V/V at 37 Hz, 50 Hz $&la uV, output CM $&oa V, residual $&ra uVrms; channel 1 gain $&gb V/V at 27.75 Hz, 50 Hz $&lb uV, output CM $&ob V, residual $&rb uVrms; 37 Hz into channel 1 $&xa dB, 27.75 Hz into channel 0 $&xb dB, 18.5 Hz floor $&fa dB and $&fb dB"
  let k = k + 1
end

let gmean0 = mean(g0)
let gmean1 = mean(g1)
let gdev0 = 100*vecmax(abs(g0 - gmean0))/gmean0
let gdev1 = 100*vecmax(abs(g1 - gmean1))/gmean1
let imid = floor(nm/2)
let vmid = vicms[imid]
let gmid0 = g0[imid]
let gmid1 = amp37[nwin + nm + 1]/1m
let gmid1a = amp27[nwin + nm]/1m
let gmid1r = g1[imid]
let g20 = amp37[nm]/1m
let g50 = amp37[nm + 1]/1m
let r20 = 100*g20/gmid0
let r50 = 100*g50/gmid0
let vo1 = vicms[nm]
echo "gain over the ramp: channel 0 mean $&gmean0 V/V at 37 Hz, channel 1 mean $&gmean1 V/V at 27.75 Hz; mid-rail window at VICM $&vmid V"
echo "R8: channel 0 at VICM = VDD/2 gains $&g20 V/V with +20 mV of differential DC offset ($&r20 % of $&gmid0) and $&g50 V/V with +50 mV ($&r50 %)"
echo "channel 1 at VICM $&vo1 V, no DC offset: $&gmid1 V/V at 37 Hz (second offset window), $&gmid1a V/V at 27.75 Hz (first offset window); $&gmid1r V/V at 27.75 Hz in the mid-rail ramp window"

* gain match
let match = 200*(gmid1 - gmid0)/(gmid1 + gmid0)
let iw = 0
let k = 1
while k < nm
  if abs(mt[k]) > abs(mt[iw])
    let iw = k
  end
  let k = k + 1
end
let mw = mt[iw]
let vw = vicms[iw]
echo "gain match (channel 1 - channel 0, % of their mean): $&match % at mid-rail, 37 Hz; worst over the ramp windows $&mw % at VICM $&vw V"

* crosstalk
let xs01 = 20*log10(amp37[nwin + nm]/amp37[nm])
let xs10 = 20*log10(amp27[nm]/amp27[nwin + nm])
let fs0 = 20*log10(amp18[nm]/amp37[nm])
let fs1 = 20*log10(amp18[nwin + nm]/amp27[nwin + nm])
let xw01 = vecmax(x01)
let xw10 = vecmax(x10)
let flw0 = vecmax(fl0)
let flw1 = vecmax(fl1)
echo "crosstalk at VICM $&vo1 V (first offset window): 37 Hz from channel 0 into channel 1 $&xs01 dB, 27.75 Hz from channel 1 into channel 0 $&xs10 dB; 18.5 Hz floor $&fs0 dB in channel 0, $&fs1 dB in channel 1"
echo "crosstalk along the ramp, worst window: $&xw01 dB into channel 1, $&xw10 dB into channel 0; worst 18.5 Hz floor $&flw0 dB in channel 0, $&flw1 dB in channel 1"

if gmean0 > 0 and gmean1 > 0 and gmid1 > 0
  echo "gain_vv = $&gmid0"
  echo "gain_vv = $&gmid1"
  echo "gain_dev_pct = $&gdev0"
  echo "gain_dev_pct = $&gdev1"
else
  echo "ERROR: no gain measured"
end
.endc

.end
