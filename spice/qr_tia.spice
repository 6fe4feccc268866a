* ----------------------------------------------------------------------------------------------------------------
* qr_tia.spice  Both transimpedance stages of one channel
* ----------------------------------------------------------------------------------------------------------------
* Each fold output current enters its summing node INMP or INMN; its qr_opamp holds the node at VREF and
* returns the current through its Rf, so V(OUTP) = VREF - I(into INMP) x Rf. Beta = 1 at DC (the input is a
* current source); the loop sees the Rf x C(INM) pole, C(INM) ~ 0.9 pF (op-amp input M1 ~0.84 pF, fold cascode
* drains, wire).
* Both Rf are the drawn leaf qr_rf, from each summing node to the port FBP or FBN. qr_channel brings FB out as
* VFBP and VFBN, quarail joins it to the output, and the stability bench (benches/tia_loop.sp) opens the loop
* between OUT and FB on quarail_open.
.subckt qr_tia VDD VSS INMP INMN OUTP OUTN FBP FBN VREF NOA
xoap VDD VSS VREF INMP OUTP NOA qr_opamp
xoan VDD VSS VREF INMN OUTN NOA qr_opamp
xrf  VSS INMP FBP INMN FBN qr_rf
* wire loads of the assembled macro's straps (plain capacitors for routing, not devices): each is the wiring
* that its extraction puts on the net beyond the leaves' own, rounded up (make wire-loads); the summing nodes
* include the straps from the fold
cwinmp INMP VSS 40f
cwinmn INMN VSS 55f
cwoutp OUTP VSS 65f
cwoutn OUTN VSS 45f
.ends qr_tia
