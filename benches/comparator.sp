NASIC comparator, 2 mV decisions of both signs and a 0.1 mV decision
.param vdd=0.55
.param vin=2m

* SUPPLY
vsup sup 0 {vdd}
rsup sup VDD 1k
cdec VDD 0 100p

* STROBE
* The first strobe only sets the SR latch low, so the +2 mV decision has a rising Q to time.
vstb stb_src 0 pwl(0 0 5u 0 5.2u {vdd} 10u {vdd} 10.2u 0 35u 0 35.2u {vdd} 45u {vdd} 45.2u 0 70u 0 70.2u {vdd} 80u {vdd}
+ 80.2u 0 100u 0 100.2u {vdd} 120u {vdd})
rstb stb_src STROBE 10k

* INPUTS
vinp inp_src 0 {vdd/2}
rinp inp_src INP 1meg
cinp INP 0 200f
* The last decision takes 0.1 mV of the sign opposite to the one before, so the
* latch must flip.
vinn inn_src 0 pwl(0 {vdd/2+vin} 15u {vdd/2+vin} 15.2u {vdd/2-vin} 50u {vdd/2-vin} 50.2u {vdd/2+vin}
+ 85u {vdd/2+vin} 85.2u {vdd/2-0.1m})
rinn inn_src INN 1meg
cinn INN 0 200f

* DUT
xdut VDD 0 INP INN STROBE Q QB SP SN nasic_comp
cq Q 0 5f
cqb QB 0 5f
* SP and SN each drive a few kit gate inputs of the sequencer.
csp SP 0 5f
csn SN 0 5f

* OPTIONS
* The latch nodes hold a few fC, far below the default charge tolerance, so the time step
* would run loose through the decision and can flip it. Tighten chgtol so that step control holds.
.options chgtol=1e-17

.control
save v(sup) v(STROBE) v(Q) v(QB) v(SP) v(SN)
tran 5n 120u 0 2n
let half = v(sup)[0] / 2
let high = 0.8 * v(sup)[0]
let low = 0.2 * v(sup)[0]

* DECISION DELAYS
let tpos = -1
let tneg = -1
meas tran tpos trig v(STROBE) val=$&half td=30u rise=1 targ v(Q) val=$&half td=30u rise=1
meas tran tneg trig v(STROBE) val=$&half td=65u rise=1 targ v(Q) val=$&half td=65u fall=1

* LEVELS AT WINDOW END
let qpos = -1
let qbpos = 1
let qneg = 1
let qbneg = -1
meas tran qpos find v(Q) at=44u
meas tran qbpos find v(QB) at=44u
meas tran qneg find v(Q) at=79u
meas tran qbneg find v(QB) at=79u

* Print nothing unless both delays were found and both decisions hold.
if tpos > 0 & tneg > 0 & qpos > high & qbpos < low & qneg < low & qbneg > high
  let resolve_pos_us = tpos * 1e6
  let resolve_neg_us = tneg * 1e6
  let resolve_us = resolve_pos_us
  if resolve_neg_us > resolve_pos_us
    let resolve_us = resolve_neg_us
  end
  echo "resolve_pos_us = $&resolve_pos_us"
  echo "resolve_neg_us = $&resolve_neg_us"
  echo "resolve_us = $&resolve_us"
end

* DECISION AT 0.1 MV
* Decided is the StrongARM outputs differing by half the supply.
let split = abs(v(SP) - v(SN))
let tsmall = -1
let qsmall = -1
meas tran tsmall trig v(STROBE) val=$&half td=95u rise=1 targ split val=$&half td=100u rise=1
meas tran qsmall find v(Q) at=119u
if tsmall > 0 & qsmall > high
  let decide_small_us = tsmall * 1e6
  echo "decide_small_us = $&decide_small_us"
end
.endc

.end
