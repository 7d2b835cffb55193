NASIC first integrator, both paths with the 12 pF pair, first-stage pole and hand-over offset
.param vdd=0.55 iref_scale=1
.param tp=78.125u tc=312.5u t0=1m g=0.5u gp=1u

* SUPPLY, VCM, IREF
vsup sup 0 pwl(0 0 20u {vdd})
rsup sup VDD 2k
csup VDD 0 1n
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src VCM 10k
cvcm VCM 0 100p
iref VXB 0 pwl(0 0 20u {5n*iref_scale})
cpin VXB 0 1p

* PHASE CONTROLS
* Conversions start at t0 + k*tc and phase n of a conversion at (n-1)*tp after
* that. Every switch on the summing-node side closes g after its phase starts
* and opens at its end. Before t0 both paths sit in their CDS state and the
* integration capacitors are shorted, while the bias settles.
vhold hold_s 0 pwl(0 {vdd} t0 {vdd} {t0+50n} 0)
vcoma coma_s 0 pulse(0 {vdd} {t0+g} 50n 50n {2*tp-g-100n} tc)
vcomb comb_s 0 pulse(0 {vdd} {t0+2*tp+g} 50n 50n {2*tp-g-100n} tc)
vtopa topa_s 0 pulse(0 {vdd} {t0+tp+g} 50n 50n {tp-g-100n} tc)
vtopb topb_s 0 pulse(0 {vdd} {t0+3*tp+g} 50n 50n {tp-g-100n} tc)
vcdsa cdsa_s 0 pulse({vdd} 0 t0 50n 50n {3*tp+g-100n} tc)
vcdsan cdsan_s 0 pulse(0 {vdd} t0 50n 50n {3*tp+g-100n} tc)
vinta inta_s 0 pulse(0 {vdd} {t0+g} 50n 50n {3*tp-g-100n} tc)
vcdsb cdsb_s 0 pulse({vdd} 0 {t0+2*tp} 50n 50n {3*tp+g-100n} tc)
vcdsbn cdsbn_s 0 pulse(0 {vdd} {t0+2*tp} 50n 50n {3*tp+g-100n} tc)
vintb intb_s 0 pulse(0 {vdd} {t0+2*tp+g} 50n 50n {3*tp-g-100n} tc)
vph1 ph1_s 0 pulse(0 {vdd} {t0+g} 50n 50n {tp-g-100n} tc)
vph1n ph1n_s 0 pulse({vdd} 0 {t0+g} 50n 50n {tp-g-100n} tc)
vph3 ph3_s 0 pulse(0 {vdd} {t0+2*tp+g} 50n 50n {tp-g-100n} tc)
vph3n ph3n_s 0 pulse({vdd} 0 {t0+2*tp+g} 50n 50n {tp-g-100n} tc)
rhold hold_s HOLD 10k
rcoma coma_s COMA 10k
rcomb comb_s COMB 10k
rtopa topa_s TOPA 10k
rtopb topb_s TOPB 10k
rcdsa cdsa_s CDSA 10k
rcdsan cdsan_s CDSA_N 10k
rinta inta_s INTA 10k
rcdsb cdsb_s CDSB 10k
rcdsbn cdsbn_s CDSB_N 10k
rintb intb_s INTB 10k
rph1 ph1_s PH1 10k
rph1n ph1n_s PH1_N 10k
rph3 ph3_s PH3 10k
rph3n ph3n_s PH3_N 10k
rhi HI 0 10k
vhi HI 0 {vdd}
rlo LO 0 10k

* ONE FEEDBACK STEP
* Cs A steps once, from VDD to VCM in the second phase of the third conversion,
* and Cs B never steps, so the state difference decays freely afterwards.
vcsal csal_s 0 pwl(0 0 {t0+2*tc+tp+gp} 0 {t0+2*tc+tp+gp+50n} {vdd})
vcsah csah_s 0 pwl(0 0 {t0+2*tc+tp+gp-0.5u} 0 {t0+2*tc+tp+gp-0.45u} {vdd})
rcsal csal_s CSAL 10k
rcsah csah_s CSAH_N 10k

* BOTH FIRST INTEGRATORS
* Ports after VXB: COMA COMB TCOMA TCOMB HOLD TCOMH TOPA TOPB CDSA CDSA_N INTA
* CDSB CDSB_N INTB PH1 PH1_N PH3 PH3_N CSAH_N CSAL CSBH_N CSBL
xi1 VDD 0 VCM COM TCOM V1A V1B VBN VXB
+ COMA COMB LO LO HOLD HI TOPA TOPB CDSA CDSA_N INTA
+ CDSB CDSB_N INTB PH1 PH1_N PH3 PH3_N CSAH_N CSAL HI HI nasic_int1
ctcom TCOM 0 2p

* NEXT STAGE LOAD, SECOND INTEGRATOR HOLDING ITS C3 AND C4 ON THE OUTPUTS
xi2 VDD 0 VCM V1A V1B V2 VBN VXB HI LO LO HOLD PH3 PH3_N LO LO HI HI
+ LO HI LO HI LO LO LO HI LO HI nasic_int2

* SENSOR PAIR WITH PADS, EQUAL CAPACITORS, PLATES STEPPED AS IN THE MODULATOR
* ER is at VDD in phases 4 and 1 and at VCM in phases 2 and 3; EX the other way.
cpcom COM 0 0.3p
rbcom COM com_s 1
cscom com_s 0 0.2p
cr er_s com_s 6p
cx ex_s com_s 6p
ver er_src 0 pulse({vdd} {vdd/2} {t0+tp+gp} 50n 50n {2*tp-100n} tc)
vex ex_src 0 pulse({vdd/2} {vdd} {t0+tp+gp} 50n 50n {2*tp-100n} tc)
rer er_src er_s 100k
rex ex_src ex_s 100k

.control
save v(V1A) v(V1B) v(xi1.SJA) v(xi1.SJB)
tran 0.2u 5.2m 0 1u uic
let tp = 78.125e-6
let tc = 312.5e-6
let t0 = 1e-3

* STATE DIFFERENCE X = V1A - V1B, A AFTER ITS TRANSFER, B AFTER ITS OWN
* Conversion 1 is before the step and conversion 2 holds it.
let k = 0
let xs = vector(12)
while k < 12
  let ta = t0 + (1 + k)*tc + 3*tp - 1u
  let tb = t0 + (2 + k)*tc + tp - 1u
  meas tran va find v(V1A) at=$&ta
  meas tran vb find v(V1B) at=$&tb
  let xs[k] = va - vb
  let k = k + 1
end

* POLE PER CONVERSION
* The state relaxes toward a level set by the paths' own offsets, so the pole
* is taken from the ratio of successive changes, which that level drops out of.
* The first conversions after the step still carry the hand-over transient, so
* the ratios start at conversion 5.
let k = 6
let sum_log = 0
while k < 12
  let sum_log = sum_log + ln((xs[k] - xs[k - 1])/(xs[k - 1] - xs[k - 2]))
  let k = k + 1
end
let eps1 = 1 - exp(sum_log/6)
let x_step_mv = (xs[1] - xs[0])*1000
echo "x_step_mv = $&x_step_mv"
echo "eps1 = $&eps1"

* SUMMING-NODE DIFFERENCE AT EACH HAND-OVER, A TO B AND B TO A
let k = 0
let worst = 0
while k < 10
  let th_ab = t0 + (2 + k)*tc + 2*tp - 0.2u
  let th_ba = t0 + (2 + k)*tc + 4*tp - 0.2u
  meas tran sa1 find v(xi1.SJA) at=$&th_ab
  meas tran sb1 find v(xi1.SJB) at=$&th_ba
  let diff_mv = (sa1 - sb1)*1000
  echo "vab_handover_$&k = $&diff_mv"
  if abs(diff_mv) > abs(worst)
    let worst = diff_mv
  end
  let k = k + 1
end
echo "vab_handover_worst_mv = $&worst"
.endc
.end
