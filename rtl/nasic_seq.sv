// Four-phase sequencer of the NASIC modulator.
module nasic_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic TM,
  input  logic Q,
  input  logic CLKD1,
  input  logic CLKD2,

  // SUM-NODE GROUP
  output logic COMA,
  output logic COMB,
  output logic TCOMA,
  output logic TCOMB,
  output logic HOLD,
  output logic TCOMH,
  output logic TOPA,
  output logic TOPB,
  output logic CDSA,
  output logic CDSA_N,
  output logic INTA,
  output logic CDSB,
  output logic CDSB_N,
  output logic INTB,
  output logic PH1,
  output logic PH1_N,
  output logic PH3,
  output logic PH3_N,
  output logic PH4,
  output logic P1A,
  output logic P1A_N,
  output logic C3BR,
  output logic C4A0S,
  output logic C4A0S_N,
  output logic C4A1S,
  output logic C4A1S_N,
  output logic C4A0T,
  output logic C4A1T,
  output logic C4BP,
  output logic C4BP_N,
  output logic C4BN,
  output logic C4BN_N,
  output logic STROBE,

  // PLATE GROUP
  output logic CSAH_N,
  output logic CSAL,
  output logic CSBH_N,
  output logic CSBL,
  output logic EA,
  output logic EB,
  output logic EA_N,
  output logic EB_N,
  output logic TA,
  output logic TB,
  output logic TA_N,
  output logic TB_N,

  output logic Y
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

  // ENABLES
  logic [18:0] sum_enable, sum_gated;
  logic [2:0]  first_enable, first_gated;
  logic        p1a_enable;
  logic        level_a, level_b;
  logic [7:0]  plate_enable, plate_gated;

  assign p1a_enable = run & ph1;

  assign sum_enable = {
    run & ~tmq & count[0],   // COMA
    run & ~tmq & ~count[0],  // COMB
    run & tmq & count[0],    // TCOMA
    run & tmq & ~count[0],   // TCOMB
    ~run,                    // HOLD
    ~run | ~tmq,             // TCOMH
    run & ph2,               // TOPA
    run & ph4,               // TOPB
    ~run | ph4,              // CDSA
    run & ~ph4,              // INTA
    ~run | ph2,              // CDSB
    run & ~ph2,              // INTB
    run & ph1,               // PH1
    run & ph3,               // PH3
    run & ph4,               // PH4
    run & ph3 & parity,      // C4A0S
    run & ph3 & ~parity,     // C4A1S
    run & ph4 & ~parity,     // C4A0T
    run & ph4 & parity       // C4A1T
  };

  assign first_enable = {
    p1a_enable,              // P1A
    p1a_enable & parity,     // C4BP
    p1a_enable & ~parity     // C4BN
  };

  // The Cs levels follow CLKD1, whose edges fall inside the longer plate gap.
  assign level_a = (ph1 & ~CLKD1) ? Q : ~Q;
  assign level_b = (ph4 | (ph1 & CLKD1)) ? Q : ~Q;

  assign plate_enable = {
    run & level_a,                     // CSAH
    run & ~level_a,                    // CSAL
    run & level_b,                     // CSBH
    run & ~level_b,                    // CSBL
    ~tmq & (~run | ph4 | ph1),         // EA
    ~tmq & run & (ph2 | ph3),          // EB
    ~tmq | ~run | ph4 | ph1,           // TA
    tmq & run & (ph2 | ph3)            // TB
  };

  // GAP GATING
  logic strobe, c3br;

  nasic_seq_gap #(.SUM(19), .FIRST(3), .PLATE(8)) gap (
    .CLK, .CLKD1, .CLKD2,
    .sum_off(~sum_enable), .first_off(~first_enable), .p1a_off(~p1a_enable),
    .plate_off(~plate_enable),
    .sum_gated, .first_gated, .strobe, .c3br, .plate_gated
  );

  // OUTPUTS
  logic csah, csbh;

  assign {COMA, COMB, TCOMA, TCOMB, HOLD, TCOMH, TOPA, TOPB, CDSA, INTA, CDSB, INTB,
          PH1, PH3, PH4, C4A0S, C4A1S, C4A0T, C4A1T} = sum_gated;
  assign CDSA_N  = ~CDSA;
  assign CDSB_N  = ~CDSB;
  assign PH1_N   = ~PH1;
  assign PH3_N   = ~PH3;
  assign C4A0S_N = ~C4A0S;
  assign C4A1S_N = ~C4A1S;

  assign {P1A, C4BP, C4BN} = first_gated;
  assign P1A_N  = ~P1A;
  assign C4BP_N = ~C4BP;
  assign C4BN_N = ~C4BN;
  assign C3BR   = c3br;
  assign STROBE = strobe;

  assign {csah, CSAL, csbh, CSBL, EA, EB, TA, TB} = plate_gated;
  assign CSAH_N = ~csah;
  assign CSBH_N = ~csbh;
  assign EA_N   = ~EA;
  assign EB_N   = ~EB;
  assign TA_N   = ~TA;
  assign TB_N   = ~TB;

  assign Y = yq;

endmodule

// Gap gating is kept as its own block through synthesis, so that every
// output passes a last gate whose gap input comes straight from the clocks.
// The gap then always closes before the flops change the enables. The
// enables arrive inverted, which lets each last gate be a NOR.
(* keep_hierarchy *)
module nasic_seq_gap #(
  parameter int SUM = 1,
  parameter int FIRST = 1,
  parameter int PLATE = 1
) (
  input  logic             CLK,
  input  logic             CLKD1,
  input  logic             CLKD2,
  input  logic [SUM-1:0]   sum_off,
  input  logic [FIRST-1:0] first_off,
  input  logic             p1a_off,
  input  logic [PLATE-1:0] plate_off,
  output logic [SUM-1:0]   sum_gated,
  output logic [FIRST-1:0] first_gated,
  output logic             strobe,
  output logic             c3br,
  output logic [PLATE-1:0] plate_gated
);

  logic open1, open2, both_high, both_low;

  nasic_seq_windows windows (.CLK, .CLKD1, .CLKD2, .open1, .open2, .both_high, .both_low);

  assign sum_gated   = ~sum_off & {SUM{open1}};
  assign plate_gated = ~plate_off & {PLATE{open2}};

  // A half-phase output turns on only when CLK and CLKD1 agree, after the
  // gap, and turns off as soon as they differ.
  assign first_gated = ~first_off & {FIRST{both_high}};
  assign strobe      = ~p1a_off & both_low;
  assign c3br        = both_low | (both_high & p1a_off);

endmodule

// The windows are a block of their own so that the mapper cannot see that
// both_high implies open1. It would otherwise gate C3BR with CLK and the
// gap together, and C3BR would pulse on at the falling edge of CLK.
(* keep_hierarchy *)
module nasic_seq_windows (
  input  logic CLK,
  input  logic CLKD1,
  input  logic CLKD2,
  output logic open1,
  output logic open2,
  output logic both_high,
  output logic both_low
);

  assign open1     = ~(CLK ^ CLKD1);
  assign open2     = ~(CLK ^ CLKD2);
  assign both_high = CLK & CLKD1;
  assign both_low  = ~(CLK | CLKD1);

endmodule
