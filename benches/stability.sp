NASIC amplifier and bias loop stability, loops broken in AC
.param vdd=0.55 iref_scale=1

* SUPPLY AND BIAS
* Both integrators are held static, with every plate on a DC path, and give
* VBN and VXB to the loops under test as they do in the modulator.
vsup VDD 0 {vdd}
vvcm VCM 0 {vdd/2}
iref VXB 0 {5n*iref_scale}
rhi VDD HI 10k
rlo LO 0 10k
xi1 VDD 0 VCM COM TCOM V1A V1B VBN VXB
+ LO LO LO LO HI HI HI HI HI LO LO HI LO LO LO HI HI LO
+ HI HI HI HI nasic_int1
ccom COM 0 12.5p
ctcom TCOM 0 2p
xi2 VDD 0 VCM V1A V1B V2 VBN VXB HI LO LO HI HI LO LO LO HI HI
+ HI LO HI LO LO LO HI LO LO HI nasic_int2

* BIAS LOOP BROKEN BETWEEN REPLICA OUTPUT AND ERROR AMPLIFIER INPUT
* The replica output keeps a dummy of the error amplifier's input device as its load.
xloop VDD 0 VCM VXB VBNL RL RINL nasic_bias
xrload RLD RL RLS 0 sg13_lv_nmos w=1u l=2u ng=1
vrld RLD 0 {vdd/2}
vrls RLS 0 0.1
lbias RL RINL 1T
cbias RINL bias_inj 1
vbias bias_inj 0 dc 0 ac 1
cvbnl VBNL 0 20f

* The replica loop has more than one DC solution at the slow corner, and the
* solver can land in the one with the loop out of range. A start near the
* working point picks the right one.
.nodeset v(VXB)={vdd/2} v(VBN)={vdd/4} v(VBNL)={vdd/4}

* INT1 LOOP AT THE INTEGRATING STATE, BROKEN AT THE GATES
* The driven amplifier sees the test signal through its hold halves. The
* feedback summing node carries the sensor pair, Cs, the COM switch and a
* dummy amplifier whose gates load it as the real gates do. Each gate is held
* at its DC level through 1 TH, so the loop is open above about 1 Hz.
xa1 VDD 0 GN1 GP1 OUT1 nasic_int1_amp
lgn1 VBN GN1 1T
lgp1 OUT1 GP1 1T
xchn1 SJD GN1 cap_cmim w=4.03u l=4.03u m=1
xchp1 SJD GP1 cap_cmim w=4.03u l=4.03u m=1
vint1 SJD sjd_dc dc 0 ac 1
vsjd sjd_dc 0 dc {vdd/2}
xcint1 SJF OUT1 cap_cmim w=18.205u l=18.205u m=1
xcs1 SJF VCM cap_cmim w=12.855u l=12.855u m=1
xcom1 COMP VDD SJF 0 sg13_lv_nmos w=2u l=0.5u ng=1
cpair COMP 0 12.5p
xd1 VDD 0 GND1 GPD1 OUTD1 nasic_int1_amp
lgnd1 VBN GND1 1T
lgpd1 OUTD1 GPD1 1T
xchnd1 SJF GND1 cap_cmim w=4.03u l=4.03u m=1
xchpd1 SJF GPD1 cap_cmim w=4.03u l=4.03u m=1
rsjf SJF sjf_dc 1T
vsjf sjf_dc 0 dc {vdd/2}
xload1 OUT1 VCM cap_cmim w=10u l=10u m=1

* INT2 LOOP, SAME METHOD, C3 AND C4 ON THE SUMMING NODE
xa2 VDD 0 GN2 GP2 OUT2 nasic_int2_amp
lgn2 VBN GN2 1T
lgp2 OUT2 GP2 1T
xchn2 SJD2 GN2 cap_cmim w=2.53u l=2.53u m=1
xchp2 SJD2 GP2 cap_cmim w=2.53u l=2.53u m=1
vint2 SJD2 sjd2_dc dc 0 ac 1
vsjd2 sjd2_dc 0 dc {vdd/2}
xcint2 SJF2 OUT2 cap_cmim w=11.495u l=11.495u m=1
xc3 SJF2 VCM cap_cmim w=8.11u l=8.11u m=1
xc4 SJF2 VCM cap_cmim w=5.72u l=5.72u m=1
xd2 VDD 0 GND2 GPD2 OUTD2 nasic_int2_amp
lgnd2 VBN GND2 1T
lgpd2 OUTD2 GPD2 1T
xchnd2 SJF2 GND2 cap_cmim w=2.53u l=2.53u m=1
xchpd2 SJF2 GPD2 cap_cmim w=2.53u l=2.53u m=1
rsjf2 SJF2 sjf2_dc 1T
vsjf2 sjf2_dc 0 dc {vdd/2}
cload2 OUT2 0 5f

* GATE LEVEL OF AN AMPLIFIER HELD AT VCM
xa3 VDD 0 VBN GP3 OUT3 nasic_int1_amp
vgp3 GP3 0 dc {vdd/2}

.control
op
let dc_vxb = v(VXB)
let dc_vbn = v(VBN)
let dc_rep = v(xi1.REP)
echo "vxb_v = $&dc_vxb"
echo "vbn_v = $&dc_vbn"
echo "replica_out_v = $&dc_rep"

* A replica output away from VCM means the bias loop has run out of range, and
* margins taken about that point would mean nothing, so none is printed then.
let in_range = abs(dc_rep - vcm_c) lt 0.02
set regulated = 0
if in_range
  set regulated = 1
end
dc vgp3 0 $&vdd_c 0.0002
meas dc gate_level when v(OUT3)=$&vcm_c cross=1
let vxb_gate_mv = (op1.dc_vxb - gate_level)*1000
echo "amp_gate_v = $&gate_level"
echo "vxb_gate_mv = $&vxb_gate_mv"

ac dec 40 10 100meg

* BIAS LOOP
let tbias = -v(RL)/v(RINL)
let magb = abs(tbias)
let phb = 180/pi*ph(tbias)
meas ac bias_ugf_hz when magb=1 fall=last
meas ac bias_ph find phb at=bias_ugf_hz
let bias_pm_deg = 180 + bias_ph
if $regulated
  echo "bias_pm_deg = $&bias_pm_deg"
end

* INT1 LOOP
let tint1 = -v(SJF)/v(SJD)
let mag1 = abs(tint1)
let ph1 = 180/pi*ph(tint1)
meas ac int1_ugf_hz when mag1=1 fall=last
meas ac int1_ph find ph1 at=int1_ugf_hz
let int1_pm_deg = 180 + int1_ph
if $regulated
  echo "int1_pm_deg = $&int1_pm_deg"
end

* INT2 LOOP
let tint2 = -v(SJF2)/v(SJD2)
let mag2 = abs(tint2)
let ph2 = 180/pi*ph(tint2)
meas ac int2_ugf_hz when mag2=1 fall=last
meas ac int2_ph find ph2 at=int2_ugf_hz
let int2_pm_deg = 180 + int2_ph
if $regulated
  echo "int2_pm_deg = $&int2_pm_deg"
end
.endc
.csparam vdd_c = {vdd}
.csparam vcm_c = {vdd/2}
.end
