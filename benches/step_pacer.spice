* Step pacers of the long benches (benches/modulator.sp, benches/testmode.sp),
* included at the top level after the DUT, which must have nets SP, SN, RST_N,
* SEQ_INTB_N, SEQ_CDSB_N and xdut.STROBE, and a parameter vdd.
* Not part of the IP. Behavioural sources, which draw no current from the
* circuit, hold the time step to a few nanoseconds while the comparator
* decides (STROBE high, SP and SN not yet apart) and to about ten while INT2
* and path B of INT1 are between their integrate and CDS connections (INTB
* and CDSB both open, the amplifier without feedback). In those windows a step
* that had grown on a slow ramp met the latch's regeneration or the end of the
* open-loop slew, and ngspice stopped on a NaN solution at ss_cold (design
* notes, cost of a conversion, second round). A third holds the step to about a microsecond
* while RST_N is low: during start-up the clock-gap ramps are slow, and one
* run stopped at 165 us, in reset, on the first step after a 4.4 us step in
* which CLKD2 reached the sequencer's threshold. Each pacer integrates its
* window into a phase at 1 V/us, makes 1 + 0.5 sin(phase) with a period of
* 20 ns, 50 ns or 4 us of phase, and drives 1 pF through 10 ohm, whose
* truncation error sets the step.
bpg1 0 pg1 i = 1n*((v(xdut.STROBE) > {vdd/2})*(abs(v(SP) - v(SN)) < {vdd/2}))
cpg1 pg1 0 1f
rpg1 pg1 0 1e15
bpc1 pc1 0 v = 1 + 0.5*sin(v(pg1)*2*pi/0.02)
rpc1 pc1 pq1 10
cpc1 pq1 0 1p
bpg2 0 pg2 i = 1n*((v(SEQ_INTB_N) > {vdd/2})*(v(SEQ_CDSB_N) > {vdd/2}))
cpg2 pg2 0 1f
rpg2 pg2 0 1e15
bpc2 pc2 0 v = 1 + 0.5*sin(v(pg2)*2*pi/0.05)
rpc2 pc2 pq2 10
cpc2 pq2 0 1p
bpg3 0 pg3 i = 1n*(v(RST_N) < {vdd/2})
cpg3 pg3 0 1f
rpg3 pg3 0 1e15
bpc3 pc3 0 v = 1 + 0.5*sin(v(pg3)*2*pi/4)
rpc3 pc3 pq3 10
cpc3 pq3 0 1p
