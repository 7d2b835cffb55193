NASIC test mode, sensor pads open, 128 conversions measured after a TM change
.param vdd=0.55 iref_scale=1
.include cells/nasic.spice
.include $ROOT/build/seq/nasic_seq_event.spice
.csparam vdd_c = {vdd}

* RECTIFIED SUPPLY
* Power-up from zero with every node at 0 V. The 20 us ramp is written as 40
* straight pieces: their corners are breakpoints that keep the time step short
* while every gate crosses its switching point at a low supply. With one
* straight piece, runs at ss_cold stopped on a NaN solution near 11 us
* (design notes, whole-modulator transient).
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
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src VCM 10k
cvcm VCM 0 100p
iref IREF 0 pwl(0 0 20u {5n*iref_scale})
cirefp IREF 0 1p

* CLOCK, RESET, TEST MODE
* Phases start on CLK rising edges every 78.125 us. Reset ends between edges.
* Each source is a PWL with a corner 0.1 us before each 50 ns edge. The corner
* is a breakpoint, so an edge is reached with a step of tens of nanoseconds.
* Reached at the end of a step of some microseconds, the first step of an edge
* stopped on a NaN solution at ss_cold (design notes, whole-modulator
* transient). Corners at 1 us and 10 ns as well cost 10 % more time points;
* with chgtol 1e-16 the runs of the design notes went through without them
* (cost of a conversion, second round).
* The clock repeats one period (r=0).
vclk clk_src 0 pwl(0 0 50n {vdd}
+ 38.9625u {vdd} 39.0625u {vdd} 39.1125u 0
+ 78.025u 0 78.125u 0) r=0
rclk clk_src CLK 10k
vrst rst_src 0 pwl(0 0 599.9u 0 600u 0 600.05u {vdd})
rrst rst_src RST_N 10k
* TM rises after the first normal conversion has started, so the sequencer sees
* a change, re-initialises for two conversions and starts test mode clean.
vtm tm_src 0 pwl(0 0 699.9u 0 700u 0 700.05u {vdd})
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

* STEP PACER
* Not part of the IP; the sources and the reasons are in the included file.
.include $ROOT/benches/step_pacer.spice

* OPTIONS
* The switch gates, buffer outputs and comparator latch nodes hold under a
* femtocoulomb. With the default chgtol of 1e-14 their truncation error is
* never seen, the step grows through a buffer edge or a slow decision at
* ss_cold, and the run stops on a NaN solution. chgtol 1e-16 keeps the step
* on them. With reltol 2e-3, an XSPICE trtol of 30, a 10 us step limit, one
* source corner an edge, 100 ps gates and the pacers, a 22-conversion run at
* tt took 35 % fewer Newton iterations than with reltol 1e-3, trtol 7, 5 us,
* three corners, 1 ps gates and chgtol 1e-15 (design notes, cost of a
* conversion, second round).
.options reltol=2e-3 chgtol=1e-16

.control
* XSPICE lowers trtol to 1 for the whole circuit, which costs time points.
set xtrtol=30
save v(Y) v(VDD) v(VCM) v(xdut.V1A) v(xdut.V1B) v(xdut.V2) i(vrect) i(vvcm) i(vclk) i(vrst) i(vtm)
tran 1u 44.0625m 0 10u uic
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
