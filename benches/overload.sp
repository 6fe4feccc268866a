* overload: fold-back under a large differential input
* ----------------------------------------------------------------------------------------------------------------
* overload.sp  Fold-back and linear input range of both channels
* ----------------------------------------------------------------------------------------------------------------

* 1e11 Ohm from every node to ground (10 pA at 1 V): DC convergence of the two-channel macro at slow devices
.option rshunt=1e11

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice
.include spice/quarail.spice

vdds VDDS 0 {vdd}
rvdd VDDS VDD 10
vss  VSS 0 0

iib  VDD IBIAS {ibias}
rib  VDD IBIAS 100meg
cib  VDD IBIAS 1p

vrs  VREFS VSS {vdd/2}
rvr  VREFS VREF 10k
cvr  VREF VSS 100n

* differential generator
* edn repeats vdp with the opposite sign, so one swept source sets VID.
vcm  CMS VSS 0.6
vdp  INPS CMS 0
edn  CMS INNS INPS CMS 1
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

xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13 quarail

* next stage, 5 pF each
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
let vddv = @vdds[dc]
let half = vddv/4
let vc1 = 0.3
let vc2 = vddv/2
let vc3 = vddv - 0.3
set vcl = ( "$&vc1" "$&vc2" "$&vc3" )
set hs = "$&half"
let npts = floor(2*half/1m + 0.5) + 1
set npts = "$&npts"
set vddv = "$&vddv"
foreach vset $vcl
  alter vcm dc = $vset
  dc vdp -$hs $hs 1m
  let vid = 2*v(INPS, CMS)
  foreach ch 0 1
    if $ch = 0
      let vod = v(VOUTP) - v(VOUTN)
    else
      let vod = v(VOUTP1) - v(VOUTN1)
    end
    let n = length(vod)
    if n <> $npts
      echo "ERROR: channel $ch, VICM $vset V: the sweep has $&n points, not $npts"
      quit 1
    end
    if vecmax(abs(vod)) > 2*$vddv
      echo "ERROR: channel $ch, VICM $vset V: the output is not finite"
      quit 1
    end

    * fold-back below the running maximum
    let runmax = vod[0]
    let fall = 0
    let k = 1
    while k < n
      if vod[k] > runmax
        let runmax = vod[k]
      end
      if runmax - vod[k] > fall
        let fall = runmax - vod[k]
      end
      let k = k + 1
    end
    let fallmv = fall*1e3

    * linear input range, gain within 10 %
    let imid = floor(n/2)
    let g0 = (vod[imid + 1] - vod[imid - 1])/(vid[imid + 1] - vid[imid - 1])
    if g0 <= 0
      echo "ERROR: channel $ch, VICM $vset V: small-signal gain $&g0 V/V is not positive"
      quit 1
    end
    let ka = imid
    while ka > 1
      let g = (vod[ka] - vod[ka - 2])/(vid[ka] - vid[ka - 2])
      if g < 0.9*g0 | g > 1.1*g0
        break
      end
      let ka = ka - 1
    end
    let kb = imid
    while kb < n - 2
      let g = (vod[kb + 2] - vod[kb])/(vid[kb + 2] - vid[kb])
      if g < 0.9*g0 | g > 1.1*g0
        break
      end
      let kb = kb + 1
    end
    let lo = vid[ka]*1e3
    let hi = vid[kb]*1e3
    let vodmin = vecmin(vod)
    let vodmax = vecmax(vod)
    echo "channel $ch, VICM $vset V: VOUTP - VOUTN from $&vodmin V to $&vodmax V over VID = -VDD/2 to +VDD/2; small-signal gain $&g0 V/V"
    echo "channel $ch, VICM $vset V: linear input range (gain within 10 %) $&lo mV to $&hi mV"
    echo "foldback_mv = $&fallmv"
  end
  destroy
end
.endc

.end
