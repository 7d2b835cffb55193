NASIC test mode, sensor pads open, 128 conversions measured after a TM change
.param vdd=0.55 iref_scale=1
.include cells/nasic.spice
.include $ROOT/build/seq/nasic_seq_event.spice
.csparam vdd_c = {vdd}

* RECTIFIED SUPPLY
* Power-up from zero with every node at 0 V.
vrect rect 0 pwl(0 0 20u {vdd})
rrect rect VDD 2k
crect VDD 0 1n

* VCM, IREF
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src VCM 10k
cvcm VCM 0 100p
iref IREF 0 pwl(0 0 20u {5n*iref_scale})
cirefp IREF 0 1p

* CLOCK, RESET, TEST MODE
* Phases start on CLK rising edges every 78.125 us. Reset ends between edges.
vclk clk_src 0 pulse(0 {vdd} 0 50n 50n 39.0125u 78.125u)
rclk clk_src CLK 10k
vrst rst_src 0 pwl(0 0 600u 0 600.05u {vdd})
rrst rst_src RST_N 10k
* TM rises after the first normal conversion has started, so the sequencer sees
* a change, re-initialises for two conversions and starts test mode clean.
vtm tm_src 0 pwl(0 0 700u 0 700.05u {vdd})
rtm tm_src TM 10k

* OPEN SENSOR PADS
cpcom COM 0 0.3p
cper ER 0 0.3p
cpex EX 0 0.3p

* DUT
* The sequencer runs as event-driven logic and drives the transistor core.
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

* OPTIONS
* The default reltol of 1e-3 takes half the time points of the 1e-4 that the
* block benches use. The 5 us step limit keeps the quiet halves of each phase
* resolved.
.options reltol=1e-3

.control
* XSPICE lowers trtol to 1 for the whole circuit, which costs time points.
set xtrtol=7
save v(Y) v(VDD) v(VCM) v(xdut.V1A) v(xdut.V1B) v(xdut.V2) i(vrect) i(vvcm) i(vclk) i(vrst) i(vtm)
tran 1u 44.0625m 0 5u uic
let conv = 312.5e-6
let tstart = 13*conv
let records = 128
let tstop = (13 + records)*conv

* RECORD
shell rm -f bits.txt
let k = 0
while k < records
  let tk = (13 + k)*conv + 2.5*78.125e-6
  meas tran yk find v(Y) at=$&tk
  let yb = 2*(yk gt vdd_c/2) - 1
  echo "$&k $&yb" >> bits.txt
  let k = k + 1
end

* CAPACITORS FROM THE NETLIST
* Nominal values at the corner, capacitance over the mismatch scale, so that a
* mismatch draw of the test pair counts as error as it would on a tester.
let cs_a = @c.xdut.xint1.xccsa.c1[capacitance]/@c.xdut.xint1.xccsa.c1[scale]
let cs_b = @c.xdut.xint1.xccsb.c1[capacitance]/@c.xdut.xint1.xccsb.c1[scale]
let cs = (cs_a + cs_b)/2*1e15
echo "cs_ff = $&cs"
echo "record_length = $&records"
let ctr = @c.xdut.xtmcap.xc1.c1[capacitance]/@c.xdut.xtmcap.xc1.c1[scale]
let ctx = @c.xdut.xtmcap.xc2.c1[capacitance]/@c.xdut.xtmcap.xc2.c1[scale]
let pair_ff = (ctx - ctr)*1e15
echo "delta_ff_set = $&pair_ff"

* POWER WITHOUT THE SEQUENCER
let ivdd = -i(vrect)
let ivcm = -i(vvcm)
let ivcmp = ivcm*(ivcm gt 0)
let iclk = -i(vclk)
let iclkp = iclk*(iclk gt 0)
let irst = -i(vrst)
let irstp = irst*(irst gt 0)
let itm = -i(vtm)
let itmp = itm*(itm gt 0)
meas tran avg_vdd avg ivdd from=$&tstart to=$&tstop
meas tran avg_vcm avg ivcmp from=$&tstart to=$&tstop
meas tran avg_clk avg iclkp from=$&tstart to=$&tstop
meas tran avg_rst avg irstp from=$&tstart to=$&tstop
meas tran avg_tm avg itmp from=$&tstart to=$&tstop
let core_power = vdd_c*(avg_vdd + avg_vcm + avg_clk + avg_rst + avg_tm)*1e9
echo "core_power_nw = $&core_power"

* OUTPUT RANGES
meas tran v1a_min min v(xdut.V1A) from=$&tstart to=$&tstop
meas tran v1a_max max v(xdut.V1A) from=$&tstart to=$&tstop
meas tran v1b_min min v(xdut.V1B) from=$&tstart to=$&tstop
meas tran v1b_max max v(xdut.V1B) from=$&tstart to=$&tstop
meas tran v2_min min v(xdut.V2) from=$&tstart to=$&tstop
meas tran v2_max max v(xdut.V2) from=$&tstart to=$&tstop
.endc
.end
