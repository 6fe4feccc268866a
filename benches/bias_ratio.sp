* bias_ratio: qr_bias switch-gate ratios and bias outputs into both channels
* ----------------------------------------------------------------------------------------------------------------
* bias_ratio.sp  Bias block ratios and outputs under the macro's load
* ----------------------------------------------------------------------------------------------------------------

.include spice/qr_tia.spice
.include spice/qr_channel.spice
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

* electrodes at mid-rail
vcm  CMS VSS {vdd/2}
rep0 CMS INP0 51k
cep0 CMS INP0 47n
ren0 CMS INN0 51k
cen0 CMS INN0 47n
rep1 CMS INP1 51k
cep1 CMS INP1 47n
ren1 CMS INN1 51k
cen1 CMS INN1 47n

* trim pins at the reset code 8
rt3  VDD T3 10k
rt2  VSS T2 10k
rt1  VSS T1 10k
rt0  VSS T0 10k

* step pins at the reset code 32
rs5  VDD S5 10k
rs4  VSS S4 10k
rs3  VSS S3 10k
rs2  VSS S2 10k
rs1  VSS S1 10k
rs0  VSS S0 10k

* bias block, its own supply current on an ammeter
vab   VDD VDDB 0
xbias VDDB VSS IBIAS NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA qr_bias

* both channels, loops closed, 5 pF loads
xch0  VDD VSS INP0 INN0 VOUTP0 VOUTN0 VOUTP0 VOUTN0 VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA
+ T0 T1 T2 T3 S0 S1 S2 S3 S4 S5 qr_channel
xch1  VDD VSS INP1 INN1 VOUTP1 VOUTN1 VOUTP1 VOUTN1 VREF NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA
+ T0 T1 T2 T3 S0 S1 S2 S3 S4 S5 qr_channel
xcp0  VOUTP0 VSS cap_cmim w=57.7u l=57.7u m=1
xcn0  VOUTN0 VSS cap_cmim w=57.7u l=57.7u m=1
xcp1  VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcn1  VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

* bias nets across the macro, estimated wire loads as in quarail_open
cwnb    NB    VSS 40f
cwpb    PB    VSS 40f
cwvswn  VSWN  VSS 40f
cwvswp  VSWP  VSS 40f
cwpfold PFOLD VSS 40f
cwpcas  PCAS  VSS 40f
cwncas  NCAS  VSS 40f
cwnfold NFOLD VSS 40f
cwnoa   NOA   VSS 40f
cwvref  VREF  VSS 40f

.control
set num_threads=1
op

* ---- switch-gate ratios, at the block's own supply pin ----
let vddv = v(VDDB)
let rn = v(VSWN)/vddv
let rp = v(VSWP)/vddv
let gap = 1000*(v(VSWP) - v(VSWN))
echo "VDD $&vddv V: VSWN $&v(VSWN) V, VSWP $&v(VSWP) V, $&gap mV apart"
echo "vswn_ratio = $&rn"
echo "vswp_ratio = $&rp"

* ---- outputs that set the channels' currents ----
let vnb = v(NB)
let vpb = vddv - v(PB)
let vpfold = vddv - v(PFOLD)
let vnfold = v(NFOLD)
let vnoa = v(NOA)
let vpcas = vddv - v(PCAS)
let vncas = v(NCAS)
let ftop = vddv - v(xch0.FTP)
let fbot = v(xch0.FBP)
let idd = 1e6*i(vab)
echo "NB $&vnb V, PB $&vpb V below VDD, PFOLD $&vpfold V below VDD, NFOLD $&vnfold V, NOA $&vnoa V"
echo "PCAS $&vpcas V below VDD, NCAS $&vncas V: top fold node $&ftop V below VDD, bottom fold node $&fbot V"
echo "nb_v = $&vnb"
echo "pb_vsg = $&vpb"
echo "pfold_vsg = $&vpfold"
echo "nfold_v = $&vnfold"
echo "noa_v = $&vnoa"
echo "fold_top_v = $&ftop"
echo "fold_bottom_v = $&fbot"
echo "idd_bias_ua = $&idd"

* ---- midpoints of the NB stacks (two NB units in series at half a unit's current) ----
let vn4 = 1000*v(xbias.n4)
let vn6 = 1000*v(xbias.n6)
echo "nb_stack_mid_mv = $&vn4"
echo "pcas_stack_mid_mv = $&vn6"
.endc

.end
