* NASIC top assembly
.subckt nasic VDD VSS VCM IREF CLK RST_N TM ER EX COM Y

* SEQUENCER AND CLOCK GAPS
xseq CLK RST_N TM Q CLKD1 CLKD2
+ COMA COMB TCOMA TCOMB HOLD TCOMH TOPA TOPB CDSA CDSA_N INTA CDSB CDSB_N INTB
+ PH1 PH1_N PH3 PH3_N PH4 P1A P1A_N C3BR C4A0S C4A0S_N C4A1S C4A1S_N C4A0T C4A1T
+ C4BP C4BP_N C4BN C4BN_N STROBE CSAH_N CSAL CSBH_N CSBL EA EB EA_N EB_N TA TB TA_N TB_N
+ Y VDD VSS nasic_seq
xclkgen VDD VSS VBN CLK CLKD1 CLKD2 nasic_clkgen

* FIRST INTEGRATOR AND BIAS
* The IREF pin is the VXB net, the gate of the reference diode.
xint1 VDD VSS VCM COM TCOM V1A V1B VBN IREF
+ COMA COMB TCOMA TCOMB HOLD TCOMH TOPA TOPB CDSA CDSA_N INTA CDSB CDSB_N INTB
+ PH1 PH1_N PH3 PH3_N CSAH_N CSAL CSBH_N CSBL nasic_int1

* SECOND INTEGRATOR
xint2 VDD VSS VCM V1A V1B V2 VBN IREF
+ CDSB CDSB_N INTB HOLD PH3 PH3_N PH4 P1A P1A_N C3BR C4A0S C4A0S_N C4A1S C4A1S_N
+ C4A0T C4A1T C4BP C4BP_N C4BN C4BN_N nasic_int2

* QUANTIZER
xcomp VDD VSS VCM V2 STROBE Q QB nasic_comp

* EXCITATION AND TEST PAIR
xexc VDD VSS VCM ER EX TR TX EA EA_N EB EB_N TA TA_N TB TB_N nasic_exc
xtmcap TCOM TR TX nasic_tmcap

* ESTIMATED WIRE LOADS
xwcom COM VSS cparasitic c=40f
xwtcom TCOM VSS cparasitic c=10f
xwv1a V1A VSS cparasitic c=8f
xwv1b V1B VSS cparasitic c=8f
xwv2 V2 VSS cparasitic c=4f
xwvbn VBN VSS cparasitic c=15f
xwvxb IREF VSS cparasitic c=15f
xwvcm VCM VSS cparasitic c=20f
xwer ER VSS cparasitic c=10f
xwex EX VSS cparasitic c=10f
.ends
