NASIC design review
===================

The plan was read against the specification before design, and every fault
below was shown with a concrete case. The second group (R2) came from a later
reading of the plan, and the third (R) from a review of the first landing's
cells, benches and logs, in which the whole-modulator stop was bisected by
simulation and the sequencer RTL was run co-simulated. Where the covering test
cannot give a figure yet, the row says so and the item is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Cs A stepped with the same sign as EX, so each path integrated ΔC + y·Cs
       and the loop settled at −ΔC/Cs.
     - blocks rows
     - qA = (Cx − Cr)·Vr − y·Cs·Vr and qB = −qA, y = +1 when V2 is under VCM.
       The sequencer drives Cs A to VDD before its step for y = +1.
     - modulator bench at 21 fF (no figure yet, whole-modulator transient)
   * - DR-2
     - A reset-level auto-zero left the summing node at VCM − state/A, and the
       pair carried 2·12.5 pF·state/A to the other path at each hand-over
       (pole near 0.4).
     - blocks rows
     - The CDS sample is taken at the held state. ε1 must stay ≤ 0.05.
     - int1_twopath bench: ε1 = 0.018 at tt
   * - DR-3
     - C4A was dumped and recharged while INT1 A auto-zeroed, so it carried a
       constant and held E[x] off zero.
     - blocks rows
     - C4 is a ping-pong pair per path, switched by the conversion parity.
     - INT2 transfer checked at tt in a scratch block run; model_agreement
       later
   * - DR-4
     - A strobe placed 10 µs before the end of phase 1 needed a 29 µs delay
       cell, which spread tenfold over corners.
     - blocks rows
     - The strobe follows the falling edge of CLK in phase 1, the Cs preset
       the second half of phase 1.
     - comparator bench at ss_cold (0.32 µs); modulator at ss_cold later
   * - DR-5
     - The n-well centring loop had 45 mV of range against 150 mV needed.
     - blocks rows
     - No well control. The replica loop sets VBN from IREF and gives VXB.
     - stability bench (VXB against the amplifier gate level: 0.06 mV at tt);
       startup bench
   * - DR-6
     - The pair's charge was never initialised, both first-stage outputs
       railed at power-up and recovered in 15 to 25 conversions.
     - costs margin
     - RST_N holds the summing nodes, COM and TCOM at VXB with the
       integration capacitors shorted; a TM change is a two-conversion reset.
     - startup bench prints the states after reset; modulator and test-mode
       benches start from reset and from a TM change
   * - DR-7
     - The switch between the output and the PMOS gate saw up to 0.125 V off
       and leaked into the 32 fF gate node at ff_hot.
     - costs margin
     - With VXB the gate sits within mismatch of the summing node, so that
       switch sees almost no voltage.
     - mean_error at ff_hot and testmode_error with mismatch (no figure yet)
   * - DR-8
     - The deck was nearer 450 transistors than 300 and 8 clock edges a
       conversion cost about 100 time points, so CI did not fit.
     - blocks CI
     - A transistor budget and a measured cost per conversion before the long
       decks.
     - ``make cpu``. Still open: the sequencer alone is 636 transistors and
       the whole-modulator transient does not run (design notes)
   * - DR-9
     - kT/C noise on the hold halves gives about 1.6 fF on a 256-cycle mean,
       so a noisy model against the noiseless transient fails agreement.
     - costs margin
     - The model runs without noise for model_agreement and with it for inl.
     - model_agreement (model not built yet)
   * - DR-10
     - Settling had 7 % margin at the kit's worst subthreshold slope, and a
       1 MΩ excitation driver left a residual on COM.
     - costs margin
     - INT1 biased from IREF with four replica fingers, excitation drivers
       under 250 kΩ.
     - settling bench: 0.49 % at ss_cold
   * - R2-1
     - A 0.12 mV A-to-B virtual-ground difference moves 1.5 fC through the
       12.5 pF pair at each hand-over (5.5 fF of error), which the mean_error
       row, run without mismatch, cannot see.
     - blocks rows
     - An own row, mean_error_mismatch, runs the modulator bench at 21 fF
       with three fixed-seed mismatch samples at every corner. The hand-over
       difference is printed by the two-path bench (0.01 mV at tt, no
       mismatch).
     - mean_error_mismatch (no figure yet); int1_twopath
   * - R2-2
     - 0.9 pA of gate-node leakage difference between A and B moves the
       virtual ground by 2.8 mV over 156 µs, about 117 fF of error.
     - blocks rows
     - The gate halves get their own budget, about 8 fA of A-to-B difference
       per fF at ff_hot.
     - not built yet, listed as gate_leakage_budget
   * - R2-3
     - Taking the test pair's ΔC from a mismatched netlist removes the pair's
       own mismatch from the test-mode error.
     - costs margin
     - The test-mode bench takes the nominal pair at the corner, capacitance
       over the mismatch scale of each device.
     - testmode bench (no figure yet)
   * - R-1
     - The whole-modulator transient stopped at 39 µs. At a clock edge into
       kit standard cells at 0.55 V, Newton's method drove PSP103 nodes to
       hundreds of volts, the model returned NaN and every retry started from
       it.
     - blocks rows
     - The long benches run the sequencer as XSPICE digital gates written
       from the RTL by ``tools/xspice_netlist.tcl``. The kit-cell netlist runs
       only in the sequencer check. The same NaN stop came back at the
       clock-gap cell's restoring inverters (design notes), so CLKD1 and
       CLKD2 are now starved ramps with no restoring inverter.
     - modulator and testmode benches at every corner
   * - R-2
     - The kit-cell sequencer costs about 44 CPU-s a conversion.
     - blocks CI
     - As R-1. The budget is 2.5 CPU-s a conversion. The long benches' step
       settings and step pacers cut the Newton iterations of a conversion by
       35 %; ``make cpu`` took 4.09 CPU-s a conversion (2026-12-23, loaded
       machine), so the budget stays missed and listed.
     - ``make cpu`` and the CPU total that ``.ci/run`` prints (design notes,
       cost of a conversion, second round)
   * - R-3
     - With the RTL in the loop every summing-node switch opened for 0.4 µs
       at every CLK edge, INTA and INTB included, so the integrators lost
       their feedback and Y stuck at one value.
     - blocks rows
     - Gaps only at CLK's rise, plus CLK's fall in phase 1 for the plate
       group and the half-phase switches. Latches hold the previous phase
       through the first half of each phase, so a switch that is on on both
       sides of an edge stays closed. Hold and CDS switches never open in
       mid-phase.
     - function_tt at 0, 21 and 42 fF
   * - R-4
     - At start-up VBN is near 0 V, CLKD1 trailed CLK by 14 µs and the
       summing-node switches opened during reset.
     - blocks rows
     - While RST_N is low every output of the sequencer is forced to its reset
       level, with the Cs bottom plates at VCM.
     - modulator bench from power-up (integrator states at 620 µs);
       startup bench
   * - R-5
     - The power row read the modulator bench, which with the sequencer
       co-simulated leaves out the logic.
     - blocks rows
     - The locked row reads its own power bench: the modulator with the
       event-driven sequencer, then the kit-cell sequencer alone on recorded
       copies of its inputs, loaded like nasic_clkgen's buffer inputs.
     - power at tt, 58.46 nW (``signoff sim signoff/nasic.toml power``,
       2026-12-23)
   * - R-6
     - About 6,900 long conversions in CI at 2 to 10 CPU-s each did not fit
       the CPU budget.
     - blocks CI
     - The mismatch row takes the fewest fixed-seed samples that signoff
       allows (two a corner), and ``.ci/run`` prints its CPU total.
     - CI's CPU total (design notes)
   * - R-7
     - The gap gating ran in zero-delay logic between the delay cells and
       the switches, and no bridge input carried a load.
     - blocks rows
     - Every control net leaves nasic_clkgen through its own transistor
       buffer, and each bridge input carries the Liberty input capacitance of
       the kit pins it stands for. Gating in transistor gates was refused
       for its cost.
     - modulator; the sequencer check row (not built yet)
   * - R-8
     - A late comparator decision could flip the Cs plates after the plate
       gap, or feed back a stale y.
     - costs margin
     - The plate window after the strobe also waits until the comparator's
       output latch agrees with the StrongARM output that went high, which
       the sequencer forms from SP, SN and Q.
     - comparator bench, strobe to decided at 0.1 mV (0.43 µs at ss_cold,
       0.061 µs at tt, 0.022 µs at ff_hot, ``signoff sim
       signoff/nasic.toml comparator``, 2026-12-22); mean_error at ss_cold
   * - R-9
     - NMOS-only switches between a VXB node and a low V1 or V2 leak up to
       420 pA at ff_hot.
     - blocks rows at ff_hot
     - Transmission gates or T-switches wherever a switch meets a summing
       node, a floating gate or a held state.
     - leakage bench and mean_error at ff_hot (not built yet)
   * - R-10
     - VXB runs from 0.118 to 0.400 V over the corners, so the NMOS COM
       switch is 25 to 199 kΩ against the 80 kΩ budgeted (scratch operating
       points, design notes, benches).
     - costs margin
     - Transmission gates on the summing-node switches; the stability bench
       biased at VXB with the Cint switch in the loop.
     - stability and settling at every corner (not built yet)
   * - R-11
     - Gate tunnelling drains INT1's floating NMOS gate by up to 244 fA.
     - costs margin
     - Less NMOS gate area or a larger Ccm, with the gate current printed at
       every corner.
     - gate-leakage bench (not built yet); mean_error_mismatch
   * - R-12
     - The INT1 amplifier carries about 10 nA at tt, not the 37 nA budgeted.
     - note
     - The power and settling figures are taken from the measured current.
     - settling; power
   * - R-13
     - The comparator kicks V2 by 20 to 46 mV as it strobes, an offset of
       about 26 mV at tt.
     - costs margin
     - The kick shown harmless or reduced at every corner.
     - comparator bench with V2 from INT2's output impedance (not built
       yet); mean_error at every corner
