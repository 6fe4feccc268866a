* ----------------------------------------------------------------------------------------------------------------
* trim.sp  Trim bench session: both channels, jobs from the procedure
* ----------------------------------------------------------------------------------------------------------------
* benches/trim_bench.py includes this deck after $SIGNOFF_HEADER and $SIGNOFF_NETLIST, sets next_step, and
* runs it as one ngspice session a corner and sample.

.option rshunt=1e11
.include ../spice/qr_tia.spice
.include ../spice/qr_channel.spice
.include ../spice/quarail_open.spice
.include ../spice/quarail.spice

* ================================================================================================================
* Supply, bias and reference
* ================================================================================================================
vsup    VDDS   0      dc 1.2
rsup    VDDS   VDD    10
vss     VSS    0      0

iib     VDD    IBIAS  dc {ibias_set}
rib     VDD    IBIAS  100meg
cib     VDD    IBIAS  1p

vrefs   VREFS  VSS    dc 0.6
rref    VREFS  VREF   10k
cref    VREF   VSS    100n

* ================================================================================================================
* Input common mode
* ================================================================================================================
* VICM is vcm plus the production plan's pwl of the index vplan: a DC sweep of vplan from 0 to 12 walks the plan
* (0.1, 0.3, 0.4, 0.45, 0.6, 0.7, 0.75, 0.8, 0.9 and 1.1 V, with 0.2, 0.525 and 1.0 V added so that no step
* exceeds 0.1 V), each point starting from the one before. Index -1 gives 0 V, so vcm alone sets VICM.
vcm     CMS    CMP    dc 0.6
bplan   CMP    VSS    v = pwl(v(plan), -1, 0, 0, 0.1, 1, 0.2, 2, 0.3, 3, 0.4, 4, 0.45, 5, 0.525, 6, 0.6,
+                                7, 0.7, 8, 0.75, 9, 0.8, 10, 0.9, 11, 1.0, 12, 1.1)
vplan   PLAN   0      dc -1

* ================================================================================================================
* Electrodes
* ================================================================================================================
* Each channel has its own AC common-mode (vcc) and differential (vdp, vdn) sources, 51 kOhm || 47 nF an input.
vcc0    CMS0   CMS    dc 0 ac 0
vdp0    INPS0  CMS0   dc 0 ac 0
vdn0    INNS0  CMS0   dc 0 ac 0 180
rep0    INPS0  INP    51k
cep0    INPS0  INP    47n
ren0    INNS0  INN    51k
cen0    INNS0  INN    47n

vcc1    CMS1   CMS    dc 0 ac 0
vdp1    INPS1  CMS1   dc 0 ac 0
vdn1    INNS1  CMS1   dc 0 ac 0 180
rep1    INPS1  INP1   51k
cep1    INPS1  INP1   47n
ren1    INNS1  INN1   51k
cen1    INNS1  INN1   47n

* ================================================================================================================
* Trim pins through 10 kOhm, levels set by each job
* ================================================================================================================
vt00 T00S VSS dc 0
vt01 T01S VSS dc 0
vt02 T02S VSS dc 0
vt03 T03S VSS dc 0
vt10 T10S VSS dc 0
vt11 T11S VSS dc 0
vt12 T12S VSS dc 0
vt13 T13S VSS dc 0
rt00 T00S T00 10k
rt01 T01S T01 10k
rt02 T02S T02 10k
rt03 T03S T03 10k
rt10 T10S T10 10k
rt11 T11S T11 10k
rt12 T12S T12 10k
rt13 T13S T13 10k

vs00 S00S VSS dc 0
vs01 S01S VSS dc 0
vs02 S02S VSS dc 0
vs03 S03S VSS dc 0
vs04 S04S VSS dc 0
vs05 S05S VSS dc 0
vs10 S10S VSS dc 0
vs11 S11S VSS dc 0
vs12 S12S VSS dc 0
vs13 S13S VSS dc 0
vs14 S14S VSS dc 0
vs15 S15S VSS dc 0
rs00 S00S S00 10k
rs01 S01S S01 10k
rs02 S02S S02 10k
rs03 S03S S03 10k
rs04 S04S S04 10k
rs05 S05S S05 10k
rs10 S10S S10 10k
rs11 S11S S11 10k
rs12 S12S S12 10k
rs13 S13S S13 10k
rs14 S14S S14 10k
rs15 S15S S15 10k

* ================================================================================================================
* The macro, its loads and a thermometer
* ================================================================================================================
xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13
+  S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail

* next stage: 5.0 pF of cap_cmim on each output (1.5 fF/um2 x 3329 um2 + 40 aF/um of edge)
xclp  VOUTP  VSS cap_cmim w=57.7u l=57.7u m=1
xcln  VOUTN  VSS cap_cmim w=57.7u l=57.7u m=1
xclp1 VOUTP1 VSS cap_cmim w=57.7u l=57.7u m=1
xcln1 VOUTN1 VSS cap_cmim w=57.7u l=57.7u m=1

* a kit rhigh on its own 0.1 V source, apart from the macro: the witness of each phase's temperature
vthermo TH 0 dc 0.1
xthermo TH 0 0 rhigh w=0.5u l=62u m=1 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ================================================================================================================
* Job loop
* ================================================================================================================
* Each pass asks the procedure for its next job, sets the temperature, supply and every trim pin that the job
* names, and runs it. A part that fails trim writes no job, so j_kind keeps 0 and the loop ends.
*   kind 1  trim readings: a sweep of the plan's index, at the job's codes
*   kind 2  reference readings: VICM from 0.1 V to VDD - 0.1 V in 25 mV steps (the exhaustive search)
*   kind 3  a corner phase: the CM sweep, 50 Hz AC and hand-over sweep that the job asks for; each sweep also
*           writes the phase's witness
set kind = 1
while $kind > 0
  shell $next_step
  let j_kind = 0
  load trim_job.raw
  set kind = "$&j_kind"
  if $kind > 0
    set vdd = "$&j_vdd"
    set read0 = "$&j_read0"
    set read1 = "$&j_read1"
    set cm0 = "$&j_cm0"
    set cm1 = "$&j_cm1"
    set step0 = "$&j_step0"
    set step1 = "$&j_step1"
    set codeset = "$&j_set"
    set phase_id = "$&j_phase"
    set cmsweep = "$&j_cmsweep"
    set acruns = "$&j_ac"
    set hand = "$&j_hand"
    set fstart = "$&j_fstart"
    set fstop = "$&j_fstop"
    set fstep = "$&j_fstep"
    set aclo = "$&j_aclo"
    set achi = "$&j_achi"
    set hstop = "$&j_hstop"
    option temp=$&j_temp

    * conditions and pins
    alter vsup dc = $vdd
    let level = $vdd / 2
    alter vrefs dc = $&level
    foreach ch 0 1
      let code = j_cm{$ch}
      foreach b 0 1 2 3
        let level = $vdd * (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1)))
        alter vt{$ch}{$b} dc = $&level
      end
      let code = j_step{$ch}
      foreach b 0 1 2 3 4 5
        let level = $vdd * (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1)))
        alter vs{$ch}{$b} dc = $&level
      end
    end

    * trim readings on the production plan
    if $kind = 1
      alter vcm dc = 0
      dc vplan 0 12 1
      alter vcm dc = 0.6
      alter vplan dc = -1
      let w_rthermo = 0.1 / abs(i(vthermo))
      let w_vdd = v(vdd)
      let w_ibias = v(ibias)
      wrdata witness_trim.txt w_rthermo w_vdd w_ibias
      if $read0 = 1
        wrdata trimsp_0_c{$cm0}_s{$step0}.txt v(cms) v(voutp) v(voutn)
      end
      if $read1 = 1
        wrdata trimsp_1_c{$cm1}_s{$step1}.txt v(cms) v(voutp1) v(voutn1)
      end
    end

    * reference readings, 25 mV steps
    if $kind = 2
      dc vcm $fstart $fstop $fstep
      if $read0 = 1
        wrdata trim27_0_c{$cm0}.txt v(voutp) v(voutn)
      end
      if $read1 = 1
        wrdata trim27_1_c{$cm1}.txt v(voutp1) v(voutn1)
      end
    end

    * a corner phase
    if $kind = 3
      set phase = corner
      if $phase_id = 1
        set phase = hot
      end

      if $cmsweep = 1
        dc vcm $fstart $fstop $fstep
        wrdata corner_s{$codeset}.txt v(voutp) v(voutn) v(voutp1) v(voutn1)
        let w_rthermo = 0.1 / abs(i(vthermo))
        let w_vdd = v(vdd)
        let w_ibias = v(ibias)
        wrdata witness_cm_s{$codeset}.txt w_rthermo w_vdd w_ibias
        destroy all
      end

      * 50 Hz AC at VICM 0.3 V (point 0) and VDD - 0.3 V (point 1). Run a drives channel 0 differentially and
      * channel 1 in common mode, run b the reverse, so two runs give both channels' gains.
      if $acruns = 1
        foreach point 0 1
          if $point = 0
            alter vcm dc = $aclo
          else
            alter vcm dc = $achi
          end
          alter @vdp0[acmag] = 0.5
          alter @vdn0[acmag] = 0.5
          alter @vcc0[acmag] = 0
          alter @vdp1[acmag] = 0
          alter @vdn1[acmag] = 0
          alter @vcc1[acmag] = 1
          ac lin 1 50 50
          let a_out0 = v(voutp) - v(voutn)
          let a_out1 = v(voutp1) - v(voutn1)
          wrdata ac_{$phase}_{$point}_a_s{$codeset}.txt a_out0 a_out1
          alter @vdp0[acmag] = 0
          alter @vdn0[acmag] = 0
          alter @vcc0[acmag] = 1
          alter @vdp1[acmag] = 0.5
          alter @vdn1[acmag] = 0.5
          alter @vcc1[acmag] = 0
          ac lin 1 50 50
          let a_out0 = v(voutp) - v(voutn)
          let a_out1 = v(voutp1) - v(voutn1)
          wrdata ac_{$phase}_{$point}_b_s{$codeset}.txt a_out0 a_out1
          alter @vcc0[acmag] = 0
          alter @vdp1[acmag] = 0
          alter @vdn1[acmag] = 0
          destroy all
        end
      end

      * The hand-over slope is a difference of neighbouring points 10 mV apart, so the sweep runs at reltol
      * 3e-5: at 1e-4 the solver's point errors reach tens of uV, the size of the slope being measured. Tighter
      * fails on these models: at 1e-7 most points fall back to a transient operating point (itl2 up to 500
      * tried), and at 1e-5 a point of some mismatch samples does so even with itl2 at 400.
      if $hand = 1
        option reltol=3e-5 itl2=400
        dc vcm $aclo $hstop 0.01
        wrdata handover_{$phase}.txt v(voutp) v(voutn) v(voutp1) v(voutn1)
        let w_rthermo = 0.1 / abs(i(vthermo))
        let w_vdd = v(vdd)
        let w_ibias = v(ibias)
        wrdata witness_{$phase}.txt w_rthermo w_vdd w_ibias
        option reltol=1e-4 itl2=50
      end
    end
  end
  destroy all
end

echo trim_bench: session complete
quit
.endc
.end
