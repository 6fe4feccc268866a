* channel: the whole channel, transient from a supply ramp, along a rail-to-rail common-mode ramp
*
* Start-up: the supply, IBIAS, VREF and the input common mode rise from 0 over tramp = 100 us (a 10 us edge left
* ngspice with "timestep too small" at the slow corner); no block is self-biased
* (every bias current is a copy of IBIAS, and the op-amps run from NOA), and the run shows the channel settled
* at VICM = 0.1 V before the ramp (a line with the outputs and the bias nets at t0).
* Signal: 2 mVpp at 37 Hz, differential, through the 51 kOhm || 47 nF electrode models, on a VICM ramp from 0.1 V
* to VDD - 0.1 V, with 20 mVpp of 50 Hz common-mode pickup on top. V(VOUTP) - V(VOUTN) is resampled on a
* 0.25 ms grid and cut into nw windows of four 37 Hz periods; in each, a least-squares fit of an offset, a slope
* and sine and cosine at 37 Hz and at 50 Hz (alternating projections, 8 rounds) gives the 37 Hz amplitude.
* Gain = that amplitude / 1 mV (the source's differential amplitude).
* gain_vv: the gain in the window centred on VICM = VDD/2 (the middle one of an odd count).
* gain_dev_pct: the largest deviation of the windows' gains from their mean, in %.
* Datasheet (R8), lines without " = ": the gain at VICM = VDD/2 with a differential DC offset of +20 mV and of
* +50 mV at the input, each after 30 ms of settling, and each window's VICM, gain, 50 Hz leak into the
* differential output and output common mode. No noise source: ngspice's devices are silent in transient,
* and nothing random is drawn. About 2.6 s of circuit time.
*
* Sources, each through a real source impedance: supply {vdd} through 10 Ohm; IBIAS = {ibias} from VDD into
* the pin with 100 MOhm || 1 pF across the source; VREF = {vdd}/2 through 10 kOhm with 100 nF to VSS; each input
* through a 51 kOhm || 47 nF electrode model; trim pins T3..T0 = 1000 (reset code 8) through 10 kOhm. Each
* output is loaded by 5 pF of cap_cmim (the next stage).

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice
.include spice/quarail.spice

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

* timing (read back in .control from the sources vp*): settle t0 at VICM = 0.1 V, then nw windows of tw (four
* periods of 37 Hz) while VICM ramps to VDD - 0.1 V; then VICM returns to VDD/2 in 10 ms, and the differential
* DC offset steps to +20 mV and then +50 mV (2 ms edges), each held for ts of settling and one window.
.param t0=30m tw={4/37} nw=21 ts=30m
.param t1={t0+nw*tw} t2={t1+ts+tw} t3={t2+ts+tw}
vpt0 PT0 0 {t0}
vptw PTW 0 {tw}
vpnw PNW 0 {nw}
vpts PTS 0 {ts}
vpvd PVD 0 {vdd}
* input common mode: ramp (vcm) plus 20 mVpp of 50 Hz pickup (vpk)
vcm  CMR VSS PWL(0 0 {tramp} 0.1 {t0} 0.1 {t1} {vdd-0.1} {t1+10m} {vdd/2})
vpk  CMS CMR SIN(0 10m 50)
* differential input: 2 mVpp at 37 Hz plus the DC offset steps, split +-half on each side of the common mode
vdp  INPX CMS SIN(0 0.5m 37)
vop  INPS INPX PWL(0 0 {t1} 0 {t1+2m} 10m {t2} 10m {t2+2m} 25m)
vdn  CMS INNX SIN(0 0.5m 37)
von  INNX INNS PWL(0 0 {t1} 0 {t1+2m} 10m {t2} 10m {t2+2m} 25m)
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

xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13 quarail

* next stage: 5 pF of cap_cmim on each output (57.7 um square)
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
* the timing, from the sources that carry it (the operating point at t = 0 has the supply at 0 V)
op
set t0 = "$&v(PT0)"
set tw = "$&v(PTW)"
set nw = "$&v(PNW)"
set ts = "$&v(PTS)"
set vddv = "$&v(PVD)"
let tend = $t0 + $nw*$tw + 2*($ts + $tw) + 1m
set tend = "$&tend"
tran 0.25m $tend 0 0.25m
* start-up: the settled channel at t0, before the ramp
linearize v(VOUTP) v(VOUTN) v(VREF) v(CMR) v(xq.xo.nb) v(xq.xo.pb) v(xq.xo.pfold) v(xq.xo.nfold) v(xq.xo.noa) v(xq.xo.pcas) v(xq.xo.ncas)
let dt = time[1] - time[0]
if abs(dt - 0.25m) > 1u
  echo "ERROR: resampling step $&dt s, not 0.25 ms"
  quit 1
end
let it0 = floor($t0/dt + 0.5) - 4
let vpo = v(VOUTP)[it0]
let vno = v(VOUTN)[it0]
let vro = v(VREF)[it0]
let vnb = v(xq.xo.nb)[it0]
let vpb = v(xq.xo.pb)[it0]
let vpf = v(xq.xo.pfold)[it0]
let vnf = v(xq.xo.nfold)[it0]
let vpc = v(xq.xo.pcas)[it0]
let vnc = v(xq.xo.ncas)[it0]
let tt0 = time[it0]
echo "start-up: at $&tt0 s (VICM 0.1 V) VOUTP $&vpo V, VOUTN $&vno V, VREF $&vro V; NB $&vnb, PB $&vpb, PFOLD $&vpf, NFOLD $&vnf, PCAS $&vpc, NCAS $&vnc V"
let vod = v(VOUTP) - v(VOUTN)
let voc = (v(VOUTP) + v(VOUTN))/2
let np = floor($tw/dt + 0.5)
let nwin = $nw + 2
let gains = vector(nwin)
let vicms = vector(nwin)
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
  let y = vod[$lo,$hi]
  let t = time[$lo,$hi]
  let u = t - mean(t)
  let s1 = sin(2*pi*37*t)
  let c1 = cos(2*pi*37*t)
  let s2 = sin(2*pi*50*t)
  let c2 = cos(2*pi*50*t)
  let f0 = 0*y
  let f1 = 0*y
  let f2 = 0*y
  let ss1 = mean(s1*s1)
  let cc1 = mean(c1*c1)
  let sc1 = mean(s1*c1)
  let ss2 = mean(s2*s2)
  let cc2 = mean(c2*c2)
  let sc2 = mean(s2*c2)
  let uu = mean(u*u)
  let it = 0
  while it < 8
    let r = y - f1 - f2
    let a0 = mean(r)
    let a1 = mean(r*u)/uu
    let f0 = a0 + a1*u
    let r = y - f0 - f2
    let rs = mean(r*s1)
    let rc = mean(r*c1)
    let de = ss1*cc1 - sc1*sc1
    let a37 = (rs*cc1 - rc*sc1)/de
    let b37 = (rc*ss1 - rs*sc1)/de
    let f1 = a37*s1 + b37*c1
    let r = y - f0 - f1
    let rs = mean(r*s2)
    let rc = mean(r*c2)
    let de = ss2*cc2 - sc2*sc2
    let a50 = (rs*cc2 - rc*sc2)/de
    let b50 = (rc*ss2 - rs*sc2)/de
    let f2 = a50*s2 + b50*c2
    let it = it + 1
  end
  let res = sqrt(mean((y - f0 - f1 - f2)^2))*1e6
  let g = sqrt(a37^2 + b37^2)/1m
  let ph = 180*atan(b37/a37)/pi
  let l50 = sqrt(a50^2 + b50^2)*1e6
  let vc = mean(v(CMR)[$lo,$hi])
  let oc = mean(voc[$lo,$hi])
  let gains[k] = g
  let vicms[k] = vc
  if k < $nw
    echo "window $&k: VICM $&vc V, gain $&g V/V (in-phase part $&a37 V, quadrature $&b37 V), 50 Hz in VOUTP-VOUTN $&l50 uV, output CM $&oc V, fit residual $&res uVrms"
  else
    let off = 20m
    if k > $nw
      let off = 50m
    end
    echo "offset window: VICM $&vc V, differential DC offset $&off V: gain $&g V/V, fit residual $&res uVrms"
  end
  let k = k + 1
end
let nm = $nw
let gr = gains[0,nm - 1]
let gmean = mean(gr)
let gdev = 100*vecmax(abs(gr - gmean))/gmean
let imid = floor(nm/2)
let gmid = gains[imid]
let vmid = vicms[imid]
let g20 = gains[nm]
let g50 = gains[nm + 1]
let r20 = 100*g20/gmid
let r50 = 100*g50/gmid
echo "gain over the ramp: mean $&gmean V/V; mid-rail window at VICM $&vmid V"
echo "R8: at VICM = VDD/2 the gain is $&g20 V/V with +20 mV of differential DC offset ($&r20 % of $&gmid) and $&g50 V/V with +50 mV ($&r50 %)"
if gmean > 0
  echo "gain_vv = $&gmid"
  echo "gain_dev_pct = $&gdev"
else
  echo "ERROR: no gain measured"
end
.endc

.end
