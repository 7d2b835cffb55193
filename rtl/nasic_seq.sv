// Four-phase sequencer of the NASIC modulator.
module nasic_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic TM,
  input  logic Q,
  input  logic SP,           // comparator, buffered StrongARM outputs, both low
  input  logic SN,           // while the StrongARM is reset
  input  logic CLKD1,
  input  logic CLKD2,

  // WHOLE-PHASE SWITCHES
  // Every output is active low. Its switch buffer in nasic_clkgen inverts it
  // into the control net named without the _N.
  output logic COMA_N,
  output logic COMB_N,
  output logic TCOMA_N,
  output logic TCOMB_N,
  output logic HOLD_N,
  output logic TCOMH_N,
  output logic CDSA_N,
  output logic INTA_N,
  output logic CDSB_N,
  output logic INTB_N,
  output logic TOPA_N,
  output logic PH4_N,
  output logic PH1_N,
  output logic PH3_N,
  output logic C4A0S_N,
  output logic C4A1S_N,
  output logic C4A0T_N,
  output logic C4A1T_N,

  // HALF-PHASE SWITCHES
  output logic P1A_N,
  output logic C4BP_N,
  output logic C4BN_N,
  output logic C3BR_N,
  output logic STROBE_N,

  // PLATE SWITCHES
  output logic CSAH,         // buffered into CSAH_N, a PMOS gate
  output logic CSAL_N,
  output logic CSBH,         // buffered into CSBH_N, a PMOS gate
  output logic CSBL_N,
  output logic EA_N,
  output logic EB_N,
  output logic TA_N,
  output logic TB_N,

  output logic Y_N
);

  // STATE
  logic [1:0] count;  // Johnson code: 00 phase 4, 01 phase 1, 11 phase 2, 10 phase 3
  logic parity_n;     // C4 parity, stored inverted so that reset leaves it at 1
  logic tmq;
  logic run;
  logic yq;

  logic ph1, ph2, ph3, ph4, parity;

  assign ph1 = ~count[1] &  count[0];
  assign ph2 =  count[1] &  count[0];
  assign ph3 =  count[1] & ~count[0];
  assign ph4 = ~count[1] & ~count[0];
  assign parity = ~parity_n;

  // A TM change forces parity to 0 and clears RUN. RUN then returns at the
  // start where the old parity is 1, which is two whole conversions later.
  // After reset the parity is 1, so RUN rises at the first phase 1.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      count    <= 2'b00;
      parity_n <= 1'b0;
      tmq      <= 1'b0;
      run      <= 1'b0;
      yq       <= 1'b0;
    end else begin
      count <= {count[0], ~count[1]};
      if (ph1)
        yq <= Q;
      if (ph4) begin
        tmq <= TM;
        if (TM != tmq) begin
          run      <= 1'b0;
          parity_n <= 1'b1;
        end else begin
          run      <= run | parity;
          parity_n <= ~parity_n;
        end
      end
    end
  end

  // PREVIOUS PHASE
  // The latches follow the state while CLK is low and hold it through the
  // first half of the next phase. A switch that was on in the previous phase
  // and stays on is then kept closed through the gap, and the end of a phase
  // (CLK just risen, flops not yet switched) cannot be taken for its start.
  logic [1:0] count_held;
  logic       run_held, tmq_held;

  always_latch begin
    if (!RST_N) begin
      count_held = 2'b00;
      run_held   = 1'b0;
      tmq_held   = 1'b0;
    end else if (!CLK) begin
      count_held = count;
      run_held   = run;
      tmq_held   = tmq;
    end
  end

  // ENABLES
  logic [9:0] kept_now, kept_before;
  logic [7:0] single_now;
  logic [3:0] drive_now, drive_before;
  logic [3:0] plate_now, plate_before;
  logic [4:0] half_now;
  logic       level_a, level_b;

  assign kept_now    = kept_enables(count, run, tmq);
  assign kept_before = kept_enables(count_held, run_held, tmq_held);

  assign single_now = {
    run & ph2,               // TOPA
    run & ph4,               // PH4, also Cs B top to the summing node
    run & ph1,               // PH1
    run & ph3,               // PH3
    run & ph3 & parity,      // C4A0S
    run & ph3 & ~parity,     // C4A1S
    run & ph4 & ~parity,     // C4A0T
    run & ph4 & parity       // C4A1T
  };

  assign drive_now    = drive_enables(count, run, tmq);
  assign drive_before = drive_enables(count_held, run_held, tmq_held);

  // The Cs levels change on CLKD1, whose edges fall inside the plate gap.
  // A runs from Q in the second half of phase 1 to the inverse in phase 2.
  // B holds Q from phase 4 until the strobe, and its inverse after it.
  assign level_a = (ph1 & ~CLKD1) ? Q : ~Q;
  assign level_b = (ph4 | (ph1 & CLKD1)) ? Q : ~Q;

  // While idle both bottom plates sit at VCM, with no gap.
  assign plate_now    = {run & level_a, ~run | ~level_a, run & level_b, ~run | ~level_b};
  assign plate_before = {1'b0, ~run_held & ~run, 1'b0, ~run_held & ~run};

  // First half of phase 1: P1A, C4BP and C4BN on, C3BR off.
  assign half_now = {
    run & ph1,               // P1A
    run & ph1 & parity,      // C4BP
    run & ph1 & ~parity,     // C4BN
    run & ph1,               // C3BR off
    run & ph1                // STROBE
  };

  // DECISION DONE
  // The comparator has decided once its output latch agrees with the
  // StrongARM output that went high, so Q is settled when the plates move.
  logic done;

  assign done = (SP & Q) | (SN & ~Q);

  // GAP GATING
  logic [9:0] kept_gated;
  logic [7:0] single_gated;
  logic [3:0] drive_gated, plate_gated;
  logic       p1a, c4bp, c4bn, c3br, strobe;

  nasic_seq_gap gap (
    .CLK, .CLKD1, .CLKD2, .done, .run, .ph1,
    .phase4_held(count_held == 2'b00),
    .kept_now, .kept_before, .single_now,
    .drive_now, .drive_before, .plate_now, .plate_before, .half_now,
    .kept_gated, .single_gated, .drive_gated, .plate_gated,
    .p1a, .c4bp, .c4bn, .c3br, .strobe
  );

  // RESET LEVELS
  // While RST_N is low every switch sits at its reset level, whatever the
  // delayed clocks do: summing nodes, COM and TCOM held, integrators shorted,
  // amplifiers in their CDS sample, Cs bottom plates at VCM, ER and EX at
  // their phase-1 levels.
  logic [9:0] kept_out;
  logic [7:0] single_out;
  logic [3:0] drive_out, plate_out;
  logic [4:0] half_out;

  assign kept_out   = RST_N ? kept_gated   : 10'b0000_111010;
  assign single_out = RST_N ? single_gated : 8'b0;
  assign drive_out  = RST_N ? drive_gated  : 4'b1010;
  assign plate_out  = RST_N ? plate_gated  : 4'b0101;
  assign half_out   = RST_N ? {p1a, c4bp, c4bn, c3br, strobe} : 5'b00010;

  // OUTPUTS
  assign {COMA_N, COMB_N, TCOMA_N, TCOMB_N, HOLD_N, TCOMH_N, CDSA_N, INTA_N, CDSB_N, INTB_N} = ~kept_out;
  assign {TOPA_N, PH4_N, PH1_N, PH3_N, C4A0S_N, C4A1S_N, C4A0T_N, C4A1T_N} = ~single_out;
  assign {EA_N, EB_N, TA_N, TB_N} = ~drive_out;
  assign {CSAH, CSAL_N, CSBH, CSBL_N} = {plate_out[3], ~plate_out[2], plate_out[1], ~plate_out[0]};
  assign {P1A_N, C4BP_N, C4BN_N, C3BR_N, STROBE_N} = ~half_out;
  assign Y_N = ~yq;

  // ENABLE TABLES
  function automatic logic [9:0] kept_enables(input logic [1:0] c, input logic r, input logic t);
    logic p2, p4;
    p2 =  c[1] &  c[0];
    p4 = ~c[1] & ~c[0];
    kept_enables = {
      r & ~t & c[0],         // COMA, phases 1 and 2
      r & ~t & ~c[0],        // COMB, phases 3 and 4
      r & t & c[0],          // TCOMA
      r & t & ~c[0],         // TCOMB
      ~r,                    // HOLD
      ~r | ~t,               // TCOMH
      ~r | p4,               // CDSA
      r & ~p4,               // INTA, phases 1 to 3
      ~r | p2,               // CDSB
      r & ~p2                // INTB, phases 3 to 1
    };
  endfunction

  function automatic logic [3:0] drive_enables(input logic [1:0] c, input logic r, input logic t);
    drive_enables = {
      ~t & (~r | ~c[1]),     // EA, phases 4 and 1
      ~t & r & c[1],         // EB, phases 2 and 3
      ~t | ~r | ~c[1],       // TA
      t & r & c[1]           // TB
    };
  endfunction

endmodule

// Gap gating is kept as its own block through synthesis, so that every
// output passes a last gate whose gap input comes straight from the clocks.
(* keep_hierarchy *)
module nasic_seq_gap (
  input  logic       CLK,
  input  logic       CLKD1,
  input  logic       CLKD2,
  input  logic       done,
  input  logic       run,
  input  logic       ph1,
  input  logic       phase4_held,
  input  logic [9:0] kept_now,
  input  logic [9:0] kept_before,
  input  logic [7:0] single_now,
  input  logic [3:0] drive_now,
  input  logic [3:0] drive_before,
  input  logic [3:0] plate_now,
  input  logic [3:0] plate_before,
  input  logic [4:0] half_now,
  output logic [9:0] kept_gated,
  output logic [7:0] single_gated,
  output logic [3:0] drive_gated,
  output logic [3:0] plate_gated,
  output logic       p1a,
  output logic       c4bp,
  output logic       c4bn,
  output logic       c3br,
  output logic       strobe
);

  logic sum_open, plate_open, first_half, phase1_start, strobe_window;

  nasic_seq_windows windows (
    .CLK, .CLKD1, .CLKD2, .done, .run, .ph1, .phase4_held,
    .sum_open, .plate_open, .first_half, .phase1_start, .strobe_window
  );

  // A switch turns off at the phase edge and on after the gap. One that is
  // on on both sides of the edge stays on.
  assign kept_gated   = kept_now & ({10{sum_open}} | kept_before);
  assign single_gated = single_now & {8{sum_open}};
  assign drive_gated  = drive_now & ({4{plate_open}} | drive_before);
  assign plate_gated  = plate_now & ({4{plate_open}} | plate_before);

  assign p1a    = half_now[4] & first_half;
  assign c4bp   = half_now[3] & first_half;
  assign c4bn   = half_now[2] & first_half;
  assign c3br   = ~(half_now[1] & phase1_start);
  assign strobe = half_now[0] & strobe_window;

endmodule

// The windows are a block of their own so that the mapper cannot merge the
// clock terms into the enables, which once let C3BR pulse on at the fall of
// CLK.
(* keep_hierarchy *)
module nasic_seq_windows (
  input  logic CLK,
  input  logic CLKD1,
  input  logic CLKD2,
  input  logic done,
  input  logic run,
  input  logic ph1,
  input  logic phase4_held,
  output logic sum_open,       // closed from CLK's rise to CLKD1's
  output logic plate_open,     // also closed after CLK's fall in a running phase 1 until CLKD2 falls and COMP is done
  output logic first_half,     // CLK and CLKD1 high
  output logic phase1_start,    // from the start of phase 1 until CLKD1 falls
  output logic strobe_window   // CLK and CLKD1 low
);

  assign sum_open      = ~CLK | CLKD1;
  // No gap at CLK's fall while idle. A plate output that came on at this
  // phase's start is held only by the window until the latches open at that
  // same fall, and the race pulsed EA, CSAL and CSBL off in the kit netlist.
  assign plate_open    = (~CLK | CLKD2) & (CLK | ~ph1 | ~run | (~CLKD2 & done));
  assign first_half    = CLK & CLKD1;
  assign phase1_start   = (CLK & phase4_held) | (~CLK & CLKD1);
  assign strobe_window = ~CLK & ~CLKD1;

endmodule
