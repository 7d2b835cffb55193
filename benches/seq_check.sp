NASIC sequencer and clock-gap cell, phase sequence and gap check
.param vdd=0.55 iref_scale=1.0
.param tclk=78.125u

* SUPPLY AND BIAS
* VBN is made the way the replica makes it, 5 nA into the reference NMOS, so
* that it follows the corner. A fixed level would move the starving current
* about fivefold from ss_cold to ff_hot. The 1 pF stands in for the amplifier
* gates on the bias line.
vdd vdd 0 {vdd}
vdd_seq vdd_seq 0 {vdd}
vdd_gap vdd_gap 0 {vdd}
ibn vdd vbnref {5n*iref_scale}
xbn vbnref vbnref 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
cbn vbnref 0 1p
rbn vbnref vbn 1meg

* STIMULI
* CLK rises at 20 us and every 78.125 us after, so a conversion starts at
* 20 us + 312.5 us * c. Q changes 42 us into each conversion, after the strobe.
vclk clk_src 0 pulse(0 {vdd} 20u 50n 50n {tclk/2-50n} {tclk})
rclk clk_src clk 10k
vrst rst_src 0 pwl(0 0 625u 0 625.05u {vdd})
rrst rst_src rst_n 10k
vtm tm_src 0 pwl(0 0 2050u 0 2050.05u {vdd})
rtm tm_src tm 10k
vq q_src 0 pwl(0 0 374.5u 0 374.55u {vdd} 999.5u {vdd} 999.55u 0 1624.5u 0 1624.55u {vdd}
+ 1937u {vdd} 1937.05u 0 2249.5u 0 2249.55u {vdd} 2562u {vdd} 2562.05u 0
+ 2874.5u 0 2874.55u {vdd} 3187u {vdd} 3187.05u 0)
rq q_src q 10k

* DEVICES UNDER TEST
xseq clk rst_n tm q clkd1 clkd2 coma comb tcoma tcomb hold tcomh topa topb cdsa cdsa_n inta cdsb
+ cdsb_n intb ph1 ph1_n ph3 ph3_n ph4 p1a p1a_n c3br c4a0s c4a0s_n c4a1s c4a1s_n c4a0t c4a1t c4bp c4bp_n
+ c4bn c4bn_n strobe csah_n csal csbh_n csbl ea eb ea_n eb_n ta tb ta_n tb_n y vdd_seq 0 nasic_seq
xgap vdd_gap 0 vbn clk clkd1 clkd2 nasic_clkgen

* LOADS
* Estimated switch gate and wire load on every output.
cl1 coma 0 5f
cl2 comb 0 5f
cl3 tcoma 0 5f
cl4 tcomb 0 5f
cl5 hold 0 5f
cl6 tcomh 0 5f
cl7 topa 0 5f
cl8 topb 0 5f
cl9 cdsa 0 5f
cl10 cdsa_n 0 5f
cl11 inta 0 5f
cl12 cdsb 0 5f
cl13 cdsb_n 0 5f
cl14 intb 0 5f
cl15 ph1 0 5f
cl16 ph1_n 0 5f
cl17 ph3 0 5f
cl18 ph3_n 0 5f
cl19 ph4 0 5f
cl20 p1a 0 5f
cl21 p1a_n 0 5f
cl22 c3br 0 5f
cl23 c4a0s 0 5f
cl24 c4a0s_n 0 5f
cl25 c4a1s 0 5f
cl26 c4a1s_n 0 5f
cl27 c4a0t 0 5f
cl28 c4a1t 0 5f
cl29 c4bp 0 5f
cl30 c4bp_n 0 5f
cl31 c4bn 0 5f
cl32 c4bn_n 0 5f
cl33 strobe 0 5f
cl34 csah_n 0 5f
cl35 csal 0 5f
cl36 csbh_n 0 5f
cl37 csbl 0 5f
cl38 ea 0 5f
cl39 eb 0 5f
cl40 ea_n 0 5f
cl41 eb_n 0 5f
cl42 ta 0 5f
cl43 tb 0 5f
cl44 ta_n 0 5f
cl45 tb_n 0 5f
cl46 y 0 5f

* The logic at 0.5 V moves charges of a few fC, below the 10 fC default chgtol,
* so the step control would skip gate transitions and let flops race through.
* Gear with reltol=1e-4 avoids the step failures that the kit models give at
* CLK edges.
.options method=gear reltol=1e-4 chgtol=1e-17

.control
save v(vdd) i(vdd_seq) i(vdd_gap) v(clk) v(clkd1) v(clkd2) coma comb tcoma tcomb hold tcomh topa topb cdsa
+ cdsa_n inta cdsb cdsb_n intb ph1 ph1_n ph3 ph3_n ph4 p1a p1a_n c3br c4a0s c4a0s_n c4a1s c4a1s_n c4a0t c4a1t
+ c4bp c4bp_n c4bn c4bn_n strobe csah_n csal csbh_n csbl ea eb ea_n eb_n ta tb ta_n tb_n y
tran 1u 3460u

* SETTINGS
* An output is on above 0.8 VDD and off below 0.2 VDD when sampled. In the
* gaps it counts as on above 0.25 VDD.
let vsup = v(vdd)[0]
let half = vsup/2
let low = 0.2*vsup
let high = 0.8*vsup
let on = 0.25*vsup
let points = length(time)
let edges = 89

* Q per conversion, and C4 parity per conversion (1 in reset, forced to 0
* when TM changes at the start of conversion 7)
compose qpattern values 0 1 1 0 0 1 0 1 0 1 0
compose parpattern values 1 1 0 1 0 1 0 0 1 0 1

* _N outputs are off when high
foreach out coma comb tcoma tcomb hold tcomh topa topb cdsa inta cdsb intb ph1 ph3 ph4 p1a c3br c4a0s c4a1s c4a0t c4a1t c4bp c4bn strobe csal csbl ea eb ta tb
  let pol_$out = 1
end
foreach out cdsa_n cdsb_n ph1_n ph3_n p1a_n c4a0s_n c4a1s_n c4bp_n c4bn_n csah_n csbh_n ea_n eb_n ta_n tb_n
  let pol_$out = -1
end

let delay1_min = 1
let delay1_max = 0
let delay2_min = 1
let delay2_max = 0
let sum_gap_min = 1
let sum_gap_max = 0
let plate_gap_min = 1
let plate_gap_max = 0
let close_max = 0
let mismatches = 0
let violations = 0
let missing = 0

* EDGE LOOP
* Each CLK crossing n ends half-phase n-2. Every output is sampled just
* before the crossing and must match the sequence. After the crossing an
* output that was on must turn off once and stay off until CLKD1 (CLKD2 for
* the plate group) crosses, and an output that was off must stay off. The
* gap at the outputs runs from the last output turning off to the first one
* turning on.
let n = 1
while n le edges
  let t_edge = -1
  let d1 = -1
  let d2 = -1
  meas tran t_edge when v(clk)=$&half cross=$&n
  meas tran d1 trig v(clk) val=$&half cross=$&n targ v(clkd1) val=$&half cross=$&n
  meas tran d2 trig v(clk) val=$&half cross=$&n targ v(clkd2) val=$&half cross=$&n
  if (t_edge lt 0) or (d1 le 0) or (d2 le 0)
    let missing = missing + 1
    echo no crossing found for edge $&n
  else
    if d1 lt delay1_min
      let delay1_min = d1
    end
    if d1 gt delay1_max
      let delay1_max = d1
    end
    if d2 lt delay2_min
      let delay2_min = d2
    end
    if d2 gt delay2_max
      let delay2_max = d2
    end

    let i_edge = floor(mean(time lt t_edge)*points + 0.5)
    let i_gap1 = floor(mean(time lt t_edge + d1)*points + 0.5)
    let i_gap2 = floor(mean(time lt t_edge + d2)*points + 0.5)
    let i_next = floor(mean(time lt t_edge + 38u)*points + 0.5)
    if i_next ge points
      let i_next = points - 1
    end

    * EXPECTED LEVELS
    let k = n - 2
    let conv = floor(k/8)
    let slot = k - 8*conv
    let phase = floor(slot/2) + 1
    let second = slot - 2*floor(slot/2)
    if conv lt 0
      let conv = 0
    end
    let run = (conv ge 2)*(conv le 6) + (conv ge 9)
    let tmq = conv ge 7
    let par = parpattern[conv]
    let q_now = qpattern[conv]
    let y_now = qpattern[conv]*(conv ge 2)
    if (phase eq 1) and (second eq 0) and (conv ge 1)
      let q_now = qpattern[conv-1]
    end
    if phase eq 1
      let y_now = 0
      if conv ge 3
        let y_now = qpattern[conv-1]
      end
    end
    * the counter rests in phase 4 during reset
    let decoded = phase
    if conv lt 2
      let decoded = 4
    end
    let p1 = decoded eq 1
    let p2 = decoded eq 2
    let p3 = decoded eq 3
    let p4 = decoded eq 4

    let e_coma = run*(1-tmq)*(p1+p2)
    let e_comb = run*(1-tmq)*(p3+p4)
    let e_tcoma = run*tmq*(p1+p2)
    let e_tcomb = run*tmq*(p3+p4)
    let e_hold = 1-run
    let e_tcomh = 1-run*tmq
    let e_topa = run*p2
    let e_topb = run*p4
    let e_cdsa = 1-run*(1-p4)
    let e_cdsa_n = 1-e_cdsa
    let e_inta = run*(1-p4)
    let e_cdsb = 1-run*(1-p2)
    let e_cdsb_n = 1-e_cdsb
    let e_intb = run*(1-p2)
    let e_ph1 = run*p1
    let e_ph1_n = 1-e_ph1
    let e_ph3 = run*p3
    let e_ph3_n = 1-e_ph3
    let e_ph4 = run*p4
    let e_p1a = run*p1*(1-second)
    let e_p1a_n = 1-e_p1a
    let e_c3br = 1-e_p1a
    let e_c4a0s = run*p3*par
    let e_c4a0s_n = 1-e_c4a0s
    let e_c4a1s = run*p3*(1-par)
    let e_c4a1s_n = 1-e_c4a1s
    let e_c4a0t = run*p4*(1-par)
    let e_c4a1t = run*p4*par
    let e_c4bp = e_p1a*par
    let e_c4bp_n = 1-e_c4bp
    let e_c4bn = e_p1a*(1-par)
    let e_c4bn_n = 1-e_c4bn
    let e_strobe = run*p1*second
    let select_a = p1*second
    let level_a = select_a*q_now + (1-select_a)*(1-q_now)
    let select_b = p4 + p1*(1-second)
    let level_b = select_b*q_now + (1-select_b)*(1-q_now)
    let e_csah_n = 1-run*level_a
    let e_csal = run*(1-level_a)
    let e_csbh_n = 1-run*level_b
    let e_csbl = run*(1-level_b)
    let e_ea = (1-tmq)*(1-run*(p2+p3))
    let e_eb = (1-tmq)*run*(p2+p3)
    let e_ea_n = 1-e_ea
    let e_eb_n = 1-e_eb
    let e_ta = 1-tmq*run*(p2+p3)
    let e_tb = tmq*run*(p2+p3)
    let e_ta_n = 1-e_ta
    let e_tb_n = 1-e_tb
    let e_y = y_now

    * SEQUENCE
    if n ge 2
      foreach out coma comb tcoma tcomb hold tcomh topa topb cdsa cdsa_n inta cdsb cdsb_n intb ph1 ph1_n ph3 ph3_n ph4 p1a p1a_n c3br c4a0s c4a0s_n c4a1s c4a1s_n c4a0t c4a1t c4bp c4bp_n c4bn c4bn_n strobe csah_n csal csbh_n csbl ea eb ea_n eb_n ta tb ta_n tb_n y
        let sample = v($out)[i_edge-1]
        let expect = e_$out
        if ((expect gt 0.5) and (sample lt high)) or ((expect lt 0.5) and (sample gt low))
          let mismatches = mismatches + 1
          echo mismatch: $out is $&sample V before edge $&n, expected $&expect
        end
      end
    end

    * GAPS
    let i_gap = i_gap1
    let last_off = -1
    let first_on = 1
    foreach out coma comb tcoma tcomb hold tcomh topa topb cdsa cdsa_n inta cdsb cdsb_n intb ph1 ph1_n ph3 ph3_n ph4 p1a p1a_n c3br c4a0s c4a0s_n c4a1s c4a1s_n c4a0t c4a1t c4bp c4bp_n c4bn c4bn_n strobe
      let pol = pol_$out
      let w = (pol gt 0)*v($out)[i_edge-1,i_next] + (pol lt 0)*(vsup - v($out)[i_edge-1,i_next])
      let a = i_gap - i_edge
      let count = floor(mean(w[1,a] gt on)*a + 0.5)
      if w[0] gt on
        if time[i_edge+count] gt last_off
          let last_off = time[i_edge+count]
        end
      end
      if w[0] le on
        let count = 0
      end
      if count lt a
        if vecmax(w[count+1,a]) gt on
          let violations = violations + 1
          echo gap: $out is on in the gap after edge $&n
        end
      else
        let violations = violations + 1
        echo gap: $out did not turn off in the gap after edge $&n
      end
      if w[i_next-i_edge+1] gt on
        let b = i_next - i_gap + 1
        let count = floor(mean(w[a+1,i_next-i_edge+1] lt on)*b + 0.5)
        if time[i_gap+count] lt first_on
          let first_on = time[i_gap+count]
        end
      end
    end
    if (last_off gt 0) and (first_on lt 1)
      if (last_off - t_edge) gt close_max
        let close_max = last_off - t_edge
      end
      if (first_on - last_off) lt sum_gap_min
        let sum_gap_min = first_on - last_off
      end
      if (first_on - last_off) gt sum_gap_max
        let sum_gap_max = first_on - last_off
      end
    end

    let i_gap = i_gap2
    let last_off = -1
    let first_on = 1
    foreach out csah_n csal csbh_n csbl ea eb ea_n eb_n ta tb ta_n tb_n
      let pol = pol_$out
      let w = (pol gt 0)*v($out)[i_edge-1,i_next] + (pol lt 0)*(vsup - v($out)[i_edge-1,i_next])
      let a = i_gap - i_edge
      let count = floor(mean(w[1,a] gt on)*a + 0.5)
      if w[0] gt on
        if time[i_edge+count] gt last_off
          let last_off = time[i_edge+count]
        end
      end
      if w[0] le on
        let count = 0
      end
      if count lt a
        if vecmax(w[count+1,a]) gt on
          let violations = violations + 1
          echo gap: $out is on in the plate gap after edge $&n
        end
      else
        let violations = violations + 1
        echo gap: $out did not turn off in the plate gap after edge $&n
      end
      if w[i_next-i_edge+1] gt on
        let b = i_next - i_gap + 1
        let count = floor(mean(w[a+1,i_next-i_edge+1] lt on)*b + 0.5)
        if time[i_gap+count] lt first_on
          let first_on = time[i_gap+count]
        end
      end
    end
    if (last_off gt 0) and (first_on lt 1)
      if (last_off - t_edge) gt close_max
        let close_max = last_off - t_edge
      end
      if (first_on - last_off) lt plate_gap_min
        let plate_gap_min = first_on - last_off
      end
      if (first_on - last_off) gt plate_gap_max
        let plate_gap_max = first_on - last_off
      end
    end
  end
  let n = n + 1
end

* FIGURES
* Power over conversions 3 to 6, which run in normal mode, and leakage
* between two edges of conversion 3
meas tran seq_current avg i(vdd_seq) from=957.5u to=2207.5u
meas tran gap_current avg i(vdd_gap) from=957.5u to=2207.5u
let seq_power_nw = -seq_current*vsup*1e9
meas tran seq_leak avg i(vdd_seq) from=1010u to=1030u
let seq_leakage_nw = -seq_leak*vsup*1e9
let clkgen_power_nw = -gap_current*vsup*1e9
let delay1_min_ns = delay1_min*1e9
let delay1_max_ns = delay1_max*1e9
let delay2_min_ns = delay2_min*1e9
let delay2_max_ns = delay2_max*1e9
let close_max_ns = close_max*1e9
let sum_gap_min_ns = sum_gap_min*1e9
let sum_gap_max_ns = sum_gap_max*1e9
let plate_gap_min_ns = plate_gap_min*1e9
let plate_gap_max_ns = plate_gap_max*1e9
let gap_min_ns = sum_gap_min_ns
if plate_gap_min_ns lt gap_min_ns
  let gap_min_ns = plate_gap_min_ns
end
let gap_max_ns = sum_gap_max_ns
if plate_gap_max_ns gt gap_max_ns
  let gap_max_ns = plate_gap_max_ns
end
let functional = (mismatches eq 0)*(violations eq 0)*(missing eq 0)
echo clkd1_delay_min_ns = $&delay1_min_ns
echo clkd1_delay_max_ns = $&delay1_max_ns
echo clkd2_delay_min_ns = $&delay2_min_ns
echo clkd2_delay_max_ns = $&delay2_max_ns
echo close_max_ns = $&close_max_ns
echo sum_gap_min_ns = $&sum_gap_min_ns
echo sum_gap_max_ns = $&sum_gap_max_ns
echo plate_gap_min_ns = $&plate_gap_min_ns
echo plate_gap_max_ns = $&plate_gap_max_ns
echo gap_min_ns = $&gap_min_ns
echo gap_max_ns = $&gap_max_ns
echo sequence_mismatches = $&mismatches
echo gap_violations = $&violations
echo missing_edges = $&missing
echo seq_power_nw = $&seq_power_nw
echo seq_leakage_nw = $&seq_leakage_nw
echo clkgen_power_nw = $&clkgen_power_nw
echo functional = $&functional
.endc
.end
