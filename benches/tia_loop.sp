* tia_loop: phase margin of each transimpedance loop, in the product's own channel, at three input common modes
*
* The macro is quarail_open, the level that quarail closes: a Tian loop-gain probe sits between each TIA output
* (VOUTP0, VOUTN0) and the far end of its feedback resistor (VFBP0, VFBN0). The probe is a 0 V source in series
* (vz*) and a current source into the FB side (iz*), both 0 at DC, so the operating point is the closed-loop one.
* Two AC runs per loop:
*   run V (vz = 1, iz = 0): Tv = -v(OUT)/v(FB)
*   run I (vz = 0, iz = 1): Ti = i(vz)/(1 - i(vz)), the ratio of the injected current that flows into the
*                           op-amp output to the one that flows into Rf
*   T = (Tv Ti - 1)/(Tv + Ti + 2)   (exact for a bilateral loop; Middlebrook 1975, Tian et al. 2001)
* pm_deg = 180 + phase(T) at the first |T| = 1 crossing. Printed for VOUTP then VOUTN at VICM = 0.3 V, VDD/2
* and VDD - 0.3 V: six lines. A measure that fails prints pm_deg = 0 with an ERROR line (a failed .meas keeps
* its old value, so every one is checked).
* The differential input is a DC source vid in series with the INP electrode model (.param vid, 0 by default);
* a large vid drives each op-amp output to the whole current that the fold delivers to one side.
*
* Sources, all through real source impedances: supply {vdd}; IBIAS = {ibias} into the pin from a source of
* 1 GOhm || 1 pF; VREF = {vdd}/2 through 10 kOhm with 100 nF to VSS; each channel input from the common-mode
* source through a 51 kOhm || 47 nF electrode model; trim pins T3..T0 = 1000 (reset code 8) through 10 kOhm.
* Each OUT is loaded with 5 pF of cap_cmim (the next stage).

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice

.param vid = 0

vdd  VDD 0 {vdd}
vss  VSS 0 0

* bias current and reference
iib  VDD IBIAS {ibias}
rib  VDD IBIAS 1G
cib  IBIAS VSS 1p
vrs  VREFS VSS {vdd/2}
rvr  VREFS VREF 10k
cvr  VREF VSS 100n

* input common mode through the electrode model on each input, vid in series on the INP side
vcm  CMS VSS 0.6
vid  INPS CMS {vid}
rep  INPS INP 51k
rep1 INPS INP1 51k
cep  INPS INP 47n
cep1 INPS INP1 47n
ren  CMS INN 51k
ren1 CMS INN1 51k
cen  CMS INN 47n
cen1 CMS INN1 47n

* trim code 1000 through resistors
rt03 VDD T03 10k
rt13 VDD T13 10k
rt02 VSS T02 10k
rt12 VSS T12 10k
rt01 VSS T01 10k
rt11 VSS T11 10k
rt00 VSS T00 10k
rt10 VSS T10 10k

* the three common modes, read back in .control
vcl  CML VSS 0.3
vcc  CMC VSS {vdd/2}
vch  CMH VSS {vdd-0.3}

xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN FBTP FBTN INP1 INN1 VOUTP1 VOUTN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13 quarail_open

* Tian probes: FB side (x) minus OUT side (y) = vz; iz injects into the FB side
vzp  FBTP VOUTP dc 0 ac 0
izp  VSS FBTP dc 0 ac 0
vzn  FBTN VOUTN dc 0 ac 0
izn  VSS FBTN dc 0 ac 0

* next-stage load on each output: 5 pF of cap_cmim (57.7 um square at 1.5 fF/um2)
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
op
let vtmp = v(CML)
set vcm0 = "$&vtmp"
let vtmp = v(CMC)
set vcm1 = "$&vtmp"
let vtmp = v(CMH)
set vcm2 = "$&vtmp"
foreach icm 0 1 2
  if $icm = 0
    alter vcm dc = $vcm0
  end
  if $icm = 1
    alter vcm dc = $vcm1
  end
  if $icm = 2
    alter vcm dc = $vcm2
  end
  op
  let vtmp = v(CMS)
  set vicm = "$&vtmp"
  let vidv = v(INPS) - v(CMS)
  echo "op: vicm $vicm V  vid $&vidv V  voutp $&v(VOUTP) V  voutn $&v(VOUTN) V  vref $&v(VREF) V"
  foreach iside 0 1
    if $iside = 0
      set side = p
      alter @vzp[acmag] = 1
      alter @izp[acmag] = 0
      alter @vzn[acmag] = 0
      alter @izn[acmag] = 0
      ac dec 40 10 100meg
      let tv = -v(VOUTP)/v(FBTP)
      set pv = $curplot
      alter @vzp[acmag] = 0
      alter @izp[acmag] = 1
      ac dec 40 10 100meg
      let ti = i(vzp)/(1 - i(vzp))
    else
      set side = n
      alter @vzp[acmag] = 0
      alter @izp[acmag] = 0
      alter @vzn[acmag] = 1
      alter @izn[acmag] = 0
      ac dec 40 10 100meg
      let tv = -v(VOUTN)/v(FBTN)
      set pv = $curplot
      alter @vzn[acmag] = 0
      alter @izn[acmag] = 1
      ac dec 40 10 100meg
      let ti = i(vzn)/(1 - i(vzn))
    end
    let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    let tmag = db(tl)
    let tph = cph(tl)*180/pi
    * first downward unity crossing, interpolated in log f (the loop gain is read here with vector
    * operations rather than .meas, so that no line but pm_deg prints as a figure)
    let ff = real(frequency)
    let nn = length(tmag)
    let kk = 0
    let ugf = -1
    let phu = 1000
    let a10 = tmag[0]
    while kk < nn - 1
      if (tmag[kk] >= 0) & (tmag[kk+1] < 0)
        let xa = tmag[kk]/(tmag[kk] - tmag[kk+1])
        let ugf = ff[kk]*(ff[kk+1]/ff[kk])^xa
        let phu = tph[kk] + xa*(tph[kk+1] - tph[kk])
        break
      end
      let kk = kk + 1
    end
    if ugf > 0 & phu < 999 & a10 > 0
      let pm = 180 + phu
      let ugfk = ugf/1e3
      echo "tia $side vicm $vicm V: loop gain $&a10 dB at 10 Hz, unity at $&ugfk kHz"
      echo "pm_deg = $&pm"
    else
      echo "ERROR: tia $side vicm $vicm V: loop-gain measure failed (ugf $&ugf, phase $&phu, a10 $&a10)"
      echo "pm_deg = 0"
      set anyfail = 1
    end
    alter @vzp[acmag] = 0
    alter @izp[acmag] = 0
    alter @vzn[acmag] = 0
    alter @izn[acmag] = 0
  end
end
if $?anyfail
  echo "ERROR: a loop-gain measure failed (its pm_deg is printed as 0)"
end
.endc

.end
