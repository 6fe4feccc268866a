* overload: fold-back under a large differential input
* ----------------------------------------------------------------------------------------------------------------
* overload.sp  Fold-back and linear input range of both channels
* ----------------------------------------------------------------------------------------------------------------

* 1e11 Ohm from every node to ground (10 pA at 1 V): DC convergence of the two-channel macro at slow devices.
* It moves the saturated transfer at fast_hot by about 1.3 mV (doc/failures.md).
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

* differential generators, one a channel
* edn0 and edn1 repeat vdp0 and vdp1 with the opposite sign, so one swept source sets a channel's VID.
vcm  CMS VSS 0.6
vdp0 INPS0 CMS 0
edn0 CMS INNS0 INPS0 CMS 1
vdp1 INPS1 CMS 0
edn1 CMS INNS1 INPS1 CMS 1
rep  INPS0 INP 51k
rep1 INPS1 INP1 51k
cep  INPS0 INP 47n
cep1 INPS1 INP1 47n
ren  INNS0 INN 51k
ren1 INNS1 INN1 51k
cen  INNS0 INN 47n
cen1 INNS1 INN1 47n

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
set wr_singlescale
set wr_vecnames
let vddv = @vdds[dc]
let half = vddv/4
let vc1 = 0.3
let vc2 = vddv/2
let vc3 = vddv - 0.3
set vcl = ( "$&vc1" "$&vc2" "$&vc3" )
* 2 mV steps of each generator (4 mV of VID), to a whole number of steps at or beyond VDD/4
let nsteps = ceil(half/2m - 1e-6)
let half = nsteps*2m
set hs = "$&half"
let npts = nsteps + 1
set npts = "$&npts"
set vddv = "$&vddv"

* Each channel in turn, the other held at VID = 0 on its own electrode model. Each side of the transfer is swept
* from VID = 0 outwards: the two-channel macro swept from -VDD/2 upwards at fast_hot crawled through transient
* operating points at every step beyond about |VID| = 0.62 V (doc/failures.md).
foreach vset $vcl
  alter vcm dc = $vset
  foreach ch 0 1
    if $ch = 0
      set qc = 1
    else
      set qc = 0
    end
    foreach side 0 1
      if $side = 0
        dc vdp$ch 0 $hs 2m
      else
        dc vdp$ch 0 -$hs -2m
      end
      let vid = 2*v(INPS$ch, CMS)
      if $ch = 0
        let vod = v(VOUTP) - v(VOUTN)
        let voq = v(VOUTP1) - v(VOUTN1)
      else
        let vod = v(VOUTP1) - v(VOUTN1)
        let voq = v(VOUTP) - v(VOUTN)
      end
      wrdata transfer_ch{$ch}_vicm{$vset}_side{$side}.txt vid vod
      let n = length(vod)
      if n <> $npts
        echo "ERROR: channel $ch, VICM $vset V, sweep $side: $&n points, not $npts"
        quit 1
      end
      if vecmax(abs(vod)) > 2*$vddv
        echo "ERROR: channel $ch, VICM $vset V, sweep $side: the output is not finite"
        quit 1
      end

      * side 0 (VID rising): fall below the running maximum; side 1 (VID falling): rise above the running
      * minimum, which is a fall as VID rises
      let ext = vod[0]
      let fall = 0
      let k = 1
      while k < n
        if $side = 0
          if vod[k] > ext
            let ext = vod[k]
          end
          let d = ext - vod[k]
        else
          if vod[k] < ext
            let ext = vod[k]
          end
          let d = vod[k] - ext
        end
        if d > fall
          let fall = d
        end
        let k = k + 1
      end

      * linear range: incremental gain over each step outwards, within 10 % of its value over the first step;
      * the edge is interpolated between the middles of the last step inside and the first step outside
      let k = 0
      let edge = vid[n - 1]*1e3
      while k < n - 1
        let g = (vod[k + 1] - vod[k])/(vid[k + 1] - vid[k])
        if k = 0
          let gs = g
          let gp = g
        end
        if g < 0.9*gs | g > 1.1*gs
          let bound = 0.9*gs
          if g > 1.1*gs
            let bound = 1.1*gs
          end
          let mp = (vid[k - 1] + vid[k])/2
          let mk = (vid[k] + vid[k + 1])/2
          let edge = (mp + (mk - mp)*(gp - bound)/(gp - g))*1e3
          break
        end
        let gp = g
        let k = k + 1
      end
      let xt = vecmax(abs(voq - voq[0]))*1e3
      let v1 = vod[1]
      let d1 = vid[1]
      let vmin = vecmin(vod)
      let vmax = vecmax(vod)
      set fall_$side = "$&fall"
      set edge_$side = "$&edge"
      set xt_$side = "$&xt"
      set v1_$side = "$&v1"
      set d1_$side = "$&d1"
      set min_$side = "$&vmin"
      set max_$side = "$&vmax"
      destroy
    end

    * VID < 0 lies below VID > 0: the highest output of the lower side over the lowest of the upper side is a fall too
    let fall = ($max_1) - ($min_0)
    if $fall_0 > fall
      let fall = $fall_0
    end
    if $fall_1 > fall
      let fall = $fall_1
    end
    let fallmv = fall*1e3
    let g0 = (($v1_0) - ($v1_1))/(($d1_0) - ($d1_1))
    if g0 <= 0
      echo "ERROR: channel $ch, VICM $vset V: small-signal gain $&g0 V/V is not positive"
      quit 1
    end
    let xt = $xt_0
    if $xt_1 > xt
      let xt = $xt_1
    end
    echo "channel $ch, VICM $vset V: VOUTP - VOUTN from $min_1 V to $max_0 V over VID = -VDD/2 to +VDD/2; small-signal gain $&g0 V/V"
    echo "channel $ch, VICM $vset V: linear input range (gain within 10 %) $edge_1 mV to $edge_0 mV"
    echo "channel $ch, VICM $vset V: largest move of channel $qc's VOUTP - VOUTN meanwhile $&xt mV"
    echo "foldback_mv = $&fallmv"
  end
end
.endc

.end
