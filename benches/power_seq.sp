NASIC kit-cell sequencer on recorded inputs, supply power over the modulator's window
.param vdd=0.55
.include inputs.spice
.csparam vdd_c = {vdd}
.csparam window_start_c = {window_start}
.csparam window_stop_c = {window_stop}

* SUPPLIES
* The switch buffers that load the outputs have their own supply, since
* nasic_clkgen is counted in the modulator run.
vdd_seq VDD_SEQ 0 {vdd}
vdd_load VDD_LOAD 0 {vdd}

* RESET
* Every other input is a recorded copy. The run starts in phase 4 with RST_N
* low and releases it before the conversion whose parity follows reset. The
* edge is written in quarter steps, as in the sequencer check. The last
* corner puts a time point on the start of the window for meas.
vrst RST_N 0 pwl(0 0 {reset_release} 0 {reset_release + 12.5n} {vdd/4} {reset_release + 25n} {vdd/2}
+ {reset_release + 37.5n} {3*vdd/4} {reset_release + 50n} {vdd} {window_start} {vdd})

* SEQUENCER ON KIT CELLS
xseq CLK RST_N TM Q SP SN CLKD1 CLKD2
+ COMA_N COMB_N TCOMA_N TCOMB_N HOLD_N TCOMH_N CDSA_N INTA_N
+ CDSB_N INTB_N TOPA_N PH4_N PH1_N PH3_N C4A0S_N C4A1S_N
+ C4A0T_N C4A1T_N P1A_N C4BP_N C4BN_N C3BR_N STROBE_N
+ CSAH CSAL_N CSBH CSBL_N EA_N EB_N TA_N TB_N Y_N
+ VDD_SEQ 0 nasic_seq

* SWITCH BUFFER LOADS
.include loads.spice

* The logic at 0.55 V moves charges of a few fC, below the 10 fC default
* chgtol, so the step control would skip gate transitions. The power moved
* by 0.5 % with reltol 1e-3 and chgtol 1e-15 over six conversions, which took
* half the time points.
.options chgtol=1e-17 reltol=1e-3

.control
save i(vdd_seq) i(vdd_load)
+ v(COMA_N) v(COMB_N) v(TCOMA_N) v(TCOMB_N) v(HOLD_N) v(TCOMH_N) v(CDSA_N) v(INTA_N) v(CDSB_N)
+ v(INTB_N) v(TOPA_N) v(PH4_N) v(PH1_N) v(PH3_N) v(C4A0S_N) v(C4A1S_N) v(C4A0T_N) v(C4A1T_N)
+ v(P1A_N) v(C4BP_N) v(C4BN_N) v(C3BR_N) v(STROBE_N) v(CSAH) v(CSAL_N) v(CSBH) v(CSBL_N) v(EA_N)
+ v(EB_N) v(TA_N) v(TB_N) v(Y_N)
tran 1u $&window_stop_c
rusage time

* FIGURES
meas tran seq_current avg i(vdd_seq) from=$&window_start_c to=$&window_stop_c
meas tran load_current avg i(vdd_load) from=$&window_start_c to=$&window_stop_c
let seq_power = -seq_current*vdd_c*1e9
let load_power = -load_current*vdd_c*1e9
echo "seq_power_nw = $&seq_power"
echo "load_power_nw = $&load_power"

* OUTPUTS
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata seq_outputs.txt v(COMA_N) v(COMB_N) v(TCOMA_N) v(TCOMB_N) v(HOLD_N) v(TCOMH_N) v(CDSA_N)
+ v(INTA_N) v(CDSB_N) v(INTB_N) v(TOPA_N) v(PH4_N) v(PH1_N) v(PH3_N) v(C4A0S_N) v(C4A1S_N)
+ v(C4A0T_N) v(C4A1T_N) v(P1A_N) v(C4BP_N) v(C4BN_N) v(C3BR_N) v(STROBE_N) v(CSAH) v(CSAL_N)
+ v(CSBH) v(CSBL_N) v(EA_N) v(EB_N) v(TA_N) v(TB_N) v(Y_N)
.endc
.end
