NASIC sequencer on kit cells against its event-driven copy, phase order and clock gaps
.param vdd=0.55 iref_scale=1.0
.include $ROOT/build/seq/nasic_seq_event.spice
.csparam vdd_c = {vdd}

* SUPPLIES AND BIAS
* VBN is made the way the replica makes it, 5 nA into the reference NMOS, so
* that the delays follow the corner. The 1 pF stands in for the amplifier
* gates on the bias line.
vdd VDD 0 {vdd}
vdd_seq VDD_SEQ 0 {vdd}
vdd_gen VDD_GEN 0 {vdd}
ibn VDD vbnref {5n*iref_scale}
xbn vbnref vbnref 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
cbn vbnref 0 1p
rbn vbnref VBN 1meg

* CLOCK, RESET, TEST MODE
* CLK rises at 20 us and every 78.125 us after. Reset ends between edges, so
* conversion c starts at 645 us + 312.5 us * c. TM rises in conversion 1 and
* falls in conversion 5, which leaves conversions 0, 1, 4, 5, 8 and 9 running.
* Each edge is written in quarter steps, which puts time points along it. A
* step across a whole edge has stopped the kit cells at 0.5 V with "timestep
* too small".
vclk clk_src 0 pwl(0 0 12.5n {vdd/4} 25n {vdd/2} 37.5n {3*vdd/4} 50n {vdd} 39.0625u {vdd}
+ 39.075u {3*vdd/4} 39.0875u {vdd/2} 39.1u {vdd/4} 39.1125u 0 78.125u 0) r=0 td=20u
rclk clk_src CLK 10k
vrst rst_src 0 pwl(0 0 625u 0 625.05u {vdd})
rrst rst_src RST_N 10k
vtm tm_src 0 pwl(0 0 1057.5u 0 1057.55u {vdd} 2307.5u {vdd} 2307.55u 0)
rtm tm_src TM 10k

* COMPARATOR STAND-IN
* Q changes 1.5 us after CLK falls in phase 1, after the strobe. Both copies
* see the same SP and SN, made from the kit copy's STROBE_N: the one that
* agrees with Q rises 2 us after the strobe, and both fall 50 ns after the
* strobe ends.
vq q_src 0 pwl(0 0 373.0625u 0 373.1125u {vdd} 998.0625u {vdd} 998.1125u 0
+ 1310.5625u 0 1310.6125u {vdd} 1623.0625u {vdd} 1623.1125u 0 2248.0625u 0 2248.1125u {vdd}
+ 3185.5625u {vdd} 3185.6125u 0 3498.0625u 0 3498.1125u {vdd})
rq q_src Q 10k
.model decide_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model decide_delay d_inverter(rise_delay=2u fall_delay=50n)
.model decide_and d_and(rise_delay=1n fall_delay=1n)
.model decide_out dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
a_strobe [SEQ_STROBE_N Q] [strobe_n_digital q_digital] decide_in
a_decided strobe_n_digital decided_digital decide_delay
a_sp [decided_digital q_digital] sp_digital decide_and
a_sn [decided_digital ~q_digital] sn_digital decide_and
a_decide_out [sp_digital sn_digital] [SP SN] decide_out

* CLOCK GAPS AND SWITCH BUFFERS
xclkgen VDD_GEN 0 VBN CLK CLKD1 CLKD2
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N
+ COMA COMB TCOMA TCOMB HOLD TCOMH CDSA CDSA_N INTA CDSB CDSB_N INTB TOPA PH4 PH1 PH1_N
+ PH3 PH3_N C4A0S C4A0S_N C4A1S C4A1S_N C4A0T C4A1T P1A P1A_N C4BP C4BP_N C4BN C4BN_N
+ C3BR STROBE CSAH_N CSAL CSBH_N CSBL EA EA_N EB EB_N TA TA_N TB TB_N Y nasic_clkgen

* SEQUENCER ON KIT CELLS
xseq CLK RST_N TM Q SP SN CLKD1 CLKD2
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N
+ VDD_SEQ 0 nasic_seq

* EVENT-DRIVEN SEQUENCER
xevent CLK RST_N TM Q SP SN CLKD1 CLKD2
+ EV_COMA_N EV_COMB_N EV_TCOMA_N EV_TCOMB_N EV_HOLD_N EV_TCOMH_N EV_CDSA_N EV_INTA_N
+ EV_CDSB_N EV_INTB_N EV_TOPA_N EV_PH4_N EV_PH1_N EV_PH3_N EV_C4A0S_N EV_C4A1S_N
+ EV_C4A0T_N EV_C4A1T_N EV_P1A_N EV_C4BP_N EV_C4BN_N EV_C3BR_N EV_STROBE_N
+ EV_CSAH EV_CSAL_N EV_CSBH EV_CSBL_N EV_EA_N EV_EB_N EV_TA_N EV_TB_N EV_Y_N
+ VDD 0 nasic_seq_event

* LOADS
* 5 fF of switch gate and wire on every buffered net. The event copy's
* outputs carry 1 fF, an estimate of one buffer input.
cl_coma COMA 0 5f
cl_comb COMB 0 5f
cl_tcoma TCOMA 0 5f
cl_tcomb TCOMB 0 5f
cl_hold HOLD 0 5f
cl_tcomh TCOMH 0 5f
cl_cdsa CDSA 0 5f
cl_cdsa_n CDSA_N 0 5f
cl_inta INTA 0 5f
cl_cdsb CDSB 0 5f
cl_cdsb_n CDSB_N 0 5f
cl_intb INTB 0 5f
cl_topa TOPA 0 5f
cl_ph4 PH4 0 5f
cl_ph1 PH1 0 5f
cl_ph1_n PH1_N 0 5f
cl_ph3 PH3 0 5f
cl_ph3_n PH3_N 0 5f
cl_c4a0s C4A0S 0 5f
cl_c4a0s_n C4A0S_N 0 5f
cl_c4a1s C4A1S 0 5f
cl_c4a1s_n C4A1S_N 0 5f
cl_c4a0t C4A0T 0 5f
cl_c4a1t C4A1T 0 5f
cl_p1a P1A 0 5f
cl_p1a_n P1A_N 0 5f
cl_c4bp C4BP 0 5f
cl_c4bp_n C4BP_N 0 5f
cl_c4bn C4BN 0 5f
cl_c4bn_n C4BN_N 0 5f
cl_c3br C3BR 0 5f
cl_strobe STROBE 0 5f
cl_csah_n CSAH_N 0 5f
cl_csal CSAL 0 5f
cl_csbh_n CSBH_N 0 5f
cl_csbl CSBL 0 5f
cl_ea EA 0 5f
cl_ea_n EA_N 0 5f
cl_eb EB 0 5f
cl_eb_n EB_N 0 5f
cl_ta TA 0 5f
cl_ta_n TA_N 0 5f
cl_tb TB 0 5f
cl_tb_n TB_N 0 5f
cl_y Y 0 5f
cl_ev_coma_n EV_COMA_N 0 1f
cl_ev_comb_n EV_COMB_N 0 1f
cl_ev_tcoma_n EV_TCOMA_N 0 1f
cl_ev_tcomb_n EV_TCOMB_N 0 1f
cl_ev_hold_n EV_HOLD_N 0 1f
cl_ev_tcomh_n EV_TCOMH_N 0 1f
cl_ev_cdsa_n EV_CDSA_N 0 1f
cl_ev_inta_n EV_INTA_N 0 1f
cl_ev_cdsb_n EV_CDSB_N 0 1f
cl_ev_intb_n EV_INTB_N 0 1f
cl_ev_topa_n EV_TOPA_N 0 1f
cl_ev_ph4_n EV_PH4_N 0 1f
cl_ev_ph1_n EV_PH1_N 0 1f
cl_ev_ph3_n EV_PH3_N 0 1f
cl_ev_c4a0s_n EV_C4A0S_N 0 1f
cl_ev_c4a1s_n EV_C4A1S_N 0 1f
cl_ev_c4a0t_n EV_C4A0T_N 0 1f
cl_ev_c4a1t_n EV_C4A1T_N 0 1f
cl_ev_p1a_n EV_P1A_N 0 1f
cl_ev_c4bp_n EV_C4BP_N 0 1f
cl_ev_c4bn_n EV_C4BN_N 0 1f
cl_ev_c3br_n EV_C3BR_N 0 1f
cl_ev_strobe_n EV_STROBE_N 0 1f
cl_ev_csah EV_CSAH 0 1f
cl_ev_csal_n EV_CSAL_N 0 1f
cl_ev_csbh EV_CSBH 0 1f
cl_ev_csbl_n EV_CSBL_N 0 1f
cl_ev_ea_n EV_EA_N 0 1f
cl_ev_eb_n EV_EB_N 0 1f
cl_ev_ta_n EV_TA_N 0 1f
cl_ev_tb_n EV_TB_N 0 1f
cl_ev_y_n EV_Y_N 0 1f

* The logic at 0.5 V moves charges of a few fC, below the 10 fC default chgtol,
* so the step control would skip gate transitions and let flops race through.
.options chgtol=1e-17

.control
* XSPICE lowers trtol to 1 for the whole circuit, which costs time points.
set xtrtol=7
save CLK CLKD1 CLKD2 SP SN i(vdd_seq) i(vdd_gen)
+ SEQ_COMA_N SEQ_COMB_N SEQ_TCOMA_N SEQ_TCOMB_N SEQ_HOLD_N SEQ_TCOMH_N SEQ_CDSA_N SEQ_INTA_N
+ SEQ_CDSB_N SEQ_INTB_N SEQ_TOPA_N SEQ_PH4_N SEQ_PH1_N SEQ_PH3_N SEQ_C4A0S_N SEQ_C4A1S_N
+ SEQ_C4A0T_N SEQ_C4A1T_N SEQ_P1A_N SEQ_C4BP_N SEQ_C4BN_N SEQ_C3BR_N SEQ_STROBE_N
+ SEQ_CSAH SEQ_CSAL_N SEQ_CSBH SEQ_CSBL_N SEQ_EA_N SEQ_EB_N SEQ_TA_N SEQ_TB_N SEQ_Y_N
+ EV_COMA_N EV_COMB_N EV_TCOMA_N EV_TCOMB_N EV_HOLD_N EV_TCOMH_N EV_CDSA_N EV_INTA_N
+ EV_CDSB_N EV_INTB_N EV_TOPA_N EV_PH4_N EV_PH1_N EV_PH3_N EV_C4A0S_N EV_C4A1S_N
+ EV_C4A0T_N EV_C4A1T_N EV_P1A_N EV_C4BP_N EV_C4BN_N EV_C3BR_N EV_STROBE_N
+ EV_CSAH EV_CSAL_N EV_CSBH EV_CSBL_N EV_EA_N EV_EB_N EV_TA_N EV_TB_N EV_Y_N
+ COMA COMB TCOMA TCOMB HOLD TCOMH CDSA CDSA_N INTA CDSB CDSB_N INTB TOPA PH4 PH1 PH1_N
+ PH3 PH3_N C4A0S C4A0S_N C4A1S C4A1S_N C4A0T C4A1T P1A P1A_N C4BP C4BP_N C4BN C4BN_N
+ C3BR STROBE CSAH_N CSAL CSBH_N CSBL EA EA_N EB EB_N TA TA_N TB TB_N
tran 1u 3770u
rusage time

* SETTINGS
* Edge e is the (e+1)th CLK crossing, rising for even e. The outputs are
* sampled at three times after it: halfway from CLK to CLKD1, halfway from
* CLKD1 to CLKD2, and 20 us after CLK. Every buffered switch net is searched
* for crossings of 25 % and 75 % of VDD from 0.1 us before CLK to 10 us after.
let vsup = vdd_c
let half = vsup/2
let points = length(time)
let edges = 96
let delay1_min = 1
let delay1_max = 0
let delay2_min = 1
let delay2_max = 0
let samples = 0
let crossings = 0
shell rm -f samples.txt crossings.txt

* EDGE LOOP
let e = 0
while e lt edges
  let n = e + 1
  let t_clk = -1
  let t_clkd1 = -1
  let t_clkd2 = -1
  meas tran t_clk when v(CLK)=$&half cross=$&n
  meas tran t_clkd1 when v(CLKD1)=$&half cross=$&n
  meas tran t_clkd2 when v(CLKD2)=$&half cross=$&n
  if (t_clk le 0) or (t_clkd1 le t_clk) or (t_clkd2 le t_clkd1)
    echo "edge $&e has its CLK, CLKD1 and CLKD2 crossings out of order"
    echo edges_in_order = 0
    quit 1
  end
  let delay1 = t_clkd1 - t_clk
  let delay2 = t_clkd2 - t_clk
  let delay1_min = delay1_min*(delay1_min le delay1) + delay1*(delay1 lt delay1_min)
  let delay1_max = delay1_max*(delay1_max ge delay1) + delay1*(delay1 gt delay1_max)
  let delay2_min = delay2_min*(delay2_min le delay2) + delay2*(delay2 lt delay2_min)
  let delay2_max = delay2_max*(delay2_max ge delay2) + delay2*(delay2 gt delay2_max)
  set edge = rise
  if e - 2*floor(e/2) gt 0.5
    set edge = fall
  end

  * SAMPLES
  let t_sample = vector(3)
  let t_sample[0] = t_clk + delay1/2
  let t_sample[1] = t_clkd1 + (t_clkd2 - t_clkd1)/2
  let t_sample[2] = t_clk + 20u
  let m = 0
  foreach kind after_clk after_clkd1 settled
    let t_at = t_sample[m]
    let i = floor(mean(time lt t_at)*points + 0.5)
    let t_us = t_at*1e6
    foreach net COMA_N COMB_N TCOMA_N TCOMB_N HOLD_N TCOMH_N CDSA_N INTA_N CDSB_N INTB_N TOPA_N PH4_N PH1_N PH3_N C4A0S_N C4A1S_N C4A0T_N C4A1T_N P1A_N C4BP_N C4BN_N C3BR_N STROBE_N CSAH CSAL_N CSBH CSBL_N EA_N EB_N TA_N TB_N Y_N
      let kit = v(SEQ_$net)[i]
      let event = v(EV_$net)[i]
      echo "$&e $edge $kind $&t_us $net $&kit $&event" >> samples.txt
      let samples = samples + 1
    end
    let m = m + 1
  end

  * CROSSINGS
  * A net that crosses both levels once, in the same direction, gives an up
  * or down line, and one that crosses both twice gives two lines. Times are
  * in ns after the CLK crossing, since echo keeps six digits. Anything else
  * in the window is a glitch.
  let ia = floor(mean(time lt t_clk - 0.1u)*points + 0.5)
  let ib = floor(mean(time lt t_clk + 10u)*points + 0.5) - 1
  let tw = time[ia,ib]
  let width = ib - ia + 1
  let slot = vector(width)
  foreach net COMA COMB TCOMA TCOMB HOLD TCOMH CDSA CDSA_N INTA CDSB CDSB_N INTB TOPA PH4 PH1 PH1_N PH3 PH3_N C4A0S C4A0S_N C4A1S C4A1S_N C4A0T C4A1T P1A P1A_N C4BP C4BP_N C4BN C4BN_N C3BR STROBE CSAH_N CSAL CSBH_N CSBL EA EA_N EB EB_N TA TA_N TB TB_N
    let w = v($net)[ia,ib]
    let changes = vector(2)
    let start = vector(2)
    let first = vector(2)
    let second = vector(2)
    let m = 0
    while m lt 2
      let level = (0.25 + 0.5*m)*vsup
      let above = w gt level
      let start[m] = above[0]
      let changes[m] = floor(mean(abs(above[1,width-1] - above[0,width-2]))*(width - 1) + 0.5)
      if (changes[m] eq 1) or (changes[m] eq 2)
        let k = vecmin(slot + width*(above eq above[0]))
        let first[m] = (tw[k-1] + (level - w[k-1])*(tw[k] - tw[k-1])/(w[k] - w[k-1]) - t_clk)*1e9
      end
      if changes[m] eq 2
        let k = vecmax(slot*(above ne above[0])) + 1
        let second[m] = (tw[k-1] + (level - w[k-1])*(tw[k] - tw[k-1])/(w[k] - w[k-1]) - t_clk)*1e9
      end
      let m = m + 1
    end
    if (changes[0] ne 0) or (changes[1] ne 0)
      set way = up
      set back = down
      if start[0] gt 0.5
        set way = down
        set back = up
      end
      let low_ns = first[0]
      let high_ns = first[1]
      if (changes[0] ne changes[1]) or (start[0] ne start[1]) or (changes[0] gt 2)
        set way = glitch
        let low_ns = 0
        let high_ns = 0
      end
      echo "$&e $edge $net $way $&low_ns $&high_ns" >> crossings.txt
      let crossings = crossings + 1
      if (changes[0] eq 2) and (changes[1] eq 2) and (start[0] eq start[1])
        let low_ns = second[0]
        let high_ns = second[1]
        echo "$&e $edge $net $back $&low_ns $&high_ns" >> crossings.txt
        let crossings = crossings + 1
      end
    end
  end
  let e = e + 1
end

* FIGURES
* Supply power over conversions 8 and 9, which run in normal mode
meas tran seq_current avg i(vdd_seq) from=3145u to=3770u
meas tran gen_current avg i(vdd_gen) from=3145u to=3770u
let seq_power_nw = -seq_current*vsup*1e9
let clkgen_power_nw = -gen_current*vsup*1e9
let clkd1_delay_min_ns = delay1_min*1e9
let clkd1_delay_max_ns = delay1_max*1e9
let clkd2_delay_min_ns = delay2_min*1e9
let clkd2_delay_max_ns = delay2_max*1e9
echo "supply_v = $&vsup"
echo "edges_in_order = $&edges"
echo "sample_lines = $&samples"
echo "crossing_lines = $&crossings"
echo "clkd1_delay_min_ns = $&clkd1_delay_min_ns"
echo "clkd1_delay_max_ns = $&clkd1_delay_max_ns"
echo "clkd2_delay_min_ns = $&clkd2_delay_min_ns"
echo "clkd2_delay_max_ns = $&clkd2_delay_max_ns"
echo "seq_power_nw = $&seq_power_nw"
echo "clkgen_power_nw = $&clkgen_power_nw"
.endc
.end
