* NASIC top assembly

* CORE
* Everything but the sequencer. The long benches drive it from the event-driven
* sequencer (nasic_seq_event), the rest through nasic below.
.subckt nasic_core VDD VSS VCM IREF CLK ER EX COM Y Q SP SN CLKD1 CLKD2
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N

* CLOCK GAPS AND SWITCH BUFFERS
xclkgen VDD VSS VBN CLK CLKD1 CLKD2
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N
+ COMA COMB TCOMA TCOMB HOLD TCOMH CDSA CDSA_N INTA CDSB CDSB_N INTB TOPA PH4 PH1 PH1_N
+ PH3 PH3_N C4A0S C4A0S_N C4A1S C4A1S_N C4A0T C4A1T P1A P1A_N C4BP C4BP_N C4BN C4BN_N
+ C3BR STROBE CSAH_N CSAL CSBH_N CSBL EA EA_N EB EB_N TA TA_N TB TB_N Y nasic_clkgen

* FIRST INTEGRATOR AND BIAS
* The IREF pin is the VXB net, the gate of the reference diode. Cs B's top
* meets the summing node in phase 4, so TOPB is PH4.
xint1 VDD VSS VCM COM TCOM V1A V1B VBN IREF
+ COMA COMB TCOMA TCOMB HOLD TCOMH TOPA PH4 CDSA CDSA_N INTA CDSB CDSB_N INTB
+ PH1 PH1_N PH3 PH3_N CSAH_N CSAL CSBH_N CSBL nasic_int1

* SECOND INTEGRATOR
xint2 VDD VSS VCM V1A V1B V2 VBN IREF
+ CDSB CDSB_N INTB HOLD PH3 PH3_N PH4 P1A P1A_N C3BR C4A0S C4A0S_N C4A1S C4A1S_N
+ C4A0T C4A1T C4BP C4BP_N C4BN C4BN_N nasic_int2

* QUANTIZER
xcomp VDD VSS VCM V2 STROBE Q QB SP SN nasic_comp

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

* WHOLE IP
.subckt nasic VDD VSS VCM IREF CLK RST_N TM ER EX COM Y
xcore VDD VSS VCM IREF CLK ER EX COM Y Q SP SN CLKD1 CLKD2
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N nasic_core
xseq CLK RST_N TM Q SP SN CLKD1 CLKD2
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N
+ VDD VSS nasic_seq
.ends
