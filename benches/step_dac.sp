* step_dac: qr_step differential current over its 64 codes
* ----------------------------------------------------------------------------------------------------------------
* step_dac.sp  Offset-step DAC transfer, fed from qr_input, into qr_fold
* ----------------------------------------------------------------------------------------------------------------

.include spice/qr_tia.spice
.include build/xschem/qr_bias.spice
.include build/xschem/qr_input.spice
.include build/xschem/qr_step.spice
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

* input common mode high (N pair alone, I_N = 2I) and a differential input for the Gm
vcm  CMS VSS {vdd - 0.3}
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

* step code pins, driven as the register drives them
vs0  S0S VSS 0
vs1  S1S VSS 0
vs2  S2S VSS 0
vs3  S3S VSS 0
vs4  S4S VSS 0
vs5  S5S VSS 0
rs0  S0S S0 10k
rs1  S1S S1 10k
rs2  S2S S2 10k
rs3  S3S S3 10k
rs4  S4S S4 10k
rs5  S5S S5 10k

xbias VDD VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA qr_bias
xin   VDD VSS INP INN NB PB VSWN VSWP T0 T1 T2 T3 FTP FTN FBP FBN RN qr_input
xstep VDD VSS RN S0 S1 S2 S3 S4 S5 FBPS FBNS qr_step

* ammeters: the DAC's outputs into the fold, the fold's outputs to the TIAs
vsp   FBPS FBP 0
vsn   FBNS FBN 0
vop   OUTP OUTPT 0
von   OUTN OUTNT 0

* fold nodes' wiring in the channel
cwfbp FBP VSS 65f
cwfbn FBN VSS 65f

xfold VDD VSS FTP FTN FBP FBN PFOLD PCAS NCAS NFOLD OUTP OUTN qr_fold

* TIAs and 5 pF loads
xtia  VDD VSS OUTPT OUTNT VOUTP VOUTN VOUTP VOUTN VREF NOA qr_tia
xclp  VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xcln  VOUTN VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
* More Newton and source-stepping iterations than the defaults. With the defaults about one code in 600 fell
* back to ngspice's transient operating point, 10 us long, which leaves the electrode and VREF filters (2.4 ms,
* 1 ms) unsettled and read near zero current. A code that still falls back now fails its run.
option itl1=1000 srcsteps=100
let vddv = @vdds[dc]
let vid = 1e-3
* loop variables made before the first analysis, so that they stay in view from every later plot
let code = 0
let rest = 0
let bit = 0
let level = 0
let ifbp = 0
let ifbn = 0
let iout = 0
let side = -1
let half = 0
let v = 0

* The operating points stay at the configured reltol (1e-4): each starts from nothing, and at 1e-6 some fall
* back to a transient operating point that is not settled (0.7 nA off at code 32). At 1e-4 the DAC's currents
* agree with the 1e-6 points to 1e-5 of their value, 0.001 LSB.

* ---- the legs one at a time, and the carry codes ----
* The legs are never switched off and each divides the ladder's current whatever its neighbours' state, so the
* transfer is the sum of the legs: code 0, each bit alone, then codes 31 and 63 to check that sum (quarail
* step_dac builds the 64 codes from the legs). Each line holds the code, I(FBP) and I(FBN) from the DAC and
* the fold's differential output.
echo "code ifbp ifbn iout" > step_codes.txt
foreach c 0 1 2 4 8 16 32 31 63
  let code = $c
  let rest = code
  let bit = 0
  while bit < 6
    let level = vddv * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    if bit = 0
      alter vs0 dc = $&level
    end
    if bit = 1
      alter vs1 dc = $&level
    end
    if bit = 2
      alter vs2 dc = $&level
    end
    if bit = 3
      alter vs3 dc = $&level
    end
    if bit = 4
      alter vs4 dc = $&level
    end
    if bit = 5
      alter vs5 dc = $&level
    end
    let bit = bit + 1
  end
  op
  let ifbp = i(vsp)
  let ifbn = i(vsn)
  let iout = i(vop) - i(von)
  echo "$&code $&ifbp $&ifbn $&iout" >> step_codes.txt
end

* ---- transconductance at the reset code ----
* Half the differential input on each side, both signs: the fold's differential output against VID.
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
alter vs5 dc = $&vddv
echo "vid iout" > step_gm.txt
let side = -1
while side < 2
  let half = side * vid / 2
  alter vdp dc = $&half
  alter vdn dc = $&half
  op
  let iout = i(vop) - i(von)
  let v = side * vid
  echo "$&v $&iout" >> step_gm.txt
  let side = side + 2
end
.endc

.end
