NASIC replica bias start-up, VBN and VXB from 0 V and from VDD
.param vdd=0.55 iref_scale=1

* TWO COPIES OF THE FIRST INTEGRATOR, EACH ON ITS OWN RAMPED SUPPLY
* Both are held in their reset state, so their supply current is the bias and
* amplifier current alone.
vsup1 sup1 0 pwl(0 0 20u {vdd})
rsup1 sup1 VDD1 2k
vsup2 sup2 0 pwl(0 0 20u {vdd})
rsup2 sup2 VDD2 2k
vvcm vcm_src 0 pwl(0 0 20u {vdd/2})
rvcm vcm_src VCM 10k
cvcm VCM 0 100p
iref1 VXB1 0 pwl(0 0 20u {5n*iref_scale})
iref2 VXB2 0 pwl(0 0 20u {5n*iref_scale})
cpin1 VXB1 0 1p
cpin2 VXB2 0 1p

* CONTROLS IN THE RESET STATE
* HOLD, CDS and TCOMH high, their complements low, every other switch open.
rhi1 VDD1 HI1 10k
rhi2 VDD2 HI2 10k
rlo LO 0 10k
xi1 VDD1 0 VCM COM1 TCOM1 V1A1 V1B1 VBN1 VXB1
+ LO LO LO LO HI1 HI1 LO LO HI1 LO LO HI1 LO LO LO HI1 LO HI1
+ HI1 LO HI1 LO nasic_int1
xi2 VDD2 0 VCM COM2 TCOM2 V1A2 V1B2 VBN2 VXB2
+ LO LO LO LO HI2 HI2 LO LO HI2 LO LO HI2 LO LO LO HI2 LO HI2
+ HI2 LO HI2 LO nasic_int1
ccom1 COM1 0 12.5p
ccom2 COM2 0 12.5p
ctcom1 TCOM1 0 2p
ctcom2 TCOM2 0 2p

.ic v(VBN1)=0 v(VXB1)=0 v(VBN2)={vdd} v(VXB2)={vdd}

.control
save v(VBN1) v(VBN2) v(VXB1) v(VXB2) v(V1A1) v(V1B1) v(V1A2) v(V1B2) i(vsup1) i(vsup2)
tran 1u 4m 0 2u uic

* SETTLING TO 5 % OF THE FINAL CURRENT
* The final current is the mean over the last 200 us. The settling time is the
* last time the current lies outside the band.
let i1 = -i(vsup1)
let i2 = -i(vsup2)
meas tran i1_final avg i1 from=3.8m to=4m
meas tran i2_final avg i2 from=3.8m to=4m
let out1 = abs(i1 - i1_final) gt 0.05*i1_final
let out2 = abs(i2 - i2_final) gt 0.05*i2_final
let settle1 = vecmax(time*out1)*1e6
let settle2 = vecmax(time*out2)*1e6
let worst = settle1
if settle2 > settle1
  let worst = settle2
end
let i1_na = i1_final*1e9
let i2_na = i2_final*1e9
echo "bias_settle_low_us = $&settle1"
echo "bias_settle_high_us = $&settle2"
echo "bias_settle_us = $&worst"
echo "bias_current_low_na = $&i1_na"
echo "bias_current_high_na = $&i2_na"

* STATES AFTER RESET
meas tran v1a_low find v(V1A1) at=4m
meas tran v1b_low find v(V1B1) at=4m
meas tran vbn_low find v(VBN1) at=4m
meas tran vbn_high find v(VBN2) at=4m
.endc
.end
