NASIC modulator, 2 conversions in reset, 8 to settle, 256 measured
.param vdd=0.55 iref_scale=1 delta_ff=21
.include cells/nasic.spice
.csparam vdd_c = {vdd}
.csparam delta_ff_c = {delta_ff}

* RECTIFIED SUPPLY
* Power-up from zero with every node at 0 V, which reaches a clean start where an
* operating point of the whole sequencer does not converge.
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
vtm tm_src 0 0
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
xdut VDD 0 VCM IREF CLK RST_N TM ER EX COM Y nasic
cy Y 0 20f

.control
save v(Y) v(VDD) v(VCM) v(xdut.V1A) v(xdut.V1B) v(xdut.V2) i(vrect) i(vvcm) i(vclk) i(vrst) i(vtm)
tran 1u 83.125m 0 2u uic
let conv = 312.5e-6
let tstart = 10*conv
let records = 256
let tstop = (10 + records)*conv

* RECORD
shell rm -f bits.txt
let k = 0
while k < records
  let tk = (10 + k)*conv + 2.5*78.125e-6
  meas tran yk find v(Y) at=$&tk
  let yb = 2*(yk gt vdd_c/2) - 1
  echo "$&k $&yb" >> bits.txt
  let k = k + 1
end

* SAMPLING CAPACITOR FROM THE NETLIST
* The nominal value at the corner is capacitance over the mismatch scale.
let cs_a = @c.xdut.xint1.xccsa.c1[capacitance]/@c.xdut.xint1.xccsa.c1[scale]
let cs_b = @c.xdut.xint1.xccsb.c1[capacitance]/@c.xdut.xint1.xccsb.c1[scale]
let cs = (cs_a + cs_b)/2*1e15
echo "cs_ff = $&cs"
echo "record_length = $&records"
echo "delta_ff_set = $&delta_ff_c"

* POWER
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
let power = vdd_c*(avg_vdd + avg_vcm + avg_clk + avg_rst + avg_tm)*1e9
echo "power_nw = $&power"

* OUTPUT RANGES
meas tran v1a_min min v(xdut.V1A) from=$&tstart to=$&tstop
meas tran v1a_max max v(xdut.V1A) from=$&tstart to=$&tstop
meas tran v1b_min min v(xdut.V1B) from=$&tstart to=$&tstop
meas tran v1b_max max v(xdut.V1B) from=$&tstart to=$&tstop
meas tran v2_min min v(xdut.V2) from=$&tstart to=$&tstop
meas tran v2_max max v(xdut.V2) from=$&tstart to=$&tstop
meas tran v1a_reset find v(xdut.V1A) at=620u
meas tran v1b_reset find v(xdut.V1B) at=620u
.endc
.end
