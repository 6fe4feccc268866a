* opamp_open: qr_opamp open-loop gain into Rf and 5 pF
* ----------------------------------------------------------------------------------------------------------------
* opamp_open.sp  Open-loop gain and unity-gain frequency of qr_opamp
* ----------------------------------------------------------------------------------------------------------------

.include build/xschem/qr_bias.spice
.include build/xschem/qr_opamp.spice

vdds VDDS 0 {vdd}
rvdd VDDS VDD 10
vss  VSS 0 0

iib  VDD IBIAS {ibias}
rib  VDD IBIAS 100meg
cib  VDD IBIAS 1p

* mid-rail reference into INP through its source impedance
vrs  VREFS VSS {vdd/2}
rvr  VREFS INP 10k

xbias VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA qr_bias

* op-amp, its supply through an ammeter
vio  VDD VDDO 0
xoa  VDDO VSS INP INM OUT NOA qr_opamp

* load as in the TIA: Rf to the held summing node, and the next stage
* Rf ends on the mid-rail source, which stands where the closed TIA loop holds INM, so the output drives Rf
* into an AC ground at every frequency of the sweep.
xrf  OUT VREFS VSS rhigh w=0.5u l=55u m=1 b=0
xcl  OUT VSS cap_cmim w=57.7u l=57.7u m=1

* DC loop and test signal at INM
* About 160 MOhm of rhigh holds INM at OUT's DC level, so the operating point is the follower's (as the TIA's
* at idle); the test signal reaches INM through 100 pF and opens the loop above about 10 Hz. The gain is taken
* from the input nodes themselves, so it holds below that too: with INP held, the inputs carry only the tiny
* error signal and no common-mode swing.
vin  INS VREFS dc 0 ac 1
xcdc INS INM cap_cmim w=258u l=258u m=1
xrdc OUT INM VSS rhigh w=0.5u l=50000u m=1 b=0

.control
set num_threads=1
op
let ioa = i(vio)*1e6
let vout = v(OUT)
let verr = (v(INM) - v(INP))*1e3
echo "op: OUT $&vout V, INM - INP $&verr mV"
echo "idd_ua = $&ioa"

ac dec 20 0.1 100meg
let gain = v(OUT)/(v(INP) - v(INM))
let gmag = db(gain)
let gph = cph(gain)*180/pi
let ff = real(frequency)
let a0 = gmag[0]
echo "dc_gain_db = $&a0"

* first unity crossing, log f
let nn = length(gmag)
let kk = 0
let ugf = -1
let phu = 1000
while kk < nn - 1
  if (gmag[kk] >= 0) & (gmag[kk+1] < 0)
    let xa = gmag[kk]/(gmag[kk] - gmag[kk+1])
    let ugf = ff[kk]*(ff[kk+1]/ff[kk])^xa
    let phu = gph[kk] + xa*(gph[kk+1] - gph[kk])
    break
  end
  let kk = kk + 1
end
if ugf > 0
  let ugfk = ugf/1e3
  let pm = 180 + phu
  echo "ugf_khz = $&ugfk"
  echo "pm_deg = $&pm"
else
  echo "ERROR: no unity-gain crossing from 0.1 Hz to 100 MHz (gain $&a0 dB at 0.1 Hz)"
  quit 1
end
.endc

.end
