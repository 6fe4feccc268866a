* noise: input-referred noise of the channel, 0.5 Hz to 150 Hz, from .noise on the transistors
*
* .noise of V(VOUTP) - V(VOUTN) referred to the differential input source vdp, integrated from 0.5 to 150 Hz
* (20 points a decade), at VICM = 0.3 V, VDD/2 and VDD - 0.3 V: vn_uvrms is printed three times, once for each.
* The default sparse solver is used (KLU breaks .noise). Each run's DC operating point is the closed-loop one.
* The bench's own resistors (supply, IBIAS shunt, VREF filter, electrode models, trim-pin resistors) are
* noiseless: the figure is the channel's own noise, on its transistors and its kit resistors.
*
* Contribution table (R1, R4): each run writes its integrated noise to noise_vicm_<VICM>.raw, and the post
* script (python3 -m quarail.noise) groups every device's share by its role, found from the device's nets in its
* own cell, so the table closes on extracted devices too; a device whose role its nets do not show is listed.
* rhigh check: the run fails (no vn_uvrms printed) unless both Rf (rhigh) make noise in .noise.
*
* Sources, each through a real source impedance: supply {vdd} through 10 Ohm; IBIAS = {ibias} from VDD into
* the pin with 100 MOhm || 1 pF across the source; VREF = {vdd}/2 through 10 kOhm with 100 nF to VSS; each input
* through a 51 kOhm || 47 nF electrode model; trim pins T3..T0 = 1000 (reset code 8) through 10 kOhm. Each
* output is loaded by 5 pF of cap_cmim (the next stage).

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

* input common mode (vcm); the differential input is one source on the INP side (vdp), so .noise refers the
* output to it; INN sits at the common mode. The bench resistors make no noise (noisy=0): vn is the channel's.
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

rt03 VDD T03 10k noisy=0
rt13 VDD T13 10k noisy=0
rt02 VSS T02 10k noisy=0
rt12 VSS T12 10k noisy=0
rt01 VSS T01 10k noisy=0
rt11 VSS T11 10k noisy=0
rt00 VSS T00 10k noisy=0
rt10 VSS T10 10k noisy=0

xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13 quarail

* next stage: 5 pF of cap_cmim on each output (57.7 um square)
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
set filetype=ascii
let vddv = @vdds[dc]
let vc1 = 0.3
let vc2 = vddv/2
let vc3 = vddv - 0.3
set vcl = ( "$&vc1" "$&vc2" "$&vc3" )
set anyfail = 0
foreach vset $vcl
  alter vcm dc = $vset
  foreach ch 0 1
    if $ch = 0
      noise v(VOUTP,VOUTN) vdp dec 20 0.5 150 1000
    else
      noise v(VOUTP1,VOUTN1) vdp dec 20 0.5 150 1000
    end
    let vn = inoise_total*1e6
    let rfp = "inoise_total_n.xq.xo.xch{$ch}.xtiap.xrf.nr1 "*1e6
    let rfn = "inoise_total_n.xq.xo.xch{$ch}.xtian.xrf.nr1 "*1e6
    set bad = 0
    if rfp <= 0 | rfn <= 0
      echo "ERROR: channel $ch: an Rf (rhigh) makes no noise in .noise at VICM $vset V (Rf p $&rfp, n $&rfn uVrms)"
      set anyfail = 1
      set bad = 1
    end
    echo "channel $ch: noise at VICM $vset V, 0.5-150 Hz, input-referred: total $&vn uVrms; Rf p $&rfp, Rf n $&rfn uVrms"
    * contribution table of channel 0 only (the post script)
    if $ch = 0
      write noise_vicm_{$vset}.raw
    end
    if $bad = 0
      echo "vn_uvrms = $&vn"
    end
  end
end
.endc

.end
