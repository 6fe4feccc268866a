* recovery: overload recovery after an electrode pulled to a rail
* ----------------------------------------------------------------------------------------------------------------
* recovery.sp  Electrode of channel 0 pulled to VDD, then VSS
* ----------------------------------------------------------------------------------------------------------------

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice
.include spice/quarail.spice

* ---- supply, bias and reference -------------------------------------------------------------------------------

* The transient starts from the operating point at full supply: a 100 us supply ramp stopped ngspice with
* "timestep too small" at 0.22 ms with steps of 0.25 ms, as in the supply bench.
vdds VDDS 0 {vdd}
rvdd VDDS VDD 10
vss  VSS 0 0

iib  VDD IBIAS {ibias}
rib  VDD IBIAS 100meg
cib  VDD IBIAS 1p

vrs  VREFS VSS {vdd/2}
rvr  VREFS VREF 10k
cvr  VREF VSS 100n

* ---- timing ---------------------------------------------------------------------------------------------------

* Each fault is read against the window that ends 6 ms before it; recovery windows slide from its release.
.param tpull=10m tedge=10u tw={2/37} tstep=2m nwin=60
.param tf1=100m tf2={tf1 + tpull + nwin*tstep + tw + 40m}
.param tend={tf2 + tpull + nwin*tstep + tw + 5m}

.csparam tf1={tf1}
.csparam tf2={tf2}
.csparam tpull={tpull}
.csparam tedge={tedge}
.csparam tw={tw}
.csparam tstep={tstep}
.csparam nwin={nwin}
.csparam tend={tend}

* ---- inputs ---------------------------------------------------------------------------------------------------

vcm  CMS VSS {vdd/2}

* both channels, 2 mVpp at 37 Hz
vdp0 INPX0 CMS SIN(0 0.5m 37)
vdn0 CMS INNS0 SIN(0 0.5m 37)
vdp1 INPS1 CMS SIN(0 0.5m 37)
vdn1 CMS INNS1 SIN(0 0.5m 37)

* The fault: the far end of channel 0's INP electrode moves by VDD/2 with 10 us edges, so it sits on VDD
* (first pull) or VSS (second pull) with the signal on top.
vflt INPS0 INPX0 PWL(0 0 {tf1} 0 {tf1 + tedge} {vdd/2} {tf1 + tpull} {vdd/2} {tf1 + tpull + tedge} 0
+ {tf2} 0 {tf2 + tedge} {-vdd/2} {tf2 + tpull} {-vdd/2} {tf2 + tpull + tedge} 0)

* electrode models
rep0 INPS0 INP0 51k
cep0 INPS0 INP0 47n
ren0 INNS0 INN0 51k
cen0 INNS0 INN0 47n
rep1 INPS1 INP1 51k
cep1 INPS1 INP1 47n
ren1 INNS1 INN1 51k
cen1 INNS1 INN1 47n

* ---- macro and loads ------------------------------------------------------------------------------------------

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
set tend = "$&tend"

tran 0.25m $tend 0 0.25m

* ---- both channels on the simulator's own time points --------------------------------------------------------
* Each channel's tone and offset are fitted before each pull and extrapolated. Channel 1's largest difference
* from that track, from the pull to the end of the recovery windows, is how far it moves; channel 0 has settled
* once its difference stays within 1 % of its tone's amplitude.

let tr = time
let sa = sin(2*pi*37*tr)
let ca = cos(2*pi*37*tr)
let k = 0
while k < 2
  if k = 0
    let tf = tf1
  else
    let tf = tf2
  end
  set kk = "$&k"
  let trel = tf + tpull + tedge
  let ta = tf - 6m - tw
  let tb = tf - 6m
  let m = (tr ge ta) & (tr le tb)
  let nm = mean(m)*length(m)
  if nm < 20
    echo "ERROR: $&nm time points in the reference window before pull $&k"
    quit 1
  end
  let span = (tr ge tf) & (tr le trel + nwin*tstep + tw)
  let after = (tr ge trel) & (tr le trel + nwin*tstep + tw)
  let ch = 0
  while ch < 2
    if ch = 0
      let y = v(VOUTP0) - v(VOUTN0)
    else
      let y = v(VOUTP1) - v(VOUTN1)
    end
    * tone and offset, by projection on the mean-free sine and cosine
    let y0 = mean(m*y)/mean(m)
    let s0 = mean(m*sa)/mean(m)
    let c0 = mean(m*ca)/mean(m)
    let ss = mean(m*(sa - s0)^2)
    let cc = mean(m*(ca - c0)^2)
    let sc = mean(m*(sa - s0)*(ca - c0))
    let ys = mean(m*(y - y0)*(sa - s0))
    let yc = mean(m*(y - y0)*(ca - c0))
    let de = ss*cc - sc*sc
    let a = (ys*cc - yc*sc)/de
    let b = (yc*ss - ys*sc)/de
    let off = y0 - a*s0 - b*c0
    let amp = sqrt(a^2 + b^2)
    let d = abs(y - off - a*sa - b*ca)
    let fit = vecmax(m*d)/amp*100
    if ch = 0
      let tlast = vecmax(after*(d gt 0.01*amp)*tr)
      if tlast = 0
        let tlast = trel
      end
      let tset = (tlast - trel)*1e3
      set settle_$kk = "$&tset"
      set fit0_$kk = "$&fit"
    else
      let mv = vecmax(span*d)*1e3
      set move_$kk = "$&mv"
      set fit1_$kk = "$&fit"
    end
    let ch = ch + 1
  end
  let k = k + 1
end

* ---- window readings of both channels --------------------------------------------------------------------------

linearize v(VOUTP0) v(VOUTN0) v(VOUTP1) v(VOUTN1) v(INP0) v(INN0)
let dt = time[1] - time[0]
if abs(dt - 0.25m) > 1u
  echo "ERROR: resampling step $&dt s, not 0.25 ms"
  quit 1
end
let vod0 = v(VOUTP0) - v(VOUTN0)
let vodb = v(VOUTP1) - v(VOUTN1)
let np = floor(tw/dt + 0.5)

* Gain of one window: 37 Hz amplitude over 1 mV, with offset, slope and curvature removed first. The sine and
* cosine are made orthogonal to the polynomial, so the two-tone solve gives the least-squares amplitude.
let ga0 = vector(2*(nwin + 1))
let ga1 = vector(2*(nwin + 1))
let k = 0
while k < 2
  if k = 0
    let tf = tf1
  else
    let tf = tf2
  end
  let j = 0
  while j <= nwin
    if j = 0
      let ta = tf - 6m - tw
    else
      let ta = tf + tpull + tedge + (j - 1)*tstep
    end
    let lo = floor(ta/dt + 0.5)
    let hi = lo + np - 1
    set lo = "$&lo"
    set hi = "$&hi"
    let t = time[$lo,$hi]
    let u = t - mean(t)
    let uu = mean(u*u)
    let q = u*u - uu
    let qq = mean(q*q)
    let s = sin(2*pi*37*t)
    let c = cos(2*pi*37*t)
    let s = s - mean(s) - mean(s*u)/uu*u - mean(s*q)/qq*q
    let c = c - mean(c) - mean(c*u)/uu*u - mean(c*q)/qq*q
    let ss = mean(s*s)
    let cc = mean(c*c)
    let sc = mean(s*c)
    let de = ss*cc - sc*sc
    let i = k*(nwin + 1) + j
    let ch = 0
    while ch < 2
      if ch = 0
        let y = vod0[$lo,$hi]
      else
        let y = vodb[$lo,$hi]
      end
      let ys = mean(y*s)
      let yc = mean(y*c)
      let a = (ys*cc - yc*sc)/de
      let b = (yc*ss - ys*sc)/de
      if ch = 0
        let ga0[i] = sqrt(a^2 + b^2)/1m
      else
        let ga1[i] = sqrt(a^2 + b^2)/1m
      end
      let ch = ch + 1
    end
    let j = j + 1
  end
  let k = k + 1
end

* ---- results --------------------------------------------------------------------------------------------------

let tstepms = tstep*1e3
let twms = tw*1e3
echo "windows of $&twms ms, sliding by $&tstepms ms from each release (10 us after the pull ends)"
let k = 0
while k < 2
  if k = 0
    let tf = tf1
    set rail = VDD
  else
    let tf = tf2
    set rail = VSS
  end

  * output during the pull, over its last 5 ms
  let lo = floor((tf + tpull - 5m)/dt + 0.5)
  let hi = floor((tf + tpull)/dt + 0.5)
  set lo = "$&lo"
  set hi = "$&hi"
  let vmid = mean(vod0[$lo,$hi])
  let vpo = mean(v(VOUTP0)[$lo,$hi])
  let vno = mean(v(VOUTN0)[$lo,$hi])
  let vin = mean(v(INP0)[$lo,$hi])
  if vmid > 0
    set side = positive
  else
    set side = negative
  end
  echo "pull to $rail: INP0 at $&vin V; VOUTP0 - VOUTN0 saturates on the $side side at $&vmid V (VOUTP0 $&vpo V, VOUTN0 $&vno V)"

  * recovery: the first window from which every later one reads within 1 % of the reference
  let i0 = k*(nwin + 1)
  let gref = ga0[i0]
  let gref1 = ga1[i0]
  if gref <= 0 | gref1 <= 0
    echo "ERROR: pull to $rail: no reference gain (channel 0 $&gref, channel 1 $&gref1 V/V)"
    quit 1
  end
  let dev = 100*(ga0[i0 + 1, i0 + nwin] - gref)/gref
  let dev1 = 100*(ga1[i0 + 1, i0 + nwin] - gref1)/gref1
  let jr = -1
  let j = nwin - 1
  while j >= 0
    if abs(dev[j]) > 1
      let jr = j
      break
    end
    let j = j - 1
  end
  if jr = nwin - 1
    let dlast = dev[jr]
    echo "ERROR: pull to $rail: channel 0's gain is not back within 1 % in the last window ($&dlast %)"
    quit 1
  end
  let trec = (jr + 1)*tstep*1e3
  let dfirst = dev[0]
  let dw1 = vecmax(abs(dev1))
  echo "pull to $rail: channel 0 gain $&gref V/V before the pull, $&dfirst % off in the window that starts at release"
  echo "pull to $rail: channel 1 gain $&gref1 V/V before the pull, at most $&dw1 % off in the recovery windows"
  if k = 0
    set mv = "$move_0"
    set st = "$settle_0"
    set fa = "$fit0_0"
    set fb = "$fit1_0"
  else
    set mv = "$move_1"
    set st = "$settle_1"
    set fa = "$fit0_1"
    set fb = "$fit1_1"
  end
  echo "pull to $rail: channel 1's VOUTP1 - VOUTN1 moves by at most $mv mV from its fitted track (fit residual $fb % of the tone before the pull)"
  echo "pull to $rail: channel 0's VOUTP0 - VOUTN0 back within 1 % of its tone's amplitude of its fitted track $st ms after release (fit residual $fa %)"
  echo "pull to $rail: channel 0's gain back within 1 % in every window that starts $&trec ms or more after release"
  echo "recovery_ms = $&trec"
  echo "settle_ms = $st"
  echo "crosstalk_move_mv = $mv"
  let k = k + 1
end
.endc

.end
