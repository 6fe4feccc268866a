* input_match: input stage offset and residual spread
* ----------------------------------------------------------------------------------------------------------------
* input_match.sp  Input stage offset and CM residual, one sample
* ----------------------------------------------------------------------------------------------------------------

.include spice/qr_tia.spice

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
vdp  INPS CMS 0
vdn  CMS INNS 0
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
op
let vddv = v(VDDS)
set vddv = "$&vddv"

* The differential current sums the four outputs with signs, so the compensation currents common to both sides
* cancel in it; the common-mode current keeps them, and its change from 0.3 V to VDD - 0.3 V is what trim nulls.
foreach k 0 1 2
  if $k = 0
    set tag = lo
    let vset = 0.3
  end
  if $k = 1
    set tag = mid
    let vset = $vddv/2
  end
  if $k = 2
    set tag = hi
    let vset = $vddv - 0.3
  end
  set vset = "$&vset"
  alter vcm dc = $vset
  alter vdp dc = 0.0005
  alter vdn dc = 0.0005
  op
  let ipos = vatp#branch - vatn#branch + vabp#branch - vabn#branch
  set ipos = "$&ipos"
  alter vdp dc = -0.0005
  alter vdn dc = -0.0005
  op
  let ineg = vatp#branch - vatn#branch + vabp#branch - vabn#branch
  set ineg = "$&ineg"
  alter vdp dc = 0
  alter vdn dc = 0
  op
  let izero = vatp#branch - vatn#branch + vabp#branch - vabn#branch
  let icm = vatp#branch + vatn#branch - vabp#branch - vabn#branch
  let gm = ($ipos - $ineg)/0.002
  if gm <= 0
    echo "ERROR: Gm at VICM $vset V is not positive ($&gm S)"
    quit 1
  end
  let vos = -1e6*izero/gm
  let icmn = 1e9*icm
  let gmu = 1e6*gm
  echo "VICM $vset V: Gm $&gmu uS, differential current $&izero A, common-mode current $&icmn nA"
  echo "offset_{$tag}_uv = $&vos"
  if $k = 0
    set icm_lo = "$&icmn"
  end
  if $k = 2
    let resid = icmn - $icm_lo
    echo "residual_na = $&resid"
  end
end
.endc

.end
