* rf_match: the feedback resistors of one channel
* ----------------------------------------------------------------------------------------------------------------
* rf_match.sp  Feedback resistance and mismatch of qr_rf
* ----------------------------------------------------------------------------------------------------------------

vdds VDDS 0 {vdd}
rvdd VDDS VDD 10
vss  VSS 0 0

* summing nodes at mid-rail, feedback ends 0.2 V above, as a TIA output at a quarter of its swing
* Each end is fed through 10 kOhm of rppd, so the resistance is read from the voltages at the cell's own pins.
vref  VREFS VSS {vdd/2}
vout  VOUTS VSS {vdd/2 + 0.2}
xsip  VREFS SIP VSS rppd w=0.5u l=19u m=1 b=0
xsin  VREFS SIN VSS rppd w=0.5u l=19u m=1 b=0
xsfp  VOUTS SFP VSS rppd w=0.5u l=19u m=1 b=0
xsfn  VOUTS SFN VSS rppd w=0.5u l=19u m=1 b=0
vamp  SFP FBP 0
vamn  SFN FBN 0
vaip  SIP INMP 0
vain  SIN INMN 0

xrf VSS INMP FBP INMN FBN qr_rf

.control
set num_threads=1
op
let rp = (v(FBP) - v(INMP)) / i(vamp)
let rn = (v(FBN) - v(INMN)) / i(vamn)
* each resistor's current must leave at its own summing node
let leakp = abs(i(vamp) + i(vaip)) / abs(i(vamp))
let leakn = abs(i(vamn) + i(vain)) / abs(i(vamn))
if leakp > 1e-6 | leakn > 1e-6
  echo "ERROR: a feedback resistor's current does not return at its own summing node"
  quit 1
end
let rf_p_kohm = rp / 1e3
let rf_n_kohm = rn / 1e3
let rf_mismatch_pct = 100 * abs(rp - rn) / ((rp + rn) / 2)
print rf_p_kohm rf_n_kohm rf_mismatch_pct
quit 0
.endc
.end
