* input_gm: qr_input Gm over the input common mode
* ----------------------------------------------------------------------------------------------------------------
* input_gm.sp  Input stage Gm over the input common mode
* ----------------------------------------------------------------------------------------------------------------

.include spice/qr_tia.spice
.include build/xschem/qr_bias.spice
.include build/xschem/qr_fold.spice
.include build/xschem/qr_opamp.spice
.include build/xschem/qr_rf.spice

vdds VDDS 0 {vdd}
rvdd VDDS VDD 10
vss  VSS 0 0

iib  VDD IBIAS {ibias}
rib  VDD IBIAS 100meg
cib  VDD IBIAS 1p

vrs  VREFS VSS {vdd/2}
rvr  VREFS VREF 10k
cvr  VREF VSS 100n

* input common mode and differential input
vcm  CMS VSS 0.6
vdp  INPS CMS 0.0005
vdn  CMS INNS 0.0005
rep  INPS INP 51k
cep  INPS INP 47n
ren  INNS INN 51k
cen  INNS INN 47n

* trim pins at the reset code 8
rt3  VDD T3 10k
rt2  VSS T2 10k
rt1  VSS T1 10k
rt0  VSS T0 10k

xbias VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA qr_bias
xin   VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTPI FTNI FBPI FBNI RN qr_input

* ammeters, fold node to input stage
* The four currents are summed with signs, so the compensation currents, common to both sides, cancel.
vatp  FTP FTPI 0
vatn  FTN FTNI 0
vabp  FBP FBPI 0
vabn  FBN FBNI 0

* fold, TIAs and 5 pF loads
xfold VDD VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN qr_fold
xtia  VDD VSS OUTP OUTN VOUTP VOUTN VOUTP VOUTN VREF NOA qr_tia
xclp  VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xcln  VOUTN VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
* ---- operating point at mid-rail ----
op
let vddv = v(VDDS)
let vmid = vddv/2
set vmid = "$&vmid"
alter vcm dc = $vmid
op
let vddv = v(VDD)
let vftp = v(FTP)
let vfbp = v(FBP)
let vsn = v(xin.sn)
let vsp = v(xin.sp)
echo "mid-rail: VDD $&vddv V, FTP $&vftp V, FBP $&vfbp V, SN $&vsn V, SP $&vsp V"
set vddv = "$&vddv"

* ---- Gm sweeps at +1 mV and -1 mV ----
* Steps of at most 25 mV resolve both hand-overs. The stop lies a quarter step past VDD - 0.1 V so that
* rounding cannot drop the last point.
let span = $vddv - 0.2
let npts = ceil(span/0.025)
let stp = span/npts
let stopv = $vddv - 0.1 + stp/4
set stp = "$&stp"
set npts = "$&npts"
set stopv = "$&stopv"
alter vdp dc = 0.0005
alter vdn dc = 0.0005
dc vcm 0.1 $stopv $stp
let ida = vatp#branch - vatn#branch + vabp#branch - vabn#branch
set pp = $curplot
alter vdp dc = -0.0005
alter vdn dc = -0.0005
dc vcm 0.1 $stopv $stp
let idb = vatp#branch - vatn#branch + vabp#branch - vabn#branch
let np = length(idb)
let npp = length({$pp}.ida)
if np <> npp | np <> $npts + 1
  echo "ERROR: the two sweeps differ in length or from the plan ($&np, $&npp points; planned $npts steps)"
  quit 1
end
let gm = ({$pp}.ida - idb)/0.002
let gmu = gm*1e6
let vicm = v(CMS)
let gmean = mean(gm)
if gmean <= 0
  echo "ERROR: mean Gm is not positive ($&gmean S)"
  quit 1
end
let gdev = 100*vecmax(abs(gm - gmean))/gmean
let gmeanu = gmean*1e6
let gmaxu = vecmax(gm)*1e6
let gminu = vecmin(gm)*1e6
echo "Gm over VICM 0.1 V to VDD - 0.1 V, $&np points of $stp V: mean $&gmeanu uS, max $&gmaxu uS, min $&gminu uS"
print vicm gmu
echo "gm_dev_pct = $&gdev"
.endc

.end
