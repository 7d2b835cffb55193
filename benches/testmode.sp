NASIC test mode, sensor pads open, 128 conversions measured after a TM change
.param vdd=0.55 iref_scale=1
.include cells/nasic.spice
.csparam vdd_c = {vdd}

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
* TM rises after the first normal conversion has started, so the sequencer sees
* a change, re-initialises for two conversions and starts test mode clean.
vtm tm_src 0 pwl(0 0 700u 0 700.05u {vdd})
rtm tm_src TM 10k

* OPEN SENSOR PADS
cpcom COM 0 0.3p
cper ER 0 0.3p
cpex EX 0 0.3p

* DUT
xdut VDD 0 VCM IREF CLK RST_N TM ER EX COM Y nasic
cy Y 0 20f

.control
save v(Y) v(VDD) v(VCM) v(xdut.V1A) v(xdut.V1B) v(xdut.V2) i(vrect) i(vvcm) i(vclk) i(vrst) i(vtm)
tran 1u 44.0625m 0 2u uic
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
.endc
.end
