NASIC supply power at typical, 2 conversions in reset, 2 to settle, 2 measured
.param vdd=0.55 iref_scale=1 delta_ff=21
.include cells/nasic.spice
.include $ROOT/build/seq/nasic_seq_event.spice
.csparam vdd_c = {vdd}

* RECTIFIED SUPPLY
* The ramp, the sources and the sensor are those of the modulator bench, so
* that the power-up follows a path known to run.
vrect rect 0 pwl(
+ 0u {0*vdd} 0.5u {0.025*vdd} 1u {0.05*vdd} 1.5u {0.075*vdd} 2u {0.1*vdd} 2.5u {0.125*vdd}
+ 3u {0.15*vdd} 3.5u {0.175*vdd} 4u {0.2*vdd} 4.5u {0.225*vdd} 5u {0.25*vdd} 5.5u {0.275*vdd}
+ 6u {0.3*vdd} 6.5u {0.325*vdd} 7u {0.35*vdd} 7.5u {0.375*vdd} 8u {0.4*vdd} 8.5u {0.425*vdd}
+ 9u {0.45*vdd} 9.5u {0.475*vdd} 10u {0.5*vdd} 10.5u {0.525*vdd} 11u {0.55*vdd} 11.5u {0.575*vdd}
+ 12u {0.6*vdd} 12.5u {0.625*vdd} 13u {0.65*vdd} 13.5u {0.675*vdd} 14u {0.7*vdd} 14.5u {0.725*vdd}
+ 15u {0.75*vdd} 15.5u {0.775*vdd} 16u {0.8*vdd} 16.5u {0.825*vdd} 17u {0.85*vdd} 17.5u {0.875*vdd}
+ 18u {0.9*vdd} 18.5u {0.925*vdd} 19u {0.95*vdd} 19.5u {0.975*vdd} 20u {1*vdd})
rrect rect VDD 2k
crect VDD 0 1n

* VCM, IREF
* viref carries the reference current drawn out of the pin.
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src VCM 10k
cvcm VCM 0 100p
viref IREF iref_sink 0
iref iref_sink 0 pwl(0 0 20u {5n*iref_scale})
cirefp IREF 0 1p

* CLOCK, RESET, TEST MODE
vclk clk_src 0 pwl(0 0 50n {vdd}
+ 38.0625u {vdd} 38.9625u {vdd} 39.0525u {vdd} 39.0625u {vdd} 39.1125u 0
+ 77.125u 0 78.025u 0 78.115u 0 78.125u 0) r=0
rclk clk_src CLK 10k
vrst rst_src 0 pwl(0 0 599u 0 599.9u 0 599.99u 0 600u 0 600.05u {vdd})
rrst rst_src RST_N 10k
* The corners of TM's PWL put time points on the ends of the window. Between
* time points, meas avg ran past its end and read 0.8 % low on a square wave.
vtm tm_src 0 pwl(0 0 1350u 0 1975u 0)
rtm tm_src TM 10k

* SENSOR PAIR WITH PADS AND BONDS
cpcom COM 0 0.3p
rbcom COM com_s 1
cscom com_s 0 0.2p
cper ER 0 0.3p
rber ER er_s 1
cser er_s 0 0.2p
cpex EX 0 0.3p
rbex EX ex_s 1
csex ex_s 0 0.2p
cr er_s com_s 6p
cx ex_s com_s {6p + delta_ff*1f}

* DUT
* The event-driven sequencer draws nothing from VDD. Its inputs are recorded
* for the kit-cell sequencer, which runs in its own transient.
xdut VDD 0 VCM IREF CLK ER EX COM Y Q SP SN CLKD1 CLKD2
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N nasic_core
xseq CLK RST_N TM Q SP SN CLKD1 CLKD2
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N
+ VDD 0 nasic_seq_event
cy Y 0 20f

* The long benches' options (benches/modulator.sp): chgtol 1e-16 keeps the
* step on the sub-femtocoulomb switch gates and latch nodes.
.options reltol=2e-3 chgtol=1e-16

.control
* XSPICE lowers trtol to 1 for the whole circuit, which costs time points.
set xtrtol=30
save v(CLK) v(RST_N) v(TM) v(Q) v(SP) v(SN) v(CLKD1) v(CLKD2) v(VDD)
+ i(vrect) i(viref) i(vvcm) i(vclk) i(vrst) i(vtm)
+ v(SEQ_COMA_N) v(SEQ_COMB_N) v(SEQ_TCOMA_N) v(SEQ_TCOMB_N) v(SEQ_HOLD_N) v(SEQ_TCOMH_N)
+ v(SEQ_CDSA_N) v(SEQ_INTA_N) v(SEQ_CDSB_N) v(SEQ_INTB_N) v(SEQ_TOPA_N) v(SEQ_PH4_N)
+ v(SEQ_PH1_N) v(SEQ_PH3_N) v(SEQ_C4A0S_N) v(SEQ_C4A1S_N) v(SEQ_C4A0T_N) v(SEQ_C4A1T_N)
+ v(SEQ_P1A_N) v(SEQ_C4BP_N) v(SEQ_C4BN_N) v(SEQ_C3BR_N) v(SEQ_STROBE_N) v(SEQ_CSAH)
+ v(SEQ_CSAL_N) v(SEQ_CSBH) v(SEQ_CSBL_N) v(SEQ_EA_N) v(SEQ_EB_N) v(SEQ_TA_N) v(SEQ_TB_N)
+ v(SEQ_Y_N)
tran 1u 1980u 0 10u uic
rusage time

* WINDOW
* Two whole conversions from 21.875 us into phase 2 of conversion 4. The
* ends are whole microseconds, since $& keeps six digits. The kit-cell
* sequencer is reset again in its own run and released 10 us before
* conversion 4 starts. Conversion 4 has the parity of the first conversion
* after reset, and from CLK's rise into phase 2 every flop and latch holds
* what it holds here, so that run starts just before conversion 4.
let conv = 312.5e-6
let tstart = 1350e-6
let tstop = tstart + 2*conv
let playback_start = 4*conv - 20e-6
let reset_release = 4*conv - 10e-6
let sample_step = conv/8

* CURRENTS DELIVERED BY THE BENCH
* Current returned into VCM, CLK, RST_N or TM is credited nothing. IREF is
* counted at the supply voltage, as drawn from a reference on the same supply.
let ivdd = -i(vrect)
let iref_out = i(viref)
let ivcm = -i(vvcm)
let ivcmp = ivcm*(ivcm gt 0)
let iclk = -i(vclk)
let iclkp = iclk*(iclk gt 0)
let irst = -i(vrst)
let irstp = irst*(irst gt 0)
let itm = -i(vtm)
let itmp = itm*(itm gt 0)
meas tran avg_vdd avg ivdd from=$&tstart to=$&tstop
meas tran avg_iref avg iref_out from=$&tstart to=$&tstop
meas tran avg_vcm avg ivcmp from=$&tstart to=$&tstop
meas tran avg_clk avg iclkp from=$&tstart to=$&tstop
meas tran avg_rst avg irstp from=$&tstart to=$&tstop
meas tran avg_tm avg itmp from=$&tstart to=$&tstop

* FIGURES
let vdd_power = vdd_c*avg_vdd*1e9
let iref_power = vdd_c*avg_iref*1e9
let vcm_power = vdd_c*avg_vcm*1e9
let clk_power = vdd_c*avg_clk*1e9
let control_power = vdd_c*(avg_rst + avg_tm)*1e9
let core_power = vdd_power + iref_power + vcm_power + clk_power + control_power
let window_start_us = tstart*1e6
let window_stop_us = tstop*1e6
let playback_start_us = playback_start*1e6
let reset_release_us = reset_release*1e6
let sample_step_us = sample_step*1e6
echo "vdd_power_nw = $&vdd_power"
echo "iref_power_nw = $&iref_power"
echo "vcm_power_nw = $&vcm_power"
echo "clk_power_nw = $&clk_power"
echo "control_power_nw = $&control_power"
echo "core_power_nw = $&core_power"
* echo keeps six digits, print keeps numdgt.
print window_start_us window_stop_us playback_start_us reset_release_us sample_step_us

* SEQUENCER INPUTS AND OUTPUTS
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata seq_inputs.txt v(CLK) v(RST_N) v(TM) v(Q) v(SP) v(SN) v(CLKD1) v(CLKD2)
wrdata seq_outputs.txt v(SEQ_COMA_N) v(SEQ_COMB_N) v(SEQ_TCOMA_N) v(SEQ_TCOMB_N) v(SEQ_HOLD_N)
+ v(SEQ_TCOMH_N) v(SEQ_CDSA_N) v(SEQ_INTA_N) v(SEQ_CDSB_N) v(SEQ_INTB_N) v(SEQ_TOPA_N)
+ v(SEQ_PH4_N) v(SEQ_PH1_N) v(SEQ_PH3_N) v(SEQ_C4A0S_N) v(SEQ_C4A1S_N) v(SEQ_C4A0T_N)
+ v(SEQ_C4A1T_N) v(SEQ_P1A_N) v(SEQ_C4BP_N) v(SEQ_C4BN_N) v(SEQ_C3BR_N) v(SEQ_STROBE_N)
+ v(SEQ_CSAH) v(SEQ_CSAL_N) v(SEQ_CSBH) v(SEQ_CSBL_N) v(SEQ_EA_N) v(SEQ_EB_N) v(SEQ_TA_N)
+ v(SEQ_TB_N) v(SEQ_Y_N)
.endc
.end
