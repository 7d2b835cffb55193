NASIC first integrator settling of a full feedback step, 12 pF pair on the summing node
.param vdd=0.5 iref_scale=0.9
.param tr=1000u tstep=1020u
.csparam vdd_c = {vdd}

* SUPPLY, VCM, IREF
* The supply ramps from zero with every node at 0 V, and the integrators are
* held in reset until tr so the bias has settled before the step.
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup VDD 2k
csup VDD 0 1n
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src VCM 10k
cvcm VCM 0 100p
iref VXB 0 pwl(0 0 20u {5n*iref_scale})
cpin VXB 0 1p

* CONTROLS, EACH THROUGH 10 KOHM WITH 100 NS EDGES
* Path A goes from reset into its transfer phase. The Cs top joins the summing
* node at tstep-9.5u and the bottom plate steps from VDD to VCM at tstep, so
* the output moves up from its reset level toward mid-rail at every corner.
vhi hi_src 0 {vdd}
rhi hi_src HI 10k
rlo LO 0 10k
vhold hold_src 0 pwl(0 {vdd} tr {vdd} {tr+100n} 0)
rhold hold_src HOLD 10k
vcdsa cdsa_src 0 pwl(0 {vdd} tr {vdd} {tr+100n} 0)
rcdsa cdsa_src CDSA 10k
vcdsan cdsan_src 0 pwl(0 0 tr 0 {tr+100n} {vdd})
rcdsan cdsan_src CDSA_N 10k
vinta inta_src 0 pwl(0 0 {tr+0.5u} 0 {tr+0.6u} {vdd})
rinta inta_src INTA 10k
vpark park_src 0 pwl(0 {vdd} {tstep-10u} {vdd} {tstep-9.9u} 0)
rpark park_src INTB 10k
vtopa topa_src 0 pwl(0 0 {tstep-9.5u} 0 {tstep-9.4u} {vdd})
rtopa topa_src TOPA 10k
vcsal csal_src 0 pwl(0 0 tstep 0 {tstep+100n} {vdd})
rcsal csal_src CSAL 10k
vcsah csah_src 0 pwl(0 0 {tstep-0.6u} 0 {tstep-0.5u} {vdd})
rcsah csah_src CSAH_N 10k

* FIRST INTEGRATOR
* Ports after VXB: COMA COMB TCOMA TCOMB HOLD TCOMH TOPA TOPB CDSA CDSA_N INTA
* CDSB CDSB_N INTB PH1 PH1_N PH3 PH3_N CSAH_N CSAL CSBH_N CSBL
xi1 VDD 0 VCM COM TCOM V1A V1B VBN VXB
+ HI LO LO LO HOLD HI TOPA LO CDSA CDSA_N INTA
+ HI LO INTB LO HI LO HI CSAH_N CSAL HI HI nasic_int1
ctcom TCOM 0 2p

* SECOND INTEGRATOR IN ITS TRANSFER-PHASE STATE, THE NEXT STAGE OF V1A AND V1B
xi2 VDD 0 VCM V1A V1B V2 VBN VXB HI LO LO HOLD LO HI LO LO HI HI
+ LO HI LO HI LO LO LO HI LO HI nasic_int2

* SENSOR PAIR WITH PADS, PLATES DRIVEN THROUGH THE EXCITATION DRIVER RESISTANCE
cpcom COM 0 0.3p
rbcom COM com_s 1
cscom com_s 0 0.2p
cr er_s com_s 6p
cx ex_s com_s 6p
ver er_src 0 {vdd}
rer er_src er_s 100k
vex ex_src 0 {vdd/2}
rex ex_src ex_s 100k

.control
save v(V1A)
tran 0.2u 1.3m 0 1u uic
* The output drifts slowly after the step (leakage and the first-stage pole),
* so the settled value at the phase end is extrapolated back along the drift
* seen over the two following phase lengths.
meas tran v_start find v(V1A) at=1019.9u
meas tran v_end find v(V1A) at=1097u
meas tran v_late1 find v(V1A) at=1176u
meas tran v_late2 find v(V1A) at=1254u
let v_settled = v_late1 - (v_late2 - v_late1)*(1176 - 1097)/(1254 - 1176)
let step_mv = (v_settled - v_start)*1000
let step_fraction = abs(v_settled - v_start)/(0.5*vdd_c/2)
let settle_error_pct = 100*abs(v_end - v_settled)/abs(v_settled - v_start)
echo "step_mv = $&step_mv"
echo "step_fraction = $&step_fraction"

* A step under half of Cs/Cint1 times Vr means the integrator is not working,
* and a settling figure taken from it would mean nothing, so none is printed.
if step_fraction > 0.5
  echo "settle_error_pct = $&settle_error_pct"
end
.endc
.end
