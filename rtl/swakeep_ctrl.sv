// swakeep_ctrl: controller of the Swakeep macro. Wordline, latch and
// precharge enables from CLK; input latches open only after the replica
// wordlines have closed (EN_FAR low); band code synchronised, in force at
// CLK's fall: a stronger code at once, a weaker one after 12 equal samples.
// Reset gives code 3, no wordline, and clears A_L and D_L, all from the
// latched reset: no output moves inside CLK's high phase.
// Hazard: the kit cells instantiated below keep each gated enable one gate
// from CLK; synthesis must not restructure them.
`timescale 1ns / 1ps

module swakeep_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        ME,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    input  logic [1:0]  BAND,
    input  logic        EN_FAR,
    output logic        RWL_EN,
    output logic        WWL_EN,
    output logic        LAT_EN,
    output logic        PRE_N,
    output logic        WEN,
    output logic [3:0]  A_L,
    output logic [15:0] D_L,
    output logic [3:1]  KEN_N
);

  // reset
  // Two-flip-flop reset synchroniser: asserted asynchronously, released at
  // the second rising edge after RST_N rises.
  // Clocked only until rst_s is set (a kit clock gate): two flip-flops fewer
  // on CLK in every cycle after reset (read energy).
  logic rst_r1, rst_s, rst_clk;
  (* keep *) sg13g2_lgcp_1 u_rst_cg (.GCLK(rst_clk), .CLK(CLK), .GATE(~rst_s));
  always_ff @(posedge rst_clk or negedge RST_N)
    if (!RST_N) begin
      rst_r1 <= 1'b0;
      rst_s  <= 1'b0;
    end else begin
      rst_r1 <= 1'b1;
      rst_s  <= rst_r1;
    end

  // input latches
  // Gate of the input latches: transparent only while CLK, EN_FAR and LAT_EN
  // are all low. nor3_2: one gate from the CLK pin keeps the hold time short;
  // the x2 cell drives the ME, WE, ADDR and rst_l latches' gates and the
  // data latches' AND gate.
  (* keep *) logic latch_g;
  (* keep *) sg13g2_nor3_2 u_latch_g (.Y(latch_g), .A(CLK), .B(EN_FAR), .C(LAT_EN));

  // The latched reset: rst_s through a latch on latch_g. It moves only while
  // every wordline is closed, so that a reset inside an access lets it finish
  // whole: ME's, the address and data latches and KEN_N clear from it.
  logic rst_l;
  always_latch
    if (latch_g) rst_l = rst_s;

  logic me_l, we_l;
  // ME's latch reads 0 during reset, so no wordline fires. A kit latch with
  // its own reset: written as RTL, synthesis folds the reset into the gate
  // and the data (gate = G | !rst, D = ME & rst), which races at reset's
  // release while CLK is high and can let ME through for part of that phase.
  // From rst_l, not rst_s (DR-20): rst_s cleared me_l at once, and a reset in
  // a write's high phase dropped WEN with WWL_EN while WWL's far end was open.
  (* keep *) sg13g2_dlhrq_1 u_me_l (.Q(me_l), .D(ME), .GATE(latch_g), .RESET_B(rst_l));

  always_latch
    if (latch_g) we_l = WE;

  for (genvar i = 0; i < 4; i++) begin : g_a_l
    (* keep *) sg13g2_dlhrq_1 u_a_l (.Q(A_L[i]), .D(ADDR[i]), .GATE(latch_g), .RESET_B(rst_l));
  end

  // The data latches open only ahead of a write: their gate is the latch gate
  // ANDed with the WE pin. WE may change in the low phase up to its set-up
  // time before the edge; the data latches then open late ahead of a write, or
  // close early ahead of a read, where D_L is not used. In reads D_L holds
  // still, so neither the 16 latch gates nor the write drivers' inputs switch
  // (read energy).
  // A kit cell, kept, so that the gate stays one AND2 after latch_g;
  // the x2 cell drives the 16 latch gates (with and2_1 they closed 0.37 ns
  // after the CLK pin at ss_hot, close to the stated 0.5 ns hold).
  (* keep *) logic latch_gd;
  (* keep *) sg13g2_and2_2 u_latch_gd (.X(latch_gd), .A(latch_g), .B(WE));

  for (genvar i = 0; i < 16; i++) begin : g_d_l
    (* keep *) sg13g2_dlhrq_1 u_d_l (.Q(D_L[i]), .D(DIN[i]), .GATE(latch_gd), .RESET_B(rst_l));
  end

  // clock gates
  // Static while CLK is high (the latches are closed): the gates below see
  // only CLK move during the high phase.
  logic me_rd;
  assign me_rd = me_l & ~we_l;
  assign WEN   = me_l & we_l;

  // One AND2 each from CLK: glitch-free, high for the high phase. Kept as
  // separate kit cells so that synthesis neither merges LAT_EN into RWL_EN
  // nor moves CLK deeper into the logic.
  (* keep *) sg13g2_and2_1 u_rwl_en (.X(RWL_EN), .A(CLK), .B(me_rd));
  (* keep *) sg13g2_and2_1 u_wwl_en (.X(WWL_EN), .A(CLK), .B(WEN));
  // The output latch opens only once the replica row's far end has risen and
  // a delay cell has covered the GBL's evaluation, so that DOUT keeps its old
  // word until the new one is in: no pulse to 0 on a read of ones after ones
  // (read energy). It still closes at CLK's fall, one gate from CLK.
  (* keep *) logic en_far_d;
  (* keep *) sg13g2_dlygate4sd1_1 u_far_dly (.X(en_far_d), .A(EN_FAR));
  (* keep *) sg13g2_and3_1 u_lat_en (.X(LAT_EN), .A(CLK), .B(me_rd), .C(en_far_d));
  // Precharge (active low) falls only once CLK, EN_FAR and LAT_EN are all low.
  (* keep *) sg13g2_or3_1  u_pre_n  (.X(PRE_N), .A(CLK), .B(EN_FAR), .C(LAT_EN));

  // band synchroniser
  // Inverted samples: s = !BAND; the reset value 00 reads as code 3. These
  // registers take RST_N directly: at its release, s2n's and s3n's inputs
  // equal their reset value, and s1n is the synchroniser's first stage.
  // s2n is the synchronised sample, s3n the one before it.
  logic [1:0] s1n, s2n, s3n;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      s1n <= 2'b00;
      s2n <= 2'b00;
      s3n <= 2'b00;
    end else begin
      s1n <= ~BAND;
      s2n <= s1n;
      s3n <= s2n;
    end

  // Active-low thermometer code of an inverted sample n = !code:
  // KEN_N1 = !(code >= 1) = n1 & n0, KEN_N2 = !(code >= 2) = n1,
  // KEN_N3 = !(code >= 3) = n1 | n0.
  logic [3:1] t_new;
  assign t_new = {s2n[1] | s2n[0], s2n[1], s2n[1] & s2n[0]};

  // Run of equal samples (DR-19): the two bits may be skewed by up to 10
  // cycles (stated), so a sample passes an intermediate code for at most 10
  // edges, 11 with a bit caught in the synchroniser's window. run = the number
  // of successive rising edges at which s3n has shown its code, held at 11;
  // counted at CLK's fall.
  localparam logic [3:0] RUN_MAX = 4'd11;
  logic [3:0] run;
  logic same;
  assign same = (s2n == s3n);

  // Code in force, held as KEN_N, updated at CLK's fall only. The sample has
  // shown its code at 12 successive edges (s2n = s3n, run 11): the sample.
  // Otherwise the stronger of the code in force and the sample (a bitwise AND
  // of two active-low thermometer codes), so that a stronger code goes in
  // force at once and a weaker one waits.
  logic [3:1] ken_next;
  assign ken_next = (same && run == RUN_MAX) ? t_new : (KEN_N & t_new);

  // KEN_N and run on one kit clock gate on !CLK, its gate latched while CLK is
  // high: clocked only while the sample moves or differs from the code in
  // force, so that with a steady band none of the seven flip-flops sees a
  // clock (read energy).
  logic clk_n, ken_clk;
  assign clk_n = ~CLK;
  (* keep *) sg13g2_lgcp_1 u_ken_cg (.GCLK(ken_clk), .CLK(clk_n), .GATE(!same || t_new != KEN_N));

  // Cleared from rst_s: RST_N's net stays at the kit's fanout of 8.
  always_ff @(posedge ken_clk or negedge rst_s)
    if (!rst_s)               run <= 4'd0;
    else if (!same)           run <= 4'd1;
    else if (run != RUN_MAX)  run <= run + 4'd1;

  // Cleared from rst_l (DR-20): a reset inside a read leaves the code in force
  // until the read has closed.
  always_ff @(posedge ken_clk or negedge rst_l)
    if (!rst_l) KEN_N <= 3'b000;
    else        KEN_N <= ken_next;

endmodule
