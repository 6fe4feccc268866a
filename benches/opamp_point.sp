* opamp_point: operating points of the op-amps and the fold
* ----------------------------------------------------------------------------------------------------------------
* opamp_point.sp  Op-amp floating-pair sink and fold headroom
* ----------------------------------------------------------------------------------------------------------------

* 1e11 Ohm from every node to ground (10 pA at 1 V): DC convergence of the two-channel macro at slow devices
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

* input common mode, no differential input
vcm  CMS VSS 0.6
rep  CMS INP 51k
rep1 CMS INP1 51k
cep  CMS INP 47n
cep1 CMS INP1 47n
ren  CMS INN 51k
ren1 CMS INN1 51k
cen  CMS INN 47n
cen1 CMS INN1 47n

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
let vddv = @vdds[dc]
let vc1 = 0.3
let vc2 = vddv/2
let vc3 = vddv - 0.3
set vcl = ( "$&vc1" "$&vc2" "$&vc3" )
foreach vset $vcl
  alter vcm dc = $vset
  op

  * floating-pair sink MNY against its source MPX, each op-amp
  foreach ch 0 1
    foreach side p n
      set oa = xq.xo.xch{$ch}.xtia.xoa{$side}
      let vds = v({$oa}.y)
      let vdsat = @n.{$oa}.xmny.nsg13_lv_nmos[vdss]
      let margin = (vds - vdsat)*1e3
      let imny = @n.{$oa}.xmny.nsg13_lv_nmos[ids]
      let impx = @n.{$oa}.xmpx.nsg13_lv_pmos[ids]
      let imqn = @n.{$oa}.xmqn.nsg13_lv_nmos[ids]
      let excess = (imny - impx)*1e9
      let i6 = (@n.{$oa}.xm6a.nsg13_lv_pmos[ids] + @n.{$oa}.xm6b.nsg13_lv_pmos[ids])*1e6
      let verr = (v(xq.xo.xch{$ch}.out{$side}) - v(VREF))*1e3
      echo "channel $ch tia $side, VICM $vset V: MNY Vds $&vds V, Vds,sat $&vdsat V; MNY $&imny A, MPX $&impx A, MQN $&imqn A; output source idle $&i6 uA; INM - VREF $&verr mV"
      echo "mny_margin_mv = $&margin"
      echo "mny_excess_na = $&excess"
      echo "inm_error_mv = $&verr"
    end
  end

  * fold headroom, channel 0
  foreach side p n
    set fo = xq.xo.xch0.xfold
    let vsrc = @n.{$fo}.xmpf{$side}.nsg13_lv_pmos[vds]
    let ssrc = @n.{$fo}.xmpf{$side}.nsg13_lv_pmos[vdss]
    let vsnk = @n.{$fo}.xmnf{$side}.nsg13_lv_nmos[vds]
    let ssnk = @n.{$fo}.xmnf{$side}.nsg13_lv_nmos[vdss]
    let msrc = (vsrc - ssrc)*1e3
    let msnk = (vsnk - ssnk)*1e3
    let vtop = v(xq.xo.xch0.ft{$side})
    let vbot = v(xq.xo.xch0.fb{$side})
    echo "channel 0 fold side $side, VICM $vset V: top node $&vtop V, source Vsd $&vsrc V, Vsd,sat $&ssrc V; bottom node $&vbot V, sink Vds $&vsnk V, Vds,sat $&ssnk V"
    echo "fold_source_margin_mv = $&msrc"
    echo "fold_sink_margin_mv = $&msnk"
  end
end
.endc

.end
