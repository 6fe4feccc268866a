* noise: input-referred noise of the channel, 0.5 Hz to 150 Hz, from .noise on the transistors
*
* .noise of V(VOUTP) - V(VOUTN) referred to the differential input source vdp, integrated from 0.5 to 150 Hz
* (20 points a decade), at VICM = 0.3 V, VDD/2 and VDD - 0.3 V: vn_uvrms is printed three times, once for each.
* The default sparse solver is used (KLU breaks .noise). Each run's DC operating point is the closed-loop one.
* The bench's own resistors (supply, IBIAS shunt, VREF filter, electrode models, trim-pin resistors) are
* noiseless: the figure is the channel's own noise, on its transistors and its kit resistors.
*
* Contribution table (R1, R4), input-referred, in uVrms over the same band, printed after each vn_uvrms as lines
* without " = ": the input pairs, the fold sources, the fold sinks, the fold cascodes, the compensation outputs
* (with their trim switches), the compensation replicas, the tails and steering mirrors, the op-amps, the
* resistors (both Rf, both Rz), and the rest (qr_bias and the trim inverters), which closes the root sum of
* squares to the total. ngspice stores each device's integrated input-referred noise as
* "inoise_total_<device> " (with a trailing space); the groups name the devices of the schematics, and a name
* that does not resolve is an ngspice error that voids the run. Once qr_input is drawn, its devices are
* renumbered in extracted runs, and the groups inside qr_input must change with it.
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
cep  INPS INP 47n
ren  INNS INN 51k noisy=0
cen  INNS INN 47n

rt3  VDD T3 10k noisy=0
rt2  VSS T2 10k noisy=0
rt1  VSS T1 10k noisy=0
rt0  VSS T0 10k noisy=0

xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN T0 T1 T2 T3 quarail

* next stage: 5 pF of cap_cmim on each output (57.7 um square)
xclp VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
xcln VOUTN VSS cap_cmim w=57.7u l=57.7u m=1

.control
set num_threads=1
op
let vddv = v(VDDS)
let vc1 = 0.3
let vc2 = vddv/2
let vc3 = vddv - 0.3
set vcl = ( "$&vc1" "$&vc2" "$&vc3" )
set anyfail = 0
foreach vset $vcl
  alter vcm dc = $vset
  noise v(VOUTP,VOUTN) vdp dec 20 0.5 150 1000
  let vn = inoise_total*1e6
  let rfp = "inoise_total_n.xq.xo.xch0.xtiap.xrf.nr1 "*1e6
  let rfn = "inoise_total_n.xq.xo.xch0.xtian.xrf.nr1 "*1e6
  if rfp <= 0 | rfn <= 0
    echo "ERROR: an Rf (rhigh) makes no noise in .noise at VICM $vset V (Rf p $&rfp, n $&rfn uVrms)"
    set anyfail = 1
  end
  let acc = 0
  let input_pairs = 0
  foreach dv xch0.xin.xmn1.nsg13_lv_nmos xch0.xin.xmn2.nsg13_lv_nmos xch0.xin.xmp1.nsg13_lv_pmos xch0.xin.xmp2.nsg13_lv_pmos
    let input_pairs = input_pairs + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + input_pairs
  let input_pairs = sqrt(input_pairs)*1e6
  let fold_sources = 0
  foreach dv xch0.xfold.xmpfp.nsg13_lv_pmos xch0.xfold.xmpfn.nsg13_lv_pmos
    let fold_sources = fold_sources + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + fold_sources
  let fold_sources = sqrt(fold_sources)*1e6
  let fold_sinks = 0
  foreach dv xch0.xfold.xmnfp.nsg13_lv_nmos xch0.xfold.xmnfn.nsg13_lv_nmos
    let fold_sinks = fold_sinks + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + fold_sinks
  let fold_sinks = sqrt(fold_sinks)*1e6
  let fold_cascodes = 0
  foreach dv xch0.xfold.xmpcp.nsg13_lv_pmos xch0.xfold.xmpcn.nsg13_lv_pmos xch0.xfold.xmncp.nsg13_lv_nmos xch0.xfold.xmncn.nsg13_lv_nmos
    let fold_cascodes = fold_cascodes + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + fold_cascodes
  let fold_cascodes = sqrt(fold_cascodes)*1e6
  let comp_outputs = 0
  foreach dv xch0.xin.xmktp0.nsg13_lv_nmos xch0.xin.xmktp1.nsg13_lv_nmos xch0.xin.xmktp2.nsg13_lv_nmos xch0.xin.xmktp3.nsg13_lv_nmos xch0.xin.xmktp4.nsg13_lv_nmos xch0.xin.xmktn0.nsg13_lv_nmos xch0.xin.xmktn1.nsg13_lv_nmos xch0.xin.xmktn2.nsg13_lv_nmos xch0.xin.xmktn3.nsg13_lv_nmos xch0.xin.xmktn4.nsg13_lv_nmos xch0.xin.xmkbp0.nsg13_lv_pmos xch0.xin.xmkbp1.nsg13_lv_pmos xch0.xin.xmkbp2.nsg13_lv_pmos xch0.xin.xmkbp3.nsg13_lv_pmos xch0.xin.xmkbp4.nsg13_lv_pmos xch0.xin.xmkbn0.nsg13_lv_pmos xch0.xin.xmkbn1.nsg13_lv_pmos xch0.xin.xmkbn2.nsg13_lv_pmos xch0.xin.xmkbn3.nsg13_lv_pmos xch0.xin.xmkbn4.nsg13_lv_pmos xch0.xin.xmstp0.nsg13_lv_nmos xch0.xin.xmstp1.nsg13_lv_nmos xch0.xin.xmstp2.nsg13_lv_nmos xch0.xin.xmstp3.nsg13_lv_nmos xch0.xin.xmstp4.nsg13_lv_nmos xch0.xin.xmstn0.nsg13_lv_nmos xch0.xin.xmstn1.nsg13_lv_nmos xch0.xin.xmstn2.nsg13_lv_nmos xch0.xin.xmstn3.nsg13_lv_nmos xch0.xin.xmstn4.nsg13_lv_nmos xch0.xin.xmsbp0.nsg13_lv_pmos xch0.xin.xmsbp1.nsg13_lv_pmos xch0.xin.xmsbp2.nsg13_lv_pmos xch0.xin.xmsbp3.nsg13_lv_pmos xch0.xin.xmsbp4.nsg13_lv_pmos xch0.xin.xmsbn0.nsg13_lv_pmos xch0.xin.xmsbn1.nsg13_lv_pmos xch0.xin.xmsbn2.nsg13_lv_pmos xch0.xin.xmsbn3.nsg13_lv_pmos xch0.xin.xmsbn4.nsg13_lv_pmos
    let comp_outputs = comp_outputs + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + comp_outputs
  let comp_outputs = sqrt(comp_outputs)*1e6
  let comp_replicas = 0
  foreach dv xch0.xin.xmcnp.nsg13_lv_pmos xch0.xin.xmcnn.nsg13_lv_pmos xch0.xin.xmcpp.nsg13_lv_nmos xch0.xin.xmcpn.nsg13_lv_nmos xch0.xin.xmcbp.nsg13_lv_pmos xch0.xin.xmcbn.nsg13_lv_nmos xch0.xin.xmrp.nsg13_lv_nmos xch0.xin.xmrn.nsg13_lv_pmos
    let comp_replicas = comp_replicas + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + comp_replicas
  let comp_replicas = sqrt(comp_replicas)*1e6
  let tails_steering = 0
  foreach dv xch0.xin.xmtn.nsg13_lv_nmos xch0.xin.xmtp.nsg13_lv_pmos xch0.xin.xmsn.nsg13_lv_nmos xch0.xin.xmsp.nsg13_lv_pmos xch0.xin.xmdn.nsg13_lv_pmos xch0.xin.xmon.nsg13_lv_pmos xch0.xin.xmdp.nsg13_lv_nmos xch0.xin.xmop.nsg13_lv_nmos
    let tails_steering = tails_steering + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + tails_steering
  let tails_steering = sqrt(tails_steering)*1e6
  let opamps = 0
  foreach dv xch0.xtiap.xoa.xm1.nsg13_lv_nmos xch0.xtiap.xoa.xm2.nsg13_lv_nmos xch0.xtiap.xoa.xm3.nsg13_lv_pmos xch0.xtiap.xoa.xm4.nsg13_lv_pmos xch0.xtiap.xoa.xmt1.nsg13_lv_nmos xch0.xtiap.xoa.xmt2.nsg13_lv_nmos xch0.xtiap.xoa.xmqt.nsg13_lv_nmos xch0.xtiap.xoa.xmqp.nsg13_lv_pmos xch0.xtiap.xoa.xmqc.nsg13_lv_pmos xch0.xtiap.xoa.xmqn.nsg13_lv_nmos xch0.xtiap.xoa.xmpx.nsg13_lv_pmos xch0.xtiap.xoa.xmfp.nsg13_lv_pmos xch0.xtiap.xoa.xmfn.nsg13_lv_nmos xch0.xtiap.xoa.xmny.nsg13_lv_nmos xch0.xtiap.xoa.xmrp.nsg13_lv_pmos xch0.xtiap.xoa.xmrfp1.nsg13_lv_pmos xch0.xtiap.xoa.xmrfp2.nsg13_lv_pmos xch0.xtiap.xoa.xmrt.nsg13_lv_nmos xch0.xtiap.xoa.xmrs.nsg13_lv_pmos xch0.xtiap.xoa.xmrfn1.nsg13_lv_nmos xch0.xtiap.xoa.xmrfn2.nsg13_lv_nmos xch0.xtiap.xoa.xmrn.nsg13_lv_nmos xch0.xtiap.xoa.xm6a.nsg13_lv_pmos xch0.xtiap.xoa.xm6b.nsg13_lv_pmos xch0.xtiap.xoa.xmn1.nsg13_lv_nmos xch0.xtiap.xoa.xmn2.nsg13_lv_nmos xch0.xtian.xoa.xm1.nsg13_lv_nmos xch0.xtian.xoa.xm2.nsg13_lv_nmos xch0.xtian.xoa.xm3.nsg13_lv_pmos xch0.xtian.xoa.xm4.nsg13_lv_pmos xch0.xtian.xoa.xmt1.nsg13_lv_nmos xch0.xtian.xoa.xmt2.nsg13_lv_nmos xch0.xtian.xoa.xmqt.nsg13_lv_nmos xch0.xtian.xoa.xmqp.nsg13_lv_pmos xch0.xtian.xoa.xmqc.nsg13_lv_pmos xch0.xtian.xoa.xmqn.nsg13_lv_nmos xch0.xtian.xoa.xmpx.nsg13_lv_pmos xch0.xtian.xoa.xmfp.nsg13_lv_pmos xch0.xtian.xoa.xmfn.nsg13_lv_nmos xch0.xtian.xoa.xmny.nsg13_lv_nmos xch0.xtian.xoa.xmrp.nsg13_lv_pmos xch0.xtian.xoa.xmrfp1.nsg13_lv_pmos xch0.xtian.xoa.xmrfp2.nsg13_lv_pmos xch0.xtian.xoa.xmrt.nsg13_lv_nmos xch0.xtian.xoa.xmrs.nsg13_lv_pmos xch0.xtian.xoa.xmrfn1.nsg13_lv_nmos xch0.xtian.xoa.xmrfn2.nsg13_lv_nmos xch0.xtian.xoa.xmrn.nsg13_lv_nmos xch0.xtian.xoa.xm6a.nsg13_lv_pmos xch0.xtian.xoa.xm6b.nsg13_lv_pmos xch0.xtian.xoa.xmn1.nsg13_lv_nmos xch0.xtian.xoa.xmn2.nsg13_lv_nmos
    let opamps = opamps + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + opamps
  let opamps = sqrt(opamps)*1e6
  let resistors = 0
  foreach dv xch0.xtiap.xrf.nr1 xch0.xtian.xrf.nr1 xch0.xtiap.xoa.xrz.nr1 xch0.xtian.xoa.xrz.nr1
    let resistors = resistors + "inoise_total_n.xq.xo.$dv "^2
  end
  let acc = acc + resistors
  let resistors = sqrt(resistors)*1e6
  let rest2 = inoise_total^2 - acc
  if rest2 < 0
    let rest2 = 0
  end
  let rest = sqrt(rest2)*1e6
  echo "noise at VICM $vset V, 0.5-150 Hz, input-referred uVrms: total $&vn"
  echo "  input pairs: $&input_pairs"
  echo "  fold sources: $&fold_sources"
  echo "  fold sinks: $&fold_sinks"
  echo "  fold cascodes: $&fold_cascodes"
  echo "  compensation outputs and trim switches: $&comp_outputs"
  echo "  compensation replicas: $&comp_replicas"
  echo "  tails, switches and steering mirrors: $&tails_steering"
  echo "  op-amps (transistors): $&opamps"
  echo "  resistors (Rf rhigh, Rz rppd): $&resistors"
  echo "  rest (qr_bias, trim inverters): $&rest"
  echo "  rhigh check: Rf p $&rfp, Rf n $&rfn uVrms"
  if $anyfail = 0
    echo "vn_uvrms = $&vn"
  end
end
.endc

.end
