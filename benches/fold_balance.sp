* fold_balance: qr_fold side-to-side current balance with equal inputs
* ----------------------------------------------------------------------------------------------------------------
* fold_balance.sp  Folded cascode side-to-side current balance
* ----------------------------------------------------------------------------------------------------------------

.include spice/qr_tia.spice
.include build/xschem/qr_bias.spice
.include build/xschem/qr_input.spice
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

* both inputs on one common mode through the electrode impedances
vcm  CMS VSS 0.6
rep  CMS INP 51k
cep  CMS INP 47n
ren  CMS INN 51k
cen  CMS INN 47n

* trim pins at the reset code 8
rt3  VDD T3 10k
rt2  VSS T2 10k
rt1  VSS T1 10k
rt0  VSS T0 10k

xbias VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA qr_bias
xin   VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTPI FTNI FBPI FBNI RN qr_input

* ammeters: fold nodes to the input stage, outputs to the TIAs, fold supply
vatp  FTP FTPI 0
vatn  FTN FTNI 0
vabp  FBP FBPI 0
vabn  FBN FBNI 0
vop   OUTP OUTPT 0
von   OUTN OUTNT 0
vfdd  VDD VDDF 0

xfold VDDF VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN qr_fold

* TIAs and 5 pF loads
xtia  VDD VSS OUTPT OUTNT VOUTP VOUTN VOUTP VOUTN VREF NOA qr_tia
xclp  VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xcln  VOUTN VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
let vddv = @vdds[dc]
let vicm = vector(3)
let vicm[0] = 0.3
let vicm[1] = vddv/2
let vicm[2] = vddv - 0.3
let outdiff = vector(3)
let folddiff = vector(3)
let foldcur = vector(3)
let vodiff = vector(3)

* ---- operating point at each VICM ----
* The fold's own imbalance is its sources less its sinks, side P against side N. By the fold's KCL that is the
* output current plus the currents that leave through the fold nodes, so the input stage's own mismatch,
* which the ammeters see at FTP to FBN, is taken out of it.
let k = 0
while k < 3
  let v = vicm[k]
  alter vcm dc = $&v
  op
  let iout = i(vop) - i(von)
  let iin = i(vatp) - i(vatn) + i(vabp) - i(vabn)
  let outdiff[k] = iout*1e9
  let folddiff[k] = (iout + iin)*1e9
  let foldcur[k] = i(vfdd)*1e6
  let vodiff[k] = (v(VOUTP) - v(VOUTN))*1e3
  let k = k + 1
end

* ---- figures ----
set width=120
echo "VICM (V), OUTP - OUTN (nA), fold's own (nA), VOUTP - VOUTN (mV), fold supply (uA):"
print vicm outdiff folddiff vodiff foldcur
let d = outdiff[0]
echo "out_diff_low_na = $&d"
let d = outdiff[1]
echo "out_diff_mid_na = $&d"
let d = outdiff[2]
echo "out_diff_high_na = $&d"
let d = folddiff[0]
echo "fold_diff_low_na = $&d"
let d = folddiff[1]
echo "fold_diff_mid_na = $&d"
let d = folddiff[2]
echo "fold_diff_high_na = $&d"
let d = vecmax(abs(outdiff))
echo "out_diff_worst_na = $&d"
let d = vecmax(abs(folddiff))
echo "fold_diff_worst_na = $&d"
let d = vecmax(folddiff) - vecmin(folddiff)
echo "fold_diff_span_na = $&d"
let d = foldcur[1]
echo "fold_current_ua = $&d"
.endc

.end
