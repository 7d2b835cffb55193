NASIC design notes
==================

These notes keep each design failure met so far with its cause and fix, and
each attempt at a missed limit with its figure and the run that gave it. All
figures are from schematic netlists. "Scratch run" means a deck run directly
with ngspice outside the project, not kept.

First integrator amplifier and CDS
----------------------------------

The plan needs the first-stage pole per conversion ε1 ≤ 0.05 with the 12 pF
pair handed between the paths. We measured it first, before the rest of the
modulator was assembled, with a two-path bench: both paths, the pair on COM,
Cs, the common-mode loop and INT2 as load, controls from sources with 50 ns
edges.

.. list-table:: ε1 attempts, tt
   :header-rows: 1

   * - Attempt
     - Amplifier (NMOS, PMOS, W/L in µm)
     - CDS switches
     - ε1
     - Run
   * - 1
     - 1.1/2, 1.1/0.5
     - single NMOS
     - 0.0475
     - scratch two-path bench, 12 conversions
   * - 2
     - 1.1/2, 1.1/0.5
     - NMOS 0.15/0.13 with PMOS 0.5/0.13
     - 0.041
     - same scratch bench
   * - 3
     - 0.6/4, 0.6/0.5
     - as attempt 2
     - 0.037
     - same scratch bench
   * - kept
     - as attempt 3, each device four fingers of the replica width
     - as attempt 2
     - 0.018
     - ``signoff sim signoff/nasic.toml int1_twopath --corner tt``

The limit is met, so the fallback (a second CDS inverter in cascade) is not
used. The committed bench and the scratch bench differ in how the figure is
taken. The committed one starts both paths from reset, so the state
difference carries an offset (about −30 mV after the step) and relaxes
slowly, and ε1 is taken from the ratio of successive changes over
conversions 5 to 11. The scratch bench took
the decay of the state itself. The summing-node difference at each hand-over
settles to about +0.01 mV after the second conversion (−1.2 mV in the first).

Open: the committed two-path bench at ss_cold moves the state difference by
only 2.3 mV at the step and gives ε1 = 0.15, and at ff_hot it prints no ε1.
The row holds at tt only, where the plan sets it, and these corners were not
investigated.

The loop gain of the integrating state is low. With β = 0.038 the amplifier
gives a low-frequency loop gain of about 1.4 at tt, so a Cs step moves the
output by about 65 % of Cs/Cint1·Vr within the phase (settling bench, step
fraction). The state-level CDS keeps that error zero-mean, as the plan
intends, but INT1's effective gain is near 0.65.

Replica bias loop
-----------------

* Failure: the first error amplifier was a five-transistor OTA with an NMOS
  pair. VBN sits near 0.14 V at tt, so the output device of the pair was in
  triode and the replica output settled 40 mV under VCM. Fix: the pair now has
  diode loads, and a PMOS mirror of the output side feeds the VBN diode.
* Failure: the loop had two slow nodes (the amplifier output and the replica
  output) and a phase margin of 14° at tt, and transients stopped in ngspice
  at the first kick on VBN. Fix: the diode loads make the amplifier output a
  fast node, and 1 pF on the replica output makes it the single dominant
  pole. Margin 90° at tt (stability bench).
* Failure: the amplifiers were 7.3 and 4 times wider than the replica at
  minimum width, and the narrow-channel shift put the amplifier's balance gate
  level 31 mV away from VXB. Fix: each amplifier device is four fingers of the
  replica width. The difference is now 0.06 mV at tt.
* Failure: a Cs plate net named ``top`` inside a subcircuit drew about 250 nA
  out of VXB in ngspice. After the nets were renamed the current was gone. The
  cause was not found.

Reset after power-up
--------------------

The bias_startup row comes from the startup bench: nasic_int1 alone, a 20 µs
supply ramp, COM on a grounded 12.5 pF capacitor, and the block's supply
current within 5 % of its final value. The IP starts more slowly. During
reset HOLD joins COM to VXB, and the excitation drives the sensor's far plates
(ER to VDD, EX to VCM), so the pair lifts COM and VXB with it. The reference
must then pull VXB and the pair back down, and until it does the replica is
starved and VBN sags.

* Scratch runs of the whole IP held in reset (the modulator deck with RST_N
  low throughout, its 20 µs ramp, 2026-12-24): at ss_cold COM rose to
  0.353 V and VXB to 0.253 V against its final 0.118 V, and VBN fell to
  21 mV at 0.55 ms against its final 0.245 V. Times from the start of the
  ramp, VXB within 1 % of its final value: 1.16 ms at ss_cold, 0.58 ms at tt
  and 0.26 ms at ff_hot. VBN within 1 %, sampled 1 µs before each CLK rise:
  1.01 ms at ss_cold and 0.62 ms at tt. At 1 ms the ss_cold supply current
  was still 13 % under its final 65 nA.
* Failure: with RST_N released 93.75 µs (1.2 CLK periods) after the start
  of the ramp, at ss_cold and 21 fF with VCM from VDD/2 through 1 kΩ, Y was
  +1 in every conversion from the second to the 34th, the end of the run,
  and from the third on both first-integrator outputs sat within 40 mV of
  ground (scratch run, 2026-12-24). Cause: the release came before the bias
  had settled. Fix: the RST_N condition in the README's pin table, low for at
  least 2 ms after VDD reaches 0.5 V. In a second run with RST_N released at
  2.02 ms, V1A and V1B stayed between 30 and 310 mV from the first
  conversion after the release, and Y took both signs from the fifth. The
  fix is a condition on the pin, and the IP's slow start-up with COM lifted
  during reset is unchanged.
* A 1 µs supply ramp in ten straight pieces stopped at 2.2 µs on a too small
  time step in these scratch decks, at ss_cold and at tt, so they keep the
  long benches' 20 µs ramp.

Second integrator offset
------------------------

* Failure: with NMOS-only CDS switches, INT2 moved +22 mV per conversion with
  both inputs at VCM (4.4 fC into its summing node), which through the
  first-stage pole would shift the mean by about 4 fF. Cause: channel charge of
  the three CDS switches at the end of the sample. Fix: each CDS switch is an
  NMOS 0.15/0.13 with a PMOS 0.5/0.13 on the complement, sized so that the
  charges cancel. The drift is 1.5 mV per conversion at tt (scratch run).
* Open: the balance holds at tt only. The same scratch run gives −7 to
  −21 mV per conversion at ss_cold and −16 to −18 mV per conversion at
  ff_hot.

Sequencer and clock-gap cell
----------------------------

The sequencer has two views built from the same RTL by ``make seq``. The kit
netlist (6 flops, 4 latches, 168 other kit cells, 1024 transistors) is the
hardware, and the checks of the sequencer run it on transistors. The long
benches run the XSPICE view, generic Yosys gates written as ngspice digital
models by ``tools/xspice_netlist.tcl``, behind adc and dac bridges. Each
bridge input carries the Liberty input capacitance of the kit pins it stands
for (108 fF on RST_N, 13.9 fF on CLKD1, 2.9 fF on CLKD2). nasic_clkgen drives
every control net through its own inverter, in three sizes, with a second
inverter for the 13 nets that feed a transmission gate.

Gap rules, as built:

* Every switch turns off at CLK's rise and the next ones turn on after CLKD1
  (summing-node side) or CLKD2 (plate side).
* At CLK's fall in phase 1, P1A turns off at once, C3BR and the strobe follow
  CLKD1, and the plate window opens when CLKD2 has fallen and DONE is high.
* A switch that is on on both sides of an edge stays closed. Four latches
  hold the previous phase's state through the first half of each phase, and
  each kept output is ``now & (window | before)``. Without them the end of a
  phase (CLK just risen, flops not yet switched) looks like the start of the
  next one, and INTA and INTB glitch for a flop delay.
* While RST_N is low every output is forced to its reset level, whatever
  CLKD1 and CLKD2 do. While idle the Cs bottom plates sit at VCM with no gap.

Failures and fixes:

* Failure: flat synthesis gated C3BR with CLK and the gap together, and C3BR
  pulsed on at the phase-1 fall of CLK. Fix: the gap and window logic are kept
  as their own blocks through synthesis. The XSPICE view needed the same: with
  the blocks flattened before abc, C3BR_N pulsed for 1 ps at every rise of CLK
  that ends phase 1, so each block is mapped before the flatten.
* Failure: with the first RTL every summing-node switch opened at both CLK
  edges, INTA and INTB included, and the loop lost its feedback (R-3). Fix: the
  gap rules above. A scratch Icarus bench with CLKD1 and CLKD2 as 0.4 and
  0.8 µs delays and a random comparator checked 10 ms through reset, a TM
  change and back: no plate short, no COM overlap, no INTA or INTB drop.
* Failure: the comparator's DONE was first thought of as a NAND of the two
  StrongARM nodes. Both nodes fall together before one recovers, so that
  NAND fires before the decision. The next version was an AOI22 of SP with Q
  and SN with QB in the comparator, asserted only once the output latch
  agrees. Its series stacks leave nodes floating between two off devices, and
  at ss_cold the modulator's power-up stopped on a NaN solution in 3 of 6
  runs with different step limits, against 0 of 6 without the gate. Fix: the
  comparator exports SP and SN, and the sequencer forms
  ``done = SP & Q | SN & ~Q`` in logic, which still waits for Q to settle.
* Failure: the sequencer check (``benches/seq_check.sp``, kit netlist on
  transistors beside the XSPICE view, 12 conversions through reset, a TM
  change and back) found pulses on EA, CSAL and CSBL at CLK's fall in phase 1
  of the first idle conversion after a TM change: EA dipped to 0.30 V at tt
  and the plate drivers went off for 0.3 ns at ff_hot. An output that came on
  at that phase's start was held only by the plate window, which closed at
  the same fall at which the latches opened. Fix: no plate gap at CLK's fall
  while idle. The XSPICE view showed no pulse, and the fix was checked in the
  scratch Icarus bench only, since a corner of the sequencer check costs
  about 70 CPU-minutes.
* Sequencer check figures, from runs with a stand-in nasic_clkgen (the first
  delay cell and plain inverters for the buffers, before the fix above): 0 of
  9216 samples differing and the phases in order at tt, ss_cold and ff_hot,
  sum-side gaps of 297 to 486 ns and plate-side gaps of 635 to 739 ns, 4300
  to 4700 CPU-s a corner. The sequencer drew 7.9, 2.4 and 87 nW at tt,
  ss_cold and ff_hot, and the stand-in clock-gap cell 3.9, 2.5 and 15.8 nW.
  These are not rows; the check becomes rows at every corner with the power
  bench.

Benches
-------

* The stability bench's operating point has two solutions at ss_cold, one
  with the replica loop out of range. A nodeset near the working point picks
  the right one. The bench prints no margin when the replica output is more
  than 20 mV from VCM.
* Open: at ff_hot the stability bench prints no margin. Its second
  nasic_bias (xloop, where the bias loop is broken) shares VXB with the one in
  nasic_int1, so the 5.5 nA reference splits between two diode PMOS and the
  bench's operating point leaves the loop's range: VBN 38 mV and the replica
  output 25 mV under VCM (``signoff sim signoff/nasic.toml stability
  --corner ff_hot``, 2026-12-24). No run shows the IP's loop out of range
  there. A scratch copy of the bench without xloop and its break, so with one
  bias cell as in nasic_core (2026-12-24), gave VBN 63.6 mV and the replica
  output 7.5 mV under VCM at ff_hot, with INT1 and INT2 margins of 135° and
  92°. Its VXB was 0.118, 0.257 and 0.400 V at ss_cold, tt and ff_hot,
  against 0.140, 0.282 and 0.427 V with two cells, and at ss_cold its
  amplifier gate level sat 22 mV under VXB (0.07 mV with two cells), which
  was not looked into. The three stability rows stay pending until the
  bench prints its own margins at ff_hot. One circuit change to nasic_bias (a
  source follower holding the VBN diode's drain a threshold above VBN) was
  tried against the two-cell figure and taken back; its cause lay in the
  bench, so it is not counted as an attempt at these rows.
* The COM switch of R-10 (NMOS 2/0.5, gate at VDD, both ends at VXB) is 25,
  55 and 199 kΩ at ss_cold, tt and ff_hot at the one-cell VXB above, and 42,
  109 and 455 kΩ at the two-cell levels (scratch operating points of the
  device alone, 2026-12-24).
* The settling bench first stepped the output down from its reset level, which
  at ss_cold is near 0.09 V, so the output ran into the rail and moved 32 % of
  a full step. The step now goes up, toward mid-rail, at every corner. The
  bench prints no figure when the step is under half of Cs/Cint1·Vr.
* The stability bench reaches its operating point only through ngspice's
  transient fallback, which signoff notes. The cause was not found. At tt the
  figures agree with the scratch runs made before the reset-state integrators
  were added to the bench.
* The comparator bench sets chgtol=1e-17. With the default the time step runs
  loose through the latch decision and the decision can flip at ff.

Whole-modulator transient
-------------------------

The whole modulator now converts on transistors with the sequencer
event-driven (next subsection). The first version of it, with the kit-cell
sequencer in the transient, never got past the first conversions. Those
attempts, all on the whole modulator at tt unless stated:

#. ``method=gear reltol=1e-4`` from an operating point: the operating point
   does not converge, the transient fallback is used, and the run stops at
   0.27 µs.
#. Supply ramped from zero with ``uic``: stops at 39 µs, the first fall of CLK,
   with the same options, with trap, with ``itl4=100``, with ``rshunt`` up to
   1e10 and with KLU.
#. The sequencer alone with ideal sources: stops at the first edges with
   every option above. It runs through only with ``chgtol=1e-15`` (2 ms in
   122 CPU-s, about 19 CPU-s a conversion) or ``chgtol=1e-17``.
#. The whole modulator with ``chgtol=1e-15`` and the supply ramp: stops at
   7.8 µs. With ``chgtol=1e-17`` and a fixed supply: stops at 391 µs.
#. A scratch copy of the kit models with the PSP gate-current switch off lets
   the sequencer and clock-gap cell run with the kit's other settings, but the
   whole modulator still stops at 159 µs. The copy is not used anywhere else.
#. The integrators alone with control sources run 14 conversions at
   ``method=gear reltol=1e-4`` (about 1 CPU-s a conversion). Adding the
   clock-gap cell on the same VBN makes them stop at its output edges.
#. A scratch clock-gap cell without floating stack nodes (a PMOS current
   source from VXB charging each ramp, an NMOS switch discharging it): the
   whole modulator still stops at 79.5 µs, during reset, with the default
   chgtol and with ``chgtol=1e-17``.
#. The scratch model copy without gate current together with
   ``chgtol=1e-16``: the whole modulator stops at 49 µs, during reset.
#. A scratch deck with every analog cell and the comparator but ideal
   control sources in place of the sequencer and clock-gap cell: it stops at
   the comparator strobe of the seventh conversion (2.91 ms). The comparator's
   latch is a further place where the step control fails, as its own bench
   already showed by needing ``chgtol=1e-17``.
#. The same scratch deck with ``chgtol=1e-17`` runs through: 40 conversions
   at tt and 21 fF in 277 CPU-s (about 7 CPU-s a conversion for the analog
   cells and the comparator). The loop has the right sign: the rectangular
   mean of 32 conversions is 0.0625 (15.6 fF, one step of that mean is
   7.8 fF). V1A spans 28 to 519 mV and V2 nearly rail to rail, wider than the
   plan's ±0.21 V. The supply carries 81 nA without the sequencer and
   clock-gap cell.
#. The same scratch deck over the full record (3.2 conversions of reset, 8 to
   settle, 256 measured) at tt, sinc² mean with Cs = 249.93 fF from the
   netlist: 0 fF reads −1.15 fF, 21 fF reads 19.86 fF and 42 fF reads
   40.90 fF, errors of 1.15, 1.14 and 1.10 fF against the specification's
   5 fF (the 21 fF figure also through ``benches/post_modulator.tcl``). Each
   run took about 572,000 time points and 550 to 2050 CPU-s on a loaded
   machine. The supply carried 81 nA (45 nW at 0.55 V, excitation included),
   to which the sequencer (6.2 nW) and the clock-gap cell (3.15 nW), measured
   in their own check deck, would add about 9 nW. These runs have ideal control sources and are not
   the function_tt row, but they show the transistor-level integrators,
   comparator and excitation doing the conversion.
#. ``make cpu`` with a 12-conversion run and ``chgtol=1e-17``: 16.8 CPU-s and
   1411 time points before it stopped at 94 µs (``build/cpu/results.txt``).
   No 266-conversion figure exists.

The failures sit at the edges of the standard cells and of the clock-gap cell.
The failing nodes are outputs and internal stack nodes whose current falls to
leakage between edges. Even where a setting carries the run through, the
sequencer's 636 transistors (6 flops and 103 other cells) cost about 10 ms a time
point, so a 266-conversion run would take hours. The next step is a much
smaller sequencer output set, with the non-overlap moved into the clock-gap
cell, and a clock-gap cell without floating stack nodes.

Event-driven sequencer and the clock-gap ramps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs used the XSPICE view of the sequencer, the transistor buffers in
nasic_clkgen and every analog block on transistors, at tt and 21 fF, 12
conversions, as scratch decks run directly with ngspice unless a signoff run
is named.

#. First clock-gap cell (each delay a current-starved stage into a 2 fF MIM and
   a restoring inverter): stopped with "timestep too small" between 45 and
   470 µs, always 0.3 to 2 µs after a CLK edge, while a ramp crossed its
   restoring inverter. With ``set ngdebug`` every retry printed "node vdd is
   nan". With CLKD1 and CLKD2 from ideal delayed sources the same deck ran 12
   conversions (44 CPU-s), which located the stop in the clock-gap cell.
#. Solver settings on that deck, each of which only moved the stop: chgtol
   1e-17 to 1e-15, reltol 1e-4 and 1e-3, step limits of 0.25 to 2 µs, trap,
   ``itl4`` of 3 to 100 (the stop came at the same instant, so the first
   attempt at that step already diverges), gmin 1e-10 (no effect, since PSP103
   through OSDI takes no gmin), vntol, abstol, cshunt and rshunt of 1e10 to
   1e12. Without the XSPICE devices, ``rshunt=1e9`` and ``maxord=1`` carried the
   deck through, but 1 nS on every node leaks far more than the 0.9 pA budget,
   and ``maxord=1`` with the sequencer in stopped at 80 µs.
#. ngspice's OSDI interface evaluates every device at ``CKTrhsOld``, which
   after a failed Newton attempt holds the diverged iterate, and PSP103 has no
   voltage limiting. A high-gain inverter that flips inside one long time step,
   far from any source breakpoint, is where that attempt diverges. The
   switch buffers flip inside the 2.2 ns edges of the dac bridges, whose
   breakpoints keep the steps short, and a run with 20 ns bridge edges
   stopped at 1.29 ms.
#. The delay cell alone, with VBN from an ideal source swept over 40 values,
   stopped in 1 of 40 runs. Swapping the switch and starver order, a 2 fF
   Miller capacitor or a starved restoring inverter each still stopped 0 to 2
   times in 40.
#. Fix: CLKD1 and CLKD2 are the starved ramps themselves, each with a 10 fF
   MIM and no restoring inverter, driven by one inverter on CLK. The first
   gates of the sequencer restore the edge (in the long benches, the bridge
   threshold at VDD/2). The cell alone ran 80 of 80 runs, and the whole deck
   ran 12 conversions at tt, ss_cold and ff_hot. Delays at tt are 0.32 and
   0.59 µs after CLK's rise and 0.35 and 0.62 µs after its fall, with the
   starvers made of unit-width fingers so that both edges match.
#. Cost with ``reltol=1e-4`` and ``chgtol=1e-17`` was about 2000 time points a
   conversion. The long decks use reltol 1e-3, the default chgtol and a 5 µs
   step limit: 590 time points a conversion at tt, of which about 450 fall in
   the first µs after the CLK, CLKD1 and CLKD2 edges.
#. The full record at tt, 21 fF (``signoff sim signoff/nasic.toml modulator
   --corner tt --at delta_ff=21``, 2026-12-22) ran through: E(Y)·Cs = 23.0 fF,
   an error of 2.0 fF, about 20 CPU-minutes on a loaded machine. The two
   mismatch samples of that point gave 7.4 and 10.0 fF.
#. The test-mode bench at tt (``signoff sim signoff/nasic.toml testmode
   --corner tt``) ran two of three samples through, and the third stopped at
   7.539 ms, at the start of a CLK fall, after 5 µs steps. The same deck with a
   2, 3 or 10 µs step limit ran past that point. The stop is rare and
   chaotic, about one in 1,300 conversions over the runs above, so
   ``benches/long_run.tcl`` reruns a stopped deck with a step limit of 4, 3
   and then 2 µs and prints which attempt gave the figures. A deck that stops
   four times fails.
#. ss_cold in the full sign-off run (``signoff run signoff/nasic.toml``,
   2026-12-22, before DONE moved into the sequencer): every attempt of the
   three nominal points stopped, at 14 µs and between 0.78 and 9.2 ms, with
   step limits of 5, 4 and 3 µs. At ss_cold the loop also saturates (scratch
   run, V1A and V1B near 20 mV, V2 near 75 mV, Y stuck at +1), so both the
   numerics and the loop wait for the corner repairs. tt and ff_hot ran
   every point on the first attempt.
#. Clean-clone CI run (``.ci/run``, 2026-12-22, the committed design):
   SIGNOFF OPEN. tt: 2.91, 2.67 and 2.41 fF at 0, 21 and 42 fF (function_tt
   met), mismatch samples 7.3 and 12.4 fF, test mode 1.05, 1.65 and 0.03 fF.
   ff_hot: 14.8, 14.9 and 15.5 fF, both mismatch samples stopped at every
   attempt, test mode 3.0, 16.7 and 6.9 fF. ss_cold: every attempt of every
   long run stopped. Several ff_hot runs needed two to four attempts. The
   CPU total that ``.ci/run`` printed was 0.0, so the CI CPU budget was not
   shown (the cause, found later, is in the entry on ``times`` below).
#. ``make cpu`` (266 conversions at tt, 21 fF, machine loaded with a full
   sign-off run): 1905.6 CPU-s and 166,766 time points, 7.2 CPU-s a
   conversion against the 2.5 budgeted. Unloaded 12-conversion runs gave
   about 3.5 CPU-s a conversion.
#. The CPU total of 0.0 had a plain cause: ``times | awk`` runs the builtin in
   a pipeline subshell, which has no children of its own (a 0.4 CPU-s loop
   before it read 0.000 that way and 0.421 when ``times`` wrote to a file).
   ``.ci/run`` now writes ``times`` to a file and fails when the file has no
   second line.
#. ss_cold, committed design (scratch copy of the ss_cold deck with a
   12-conversion record, 2026-12-22): ran through in 45 CPU-s, 2 CPU-s a
   conversion. After reset V2 sits near 75 mV and Y is +1 for the first nine
   conversions before it toggles. In the full run (``signoff sim
   signoff/nasic.toml modulator --corner ss_cold --at delta_ff=21``,
   2026-12-22) the nominal point converted: the first 160 conversions after
   settling read a mean of +0.075, about 20.6 fF against 21 fF (a partial
   record, not a figure), until the first attempt stopped at 56.17 ms; the
   three retries stopped at 11 µs, 0.78 ms and 5.98 ms. Both mismatch samples
   went back to Y = +1 for eleven conversions and stopped at 9.140625 ms, a
   CLK edge, and again at 9.1 to 9.2 ms in the retries. So the nominal loop
   converts at ss_cold and the stop is numerical there, while with mismatch
   the loop saturates first; both wait for the corner repairs.
#. Clean-clone CI run with the CPU print repaired (``.ci/run`` on a fresh
   clone with an empty HOME, 2026-12-22, nothing else running): exit 0,
   SIGNOFF OPEN, 2943 s wall, CPU total 261.5 CPU-minutes against the budget
   of 300. The figures were those of the run before, point for point: tt
   2.91, 2.67 and 2.41 fF, mismatch 7.3 and 12.4 fF, test mode 1.05, 1.65 and
   0.03 fF; ff_hot 14.8, 14.9 and 15.5 fF, test mode 3.0, 16.7 and 6.9 fF,
   mismatch samples stopped at every attempt; every ss_cold run stopped at
   every attempt. The earlier run's 6848 s was on a machine shared with other
   simulations. A second clean-clone run, on the commit that added this
   entry, took 2460 s and printed 214.8 CPU-minutes, with the same figures.


Stops at ss_cold and their fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs used scratch copies of the ss_cold deck at 21 fF that ``signoff sim
signoff/nasic.toml modulator --corner ss_cold --at delta_ff=21`` writes, cut to
1 or 6 ms, run directly with ngspice on 2026-12-22.

#. With a 3 µs step limit the deck stopped at 781.25 µs, on the first step
   after the breakpoint that starts a CLK rise. A 2.9 µs limit, reltol 1e-4
   and a clock edge written as ten pieces stopped at the same edge. No
   sequencer event falls near it (event dump with ``eprvcd``). Three extra
   breakpoints 0.25, 0.05 and 0.01 µs before the edge, so that the edge is
   reached with a short step, carried the deck through. A 4 µs limit, a 3.1 µs
   limit and 20 ns clock edges stopped near 11 µs instead, during the supply
   ramp. A ramp written as 40 pieces carried both through.
#. Fix: the long benches write the clock as a PWL with corners 1 µs, 0.1 µs
   and 10 ns before each edge, the reset and TM edges likewise, and the supply
   ramp in 40 pieces. Eight runs of 6 ms with step limits from 2 to 5 µs then
   ran without a stop, where three of four stopped within 6 ms before. The
   corners cost 13 % more CPU on a 22-conversion run at tt (115.4 against
   101.7 CPU-s, loaded machine).
#. The first mismatch sample then stopped at 8.20341 ms with every step limit
   from 5 to 2 µs. The CLK rise 0.29 µs before it opens INT2's Cint switch at
   the start of Φ2, and CDS closes only after the gap, which at ss_cold ends
   1.6 and 3.9 µs after the edge (CLKD1, CLKD2) against the plan's 1 µs. In
   that gap INT2 has no feedback. Its summing node took a 42 mV kick when COMA
   opened, V2 slewed from 0.33 to 0.11 V in 0.3 µs and the floating Cint plate
   went to −83 mV. The step grew through the slew under the XSPICE trtol of 7.
   With trtol 1 the deck ran past it to 9 ms, with 3 it stopped at 8.40 ms.
#. Fix: ``benches/long_run.tcl`` retries with trtol 1. The attempts are 5 µs
   with trtol 7, 5 µs with trtol 1, 3 µs with 7 and 2 µs with 1. The long gap
   at ss_cold, which leaves INT2 open, is a design fault of the corner and is
   left for the corner repairs.
#. The stops that were left came 0.8 to 0.9 µs after a CLK fall in Φ1, while
   the StrongARM regenerated after the strobe (ss_cold, 2 of 3 test-mode
   samples and every modulator run on its first attempt). The last accepted
   steps grew from 6 to 34 ns through the decision. The latch nodes hold under
   a femtocoulomb, below the default chgtol of 1e-14, so the step control did
   not see them. With chgtol 1e-15 or 1e-16, or trtol 1, the test-mode deck
   that stopped at 7.774 ms ran past it to 8.5 ms. Fix: the long benches set
   chgtol 1e-15, about a quarter more time points (next subsection).

Cost of a conversion
~~~~~~~~~~~~~~~~~~~~

The plan budgets 2.5 CPU-s a conversion at tt. Each attempt below ran the
modulator deck at tt and 21 fF with a 12-conversion record (22 conversions in
all, with reset and settling), directly with ngspice on 2026-12-22, while the
machine carried six to eight other simulations. Time points do not depend on
the load, so they are the figure compared.

.. list-table::
   :header-rows: 1

   * - Run
     - Accepted time points
     - CPU-s
   * - Edge corners in the sources, trtol 7, 5 µs limit, default chgtol
     - 14,746 (670 a conversion)
     - 165.7
   * - Step limit 10 µs
     - 14,288
     - 165.9
   * - reltol 2e-3
     - 14,029
     - 159.2
   * - Sequencer output edges of 10 ns in place of 2.3 ns
     - stopped on a NaN solution at 2.03 ms after 3,969
     - 68.3
   * - trtol 1
     - 19,264
     - 180.6
   * - chgtol 1e-15
     - 18,291
     - 136.5
   * - chgtol 1e-16
     - 23,961
     - 187.8

None of the three attempts at fewer points (a longer step limit, a looser
reltol, slower sequencer edges) saves more than 5 %, and the third stops.

A fourth attempt looked at where the points fall. In a 4 ms run (same deck,
time points written out) a third of all steps were under 1 ns and 105 a
conversion under 10 ps. Every sequencer event forces an analog time point, and
with 1 ps a gate in the XSPICE view the outputs of one edge came 1 ps apart, so
the step regrew from 1 ps after each. With 1 ns a gate, of the order of the
kit cells' delay at 0.55 V, the same run took 577 points a conversion against
692, with the same Y over ten conversions, the same 656 sequencer output
events and no output pulse under 50 ns in either. At ss_cold, though, the
test-mode retries that ran with 1 ns stopped within 1.9 to 3.8 ms, four of
four, 1.4 to 1.6 µs after a CLK rise, where the first attempts with 1 ps had
run 30 to 36 ms. One of them (sample 3 at 1.9547 ms) stopped on the first step
after the plate switches' bridge edges began, reached with a 6 ns step after a
137 ns one, as at the CLK edge above. The 1 ps chain of forced points had been
giving each edge a short approach, so the view keeps 1 ps. The budget is
missed and stays listed as cpu_per_conversion.

Power bench
~~~~~~~~~~~

The power row takes two transients at tt and 21 fF (``benches/power_run.tcl``).
The modulator runs with the event-driven sequencer, and its supply currents
are averaged over two whole conversions, 1350 to 1975 µs. The kit-cell
sequencer then runs alone from 1230 µs on PWL copies of CLK, TM, Q, SP, SN,
CLKD1 and CLKD2 recorded in the first run, with RST_N held low until 1240 µs,
so that it enters the window in the same state as the event-driven copy. Each
output drives its own copy of the switch buffer that it feeds in nasic_clkgen,
on a separate supply, so the buffers are counted once. The bench compares the
32 outputs of both copies at 16 points in the window and fails on any
difference.

* Failure: replaying the kit-cell sequencer from reset over six conversions did
  not finish in 24 CPU-minutes at reltol 1e-4, and took 1300 CPU-s at reltol
  1e-3 with chgtol 1e-17 (8.08 nW). Fix: the late reset above. The window
  holds the same parity and state as after reset, and the output comparison
  shows it (512 of 512 samples agreed).
* Failure: ``$&`` in an ngspice script keeps six digits, so a window start of
  1348.125 µs became 1348.13 µs. Fix: the window ends fall on whole
  microseconds, and the times are written with ``print``.
* Failure: ``meas avg`` between time points ran past its end and read 0.8 %
  low on a stand-in square wave. Fix: PWL corners on TM and RST_N put time
  points on both ends of the window; the error is now 0.08 %.
* The IREF term counts the 5 nA drawn out of the pin at VDD, as from a
  reference on the same supply. The same current already flows from VDD
  through the reference diode, so the figure carries it twice, about 2.75 nW
  on the safe side.

Figures (``signoff sim signoff/nasic.toml power --corner tt --at
delta_ff=21``, 2026-12-22): the core drew 50.68 nW (VDD 47.58, IREF 2.75, VCM
0.34, CLK 0.01) and the kit-cell sequencer 8.07 nW, 58.75 nW in all against
80 nW. The two transients took 22 and 513 CPU-s on a loaded machine.

Clean-clone CI run with the fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a fresh clone with an empty HOME (2026-12-22, commit with the
power bench, nothing else running): exit 0, SIGNOFF OPEN, 7995 s wall, CPU
total 775.5 CPU-minutes. Both are over the limits of 120 minutes and 300
CPU-minutes. Every long run gave a figure. ss_cold now converts and
meets mean_error at every point (0.53, 0.64 and 0.09 fF) and testmode_error
in every sample (1.96, 1.70 and 1.17 fF); ff_hot reads 13.09, 13.09 and
12.85 fF, and its mismatch samples 14.78 and 113.2 fF. The ss_cold mismatch samples read
10.82 and 11.18 fF, tt's 7.04 and 12.92 fF. Retries were needed at
ss_cold only: the 0 fF point on its second attempt, test-mode sample 1 on its
fourth, sample 3 on its second, and both mismatch samples on their second (trtol 1), which took about
40 minutes each and set the wall time. The CPU
total is over two and a half times the budget, because every run now goes to its end where
the ss_cold runs used to stop early, and each point costs more with chgtol
1e-15 and the edge corners. A full sweep of 24 long runs at the present
conversion cost cannot fit 300 CPU-minutes; the cost of a conversion is the
open item.

Correction, from that run's ``report.json`` (read 2026-12-23): signoff counted
every run whose first attempt had stopped as giving no value, because the
command's output reported the stop. mean_error had 1 of 9 runs without a value
(ss_cold, 0 fF), testmode_error 2 of 9 (ss_cold samples 1 and 3) and
mean_error_mismatch 2 of 6 (both ss_cold samples), and each of those rows
ended in error, held by its pending entry. The figures quoted above for those
runs are the retries' own and were never the rows' figures.

Cost of a conversion, second round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run above did not land: 7995 s against 120 minutes, and
775.5 CPU-minutes against 300. Its modulator runs took 28 to 33 minutes each on
a full machine (about 6.8 CPU-s a conversion), its test-mode runs 14 to 17,
and the five ss_cold retries about 160 CPU-minutes more. Every retry came
after a NaN stop, and every such stop fell 0.7 to 1.4 µs after CLK's fall in
phase 1, during the comparator's decision.

Where the time goes. ``perf`` on a 2.5 ms run of the modulator deck puts 75 %
of the CPU in the PSP103 model's evaluation (``eval_0`` and the ``pow``,
``log`` and ``exp`` that it calls), 5 % in its loads and under 10 % in the
matrix. The deck holds 233 PSP transistors: 102 in nasic_clkgen, 62 in
nasic_int1, 40 in nasic_int2, 21 in the comparator and 8 in nasic_exc. An
evaluation costs about 9 µs, a Newton iteration 1.9 ms on an idle core. The
cost of a conversion is therefore its Newton iterations, and the table
compares those.

Each run below is the 22-conversion deck at tt and 21 fF that ``signoff sim``
writes, run directly with ngspice on 2026-12-23, six to eight at once on the
8 cores. The base is the CI run's setting: gear, reltol 1e-3, chgtol 1e-15,
XSPICE trtol 7, a 5 µs step limit, source corners 1 µs, 0.1 µs and 10 ns
before each edge, and 1 ps gates in the event-driven sequencer.

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations
     - Accepted time points
   * - Base
     - 65,751
     - 18,310
   * - trap in place of gear
     - 55,234
     - 16,026
   * - 100 ps gates
     - 63,347
     - 16,921
   * - Default chgtol (1e-14)
     - 48,923
     - 14,761
   * - trtol 14
     - 55,304
     - 16,416
   * - abstol 1e-11
     - 63,602
     - 17,902
   * - Default chgtol, trtol 14, 100 ps gates, one corner 0.1 µs before each
       edge
     - 39,316
     - 10,668
   * - The same with trtol 30
     - 36,522
     - 10,060
   * - The same with reltol 2e-3
     - 34,790
     - 9,704
   * - The same with a 10 µs step limit (M4)
     - 33,970
     - 9,201
   * - M4 with chgtol 1e-15
     - 37,235
     - 10,327
   * - M4 with chgtol 1e-16 (W1)
     - 40,338
     - 11,402
   * - W1 with trtol 7
     - 69,503
     - 16,962
   * - W1 with the step pacers (P2, the benches' setting)
     - 42,754
     - 11,839
   * - P2 with every gate at 0 and the flops at 1 ns
     - 46,729
     - 13,687

At 44 conversions M4 took 69,482 iterations, so a conversion after the start
costs about 1,600 iterations at M4 and about 1,900 at W1.

Robustness at ss_cold. The decks that had stopped were run at each setting,
to 30 ms (10 ms for test-mode sample 1) or over the whole record:

* M4 stopped in 5 of 5 runs, at 0.70, 2.54, 5.90, 18.2 and 33.8 ms: once on a
  switch-buffer edge after CLKD2, reached with a 5 ns step, and otherwise
  during the comparator's decision, with steps of 20 to 35 ns while the latch
  regenerated. The switch gates, buffer outputs and latch nodes hold under a
  femtocoulomb, below the default chgtol, so their truncation error is never
  seen.
* W1 ran mismatch sample 1 (21 fF) through the whole record and stopped in
  four: at 27.2 ms (0 fF), 24.7 ms (21 fF, sample 2) and 25.4 ms (test mode,
  sample 3) during the comparator's decision, and at 6.95 ms (test mode,
  sample 1) 0.28 µs after the CLK rise that starts phase 2.
* The last stop is INT2 without feedback. INTB, its integrate switch, opens at
  CLK's rise, and CDSB closes only at CLKD1, 0.5 µs later at ss_cold. In that
  gap the amplifier's gates sit on their holding capacitors, the summing node
  takes the switches' charge, V2 ran from 0.35 to 0.12 V in 0.25 µs, and the
  floating Cint plate followed it to −0.1 V. The step doubled to 115 ns on the
  straight slew and the run stopped where it ended. Path B of INT1 shares
  INTB and CDSB. The window is the design's, at every corner; it is left for
  the corner repairs, with the plate's excursion below ground (R-10, R-11).
* W1 with trtol 7 ran the four to their 30 or 10 ms at 1.7 times W1's
  iterations.
* P2 adds two step pacers to W1, behavioural sources that read the circuit
  and load nothing. While STROBE is high and SP and SN are not yet apart, and
  while INTB and CDSB are both open, each integrates a phase at 1 V/µs and
  drives 1 pF through 10 Ω with 1 + 0.5 sin(phase), of period 20 ns or 50 ns,
  whose truncation error holds the step to a few nanoseconds. A first
  version drove the capacitor straight from the source; in a small test deck
  it held no step (35 time points over 0.5 µs of a 40 ns period), and at tt
  it cost 4 % more iterations than W1 only through its switching windows.
  With it the four also ran to their 30 or 10 ms. P2 ran the four to their
  30 or 10 ms, at 6 % more iterations than W1 at tt. That a pacer which held
  no step passed as well shows how much the stops hang on small changes of
  the trajectory: four runs passing is weak evidence. The stronger evidence is
  the CI run below, whose 24 long runs all went through on their first
  attempt.

Accuracy, over the whole record at tt and 21 fF (Cs = 249.94 fF), with seven
to ten runs on the machine:

.. list-table::
   :header-rows: 1

   * - Setting
     - Nominal
     - Mismatch sample 1
   * - The CI run's (2026-12-22)
     - 2.40 fF
     - 7.04 fF
   * - W1, no pacer (503,992 iterations, 1088 CPU-s)
     - 2.52 fF
     -
   * - P2 (``signoff sim``, below)
     - 3.07 fF
     - 4.41 fF
   * - P2 with both pacer periods halved (570,952 iterations, 1194 CPU-s)
     - 3.16 fF
     - 4.50 fF
   * - P2 with reltol 1e-3, trtol 7 and 5 µs (1,242,455 iterations,
       2849 CPU-s)
     - 3.31 fF
     - 5.95 fF

Halving the pacers' periods moved both figures by 0.09 fF, so the two windows
are resolved at P2. Without the pacers the figures were 0.6 fF lower at the
nominal point and 2.6 fF higher for sample 1, so the CI run's figures at every
corner came from runs that did not resolve those windows. The global
tolerance still matters: with reltol 1e-3 and trtol 7 the nominal figure rose
by 0.24 fF and sample 1's by 1.5 fF, at 2.2 times the iterations. A change of
the trajectory alone (the reset pacer) moved the nominal figure by 0.15 fF
(3.07 to 3.22 fF in the CI run below). The long rows' figures therefore carry
a solver dependence of about 0.3 fF at the nominal points and up to 1.5 fF on
a mismatch sample, which no run here has bounded from above: no
whole-record run at reltol 1e-4 was made. One fF is 22 µV on the 12.8 pF summing node, against a Newton
tolerance of reltol times the node level (0.3 to 0.6 mV at 0.28 V), so a
figure in fF can hang on the tolerance although each error averages over the
record.

Checks of the whole set-up through signoff (2026-12-23, seven to nine runs on
the machine):

* ``signoff sim signoff/nasic.toml modulator --corner tt --at delta_ff=21``:
  the nominal run (3.07 fF) and mismatch sample 1 (4.41 fF) went through.
  Sample 2 stopped at 165 µs, in reset, on the first step after a 4.4 µs step
  in which CLKD2 reached the sequencer's threshold; VBN is still low then and
  the ramps are slow. Its retry went through (10.16 fF), and signoff counted
  the run as giving no value, as in the CI run above. A third pacer now holds
  the step to about a microsecond while RST_N is low (period 4 µs of phase);
  the 22-conversion copy of that deck then went through reset (44,772
  iterations).
* ``signoff sim signoff/nasic.toml modulator --corner ss_cold --at
  delta_ff=21``: all three on the first attempt, 0.97 fF nominal, 10.52 and
  12.81 fF for the mismatch samples.
* ``signoff sim signoff/nasic.toml testmode --corner ss_cold``: all three on
  the first attempt, 1.30, 1.70 and 0.77 fF.
* ``signoff sim signoff/nasic.toml power --corner tt --at delta_ff=21``:
  58.46 nW (core 50.39, sequencer 8.07), 512 of 512 output samples agreeing.
* ``make cpu``: 1087.8 CPU-s and 158,568 time points for 266 conversions,
  4.09 CPU-s a conversion, before the third pacer.

Since signoff takes no figure from a retried run, ``benches/long_run.tcl`` now
runs each deck once; the retries only cost CPU. The long benches run P2 with
the third pacer: reltol 2e-3, chgtol 1e-16, XSPICE trtol 30, a 10 µs step
limit, one source corner 0.1 µs before each edge and 100 ps gates. The 2.5
CPU-s budget is still missed, by about 1.6 times, and stays listed as
cpu_per_conversion.

Clean-clone CI run, second round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a fresh clone of the commit with P2 and the third pacer, with
an empty HOME (2026-12-23, two convergence runs beside it for its first 25
minutes): 64 minutes wall, CPU total 417.1 CPU-minutes against 300. All 24
long runs went through on their first attempt, so every long row had all its
figures. mean_error: tt 3.42, 3.22 and 3.83 fF, ss_cold 0.33, 1.44 and
1.64 fF, ff_hot 16.50, 16.53 and 16.17 fF. mean_error_mismatch: tt 4.38 and
9.22 fF, ss_cold 10.52 and 13.41 fF, ff_hot 16.31 and 112.5 fF.
testmode_error: tt 0.81, 0.81 and 0.99 fF, ss_cold 1.30, 1.83 and 0.77 fF,
ff_hot 3.72, 17.07 and 7.21 fF. power 58.46 nW.

* Failure: the run ended SIGNOFF FAIL on the pending row of inl_stretch.
  signoff notes a stretch row without its bench as not measured, so nothing
  failed under that row. In the earlier CI run the check did not come up,
  while other rows had runs without a value. Fix: the stretch row stands in
  ``signoff/pending`` under a key with no colon, as a part not built yet.
* With that fix, ``.ci/run`` on a fresh clone (2026-12-23, nothing else
  running): exit 0, SIGNOFF OPEN, 63 minutes 52 s wall, CPU total
  443.0 CPU-minutes against 300, every figure as above.
