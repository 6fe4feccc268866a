* noise: input-referred noise, 0.5 Hz to 150 Hz
* ----------------------------------------------------------------------------------------------------------------
* noise.sp  Input-referred noise of both channels
* ----------------------------------------------------------------------------------------------------------------

* 1e11 Ohm from every node to ground (10 pA at 1 V): DC convergence of the two-channel macro at slow devices
.option rshunt=1e11

.include spice/qr_tia.spice
.include spice/qr_channel.spice
.include spice/quarail_open.spice
.include spice/quarail.spice

vdds VDDS 0 {vdd}
rvdd VDDS VDD 10 noisy=0
vss  VSS 0 0

iib  VDD IBIAS {ibias}
rib  VDD IBIAS 100meg noisy=0
cib  VDD IBIAS 1p

vrs  VREFS VSS {vdd/2}
rvr  VREFS VREF 10k noisy=0
cvr  VREF VSS 100n

* input common mode and differential input
* The differential input is the one source vdp, so .noise refers the output to it. The bench's resistors
* are noiseless (noisy=0), so the figure is the channel's own noise.
vcm  CMS VSS 0.6
vdp  INPS CMS dc 0 ac 1
vdn  CMS INNS 0
rep  INPS INP 51k noisy=0
rep1 INPS INP1 51k noisy=0
cep  INPS INP 47n
cep1 INPS INP1 47n
ren  INNS INN 51k noisy=0
ren1 INNS INN1 51k noisy=0
cen  INNS INN 47n
cen1 INNS INN1 47n

* trim pins at the reset code 8
rt03 VDD T03 10k noisy=0
rt13 VDD T13 10k noisy=0
rt02 VSS T02 10k noisy=0
rt12 VSS T12 10k noisy=0
rt01 VSS T01 10k noisy=0
rt11 VSS T11 10k noisy=0
rt00 VSS T00 10k noisy=0
rt10 VSS T10 10k noisy=0

* step pins at the reset code 32
rs05 VDD S05 10k noisy=0
rs15 VDD S15 10k noisy=0
rs04 VSS S04 10k noisy=0
rs14 VSS S14 10k noisy=0
rs03 VSS S03 10k noisy=0
rs13 VSS S13 10k noisy=0
rs02 VSS S02 10k noisy=0
rs12 VSS S12 10k noisy=0
rs01 VSS S01 10k noisy=0
rs11 VSS S11 10k noisy=0
rs00 VSS S00 10k noisy=0
rs10 VSS S10 10k noisy=0

xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13
+ S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail

* next stage, 5 pF each
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
* Leave the default sparse solver: KLU breaks .noise.
set filetype=ascii
let vddv = @vdds[dc]
let vc1 = 0.3
let vc2 = vddv/2
let vc3 = vddv - 0.3
set vcl = ( "$&vc1" "$&vc2" "$&vc3" )
foreach vset $vcl
  alter vcm dc = $vset
  foreach ch 0 1
    if $ch = 0
      noise v(VOUTP,VOUTN) vdp dec 20 0.5 150 1000
    else
      noise v(VOUTP1,VOUTN1) vdp dec 20 0.5 150 1000
    end
    let vn = inoise_total*1e6
    echo "channel $ch: noise at VICM $vset V, 0.5-150 Hz, input-referred: total $&vn uVrms"
    echo "vn_uvrms = $&vn"
    * contribution table of each channel, read by quarail/noise.py after the run; it fails the run where the
    * channel's Rf (rhigh) make no noise
    write noise_ch{$ch}_vicm_{$vset}.raw
  end
end
.endc

.end
