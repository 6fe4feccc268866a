* qr_tia: transimpedance stage. The fold output current enters INM; qr_opamp holds INM at VREF and returns the
* current through Rf, so V(OUT) = VREF - I(into INM) x Rf. Beta = 1 at DC (the input is a current source); the
* loop sees the Rf x C(INM) pole, C(INM) ~ 0.9 pF (op-amp input M1 ~0.84 pF, fold cascode drains, wire).
* Rf runs from INM to the port FB. qr_channel brings FB out as VFBP or VFBN, quarail joins it to OUT, and the
* stability bench (benches/tia_loop.sp) opens the loop between OUT and FB on quarail_open.
.subckt qr_tia VDD VSS INM OUT FB VREF NOA
xoa VDD VSS VREF INM OUT NOA qr_opamp
* Rf, rhigh w=0.5u l=55u: G = Gm x Rf = 10 V/V with the simulated typical Gm of 55.8 uS (gm_sweep, typical,
* schematic) needs 179 kOhm. ~3.24 kOhm per um of l (1360 Ohm/sq over 0.46 um): ~178 kOhm at tt 27 C
* (res_typ), scaled from l=62u runs ~237 kOhm at res_wcs 0 C and ~122 kOhm at res_bcs 70 C. The length l is the
* one number to change. rhigh in the kit model is noisy in .noise (thermal ~55 nV/rtHz at 180 kOhm).
xrf INM FB VSS rhigh w=0.5u l=55u m=1 b=0
* estimated wire loads (routing parasitics, not devices): summing node and output, ~50 um of Metal2 each
cwinm INM VSS 5f
cwout OUT VSS 5f
.ends qr_tia
