* tia_loop: phase margin of the four TIA loops
* ----------------------------------------------------------------------------------------------------------------
* tia_loop.sp  Loop gain and phase margin of the four TIAs
* ----------------------------------------------------------------------------------------------------------------

* 1e11 Ohm from every node to ground (10 pA at 1 V): DC convergence of the two-channel macro at slow devices
.option rshunt=1e11

* Each AC run solves its own operating point, most of its cost; keepopinfo keeps it as a plot, so the op line
* is read from the first run at each common mode and no separate op is solved.
.option keepopinfo

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice

.param vid = 0

vdds VDDS 0 {vdd}
rvdd VDDS VDD 10
vss  VSS 0 0

* bias current and reference
iib  VDD IBIAS {ibias}
rib  VDD IBIAS 100meg
cib  VDD IBIAS 1p
vrs  VREFS VSS {vdd/2}
rvr  VREFS VREF 10k
cvr  VREF VSS 100n

* input common mode and vid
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

* the three common modes, read by .control
vcl  CML VSS 0.3
vcc  CMC VSS {vdd/2}
vch  CMH VSS {vdd-0.3}

xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN FBTP FBTN INP1 INN1 VOUTP1 VOUTN1 FBTP1 FBTN1 T00 T01 T02 T03 T10 T11 T12 T13
+ S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail_open

* Tian probes, T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook 1975, Tian et al. 2001)
* vz is the FB side minus the OUT side; iz injects into the FB side.
vzp  FBTP VOUTP dc 0 ac 0
izp  VSS FBTP dc 0 ac 0
vzn  FBTN VOUTN dc 0 ac 0
izn  VSS FBTN dc 0 ac 0
vzp1 FBTP1 VOUTP1 dc 0 ac 0
izp1 VSS FBTP1 dc 0 ac 0
vzn1 FBTN1 VOUTN1 dc 0 ac 0
izn1 VSS FBTN1 dc 0 ac 0

* next stage, 5 pF each (57.7 um square at 1.5 fF/um2)
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
let vtmp = @vcl[dc]
set vcm0 = "$&vtmp"
let vtmp = @vcc[dc]
set vcm1 = "$&vtmp"
let vtmp = @vch[dc]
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
  foreach iside 0 1
    if $iside = 0
      set side = p
    else
      set side = n
    end

    * run V, both channels
    * Both channels inject in the same run: they share only bias nets and VREF, which carry no differential
    * signal. The P and N loops of a channel do not: injected together, they read 0.33 deg less at typical.
    * The span holds the unity-gain frequency (about 124 kHz at typical, 50 to 200 kHz by design) with a
    * factor of five to spare on each side, and a loop that does not cross within it fails the run.
    alter @vz{$side}[acmag] = 1
    alter @vz{$side}1[acmag] = 1
    ac dec 20 10k 1meg
    let tv0 = -v(VOUT{$side})/v(FBT{$side})
    let tv1 = -v(VOUT{$side}1)/v(FBT{$side}1)
    set pv = $curplot

    * operating point of this run
    if $iside = 0
      setplot previous
      let vtmp = v(CMS)
      set vicm = "$&vtmp"
      let vidv = v(INPS) - v(CMS)
      echo "op: vicm $vicm V  vid $&vidv V  voutp $&v(VOUTP) V  voutn $&v(VOUTN) V  vref $&v(VREF) V"
      setplot $pv
    end

    * run I, both channels
    alter @vz{$side}[acmag] = 0
    alter @vz{$side}1[acmag] = 0
    alter @iz{$side}[acmag] = 1
    alter @iz{$side}1[acmag] = 1
    ac dec 20 10k 1meg
    let ti0 = i(vz{$side})/(1 - i(vz{$side}))
    let ti1 = i(vz{$side}1)/(1 - i(vz{$side}1))
    alter @iz{$side}[acmag] = 0
    alter @iz{$side}1[acmag] = 0

    foreach ch 0 1
      if $ch = 0
        let tl = ({$pv}.tv0*ti0 - 1)/({$pv}.tv0 + ti0 + 2)
      else
        let tl = ({$pv}.tv1*ti1 - 1)/({$pv}.tv1 + ti1 + 2)
      end
      let tmag = db(tl)
      let tph = cph(tl)*180/pi

      * first unity crossing, log f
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
        echo "channel $ch tia $side vicm $vicm V: loop gain $&a10 dB at 10 kHz, unity at $&ugfk kHz"
        echo "pm_deg = $&pm"
      else
        echo "ERROR: channel $ch tia $side vicm $vicm V: no unity-gain crossing from 10 kHz to 1 MHz (loop gain $&a10 dB at 10 kHz)"
        set anyfail = 1
      end
    end
  end
end
if $?anyfail
  echo "ERROR: a loop has no unity-gain crossing in the span: no phase margin for it"
  quit 1
end
.endc

.end
