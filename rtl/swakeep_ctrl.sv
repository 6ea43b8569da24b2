// swakeep_ctrl: the controller of the Swakeep 16 x 16 8T SRAM macro.
//
// Makes the read-wordline, write-wordline, output-latch and precharge enables
// from the bench clock, latches the inputs, and synchronises the keeper band
// code. Plan: architecture.md, "Interface and cycle" and the band
// synchroniser paragraph; design-review findings DR-1, DR-2, DR-4, DR-6, DR-7.
//
// Cycle (one operation per CLK period, started by the rising edge):
//   - The input latches (ME, WE, ADDR, DIN) are transparent only while
//     G = !CLK & !EN_FAR & !LAT_EN: they close at CLK's rise and reopen only
//     after the falling-edge handshake (EN_FAR low: the decoder's replica
//     wordlines have closed). DR-1. The DIN latches open only ahead of a
//     write (their gate is G & WE, or G during reset), so D_L holds in reads.
//   - RWL_EN = CLK & ME_L & !WE_L, WWL_EN = CLK & ME_L & WE_L, LAT_EN as
//     RWL_EN on its own gate. The latched ME and WE move only while CLK is
//     low, so each enable is a glitch-free gated clock, high for the high
//     phase. The input latches are the clock gates' latches.
//   - PRE_N = CLK | EN_FAR | LAT_EN: precharge starts only after the output
//     latch has closed and the wordlines are closed at the far end (DR-2).
//   - WEN = ME_L & WE_L, not gated by CLK: it and D_L change only when the
//     latches open, after EN_FAR is low.
//   - The hold time of the inputs is the delay from the CLK pin to G's fall
//     (DR-6): it is measured by benches/decoder.sp, not assumed zero.
//
// Band code (asynchronous, slow): a two-flip-flop synchroniser (s1n, s2n), a
// third register (s3n) holding the previous synchronised sample, and the code
// in force held directly as KEN_N in a falling-edge register, so that KEN_N
// changes only at CLK's fall, never inside the high (read) phase. A new
// sample is taken when two successive synchronised samples agree; while they
// disagree, the hotter of the code in force and the new sample holds (DR-4).
// The samples are stored inverted (s = !BAND) so that their reset value 00
// reads as code 3, and the active-low thermometer code comes straight from
// them: KEN_N1 = !(code >= 1), KEN_N2 = !(code >= 2), KEN_N3 = !(code >= 3).
// The hotter of two active-low thermometer codes is their bitwise AND.
//
// Reset: RST_N is asynchronous; a two-flip-flop synchroniser releases the
// internal reset rst_s at a rising edge. rst_s holds the latched ME at 0 (no
// wordline fires) and KEN_N at 000 (code 3) until the first agreed code.
// From RST_N's rise, the first agreed code is in force at the third falling
// edge of CLK (DR-7: benches read only after that).
//
// Kit cells are instantiated directly where synthesis must not restructure
// timing-critical logic or merge outputs: the four clock-path gates (each a
// single gate from CLK, so that the gated enables are glitch-free and
// LAT_EN stays a separate output from RWL_EN) and the input latches' gate
// drivers (their delays set the hold time).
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

  // ---------------------------------------------------------------- reset
  // Two-flip-flop reset synchroniser: asserted asynchronously, released at
  // the second rising edge after RST_N rises.
  logic rst_r1, rst_s;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      rst_r1 <= 1'b0;
      rst_s  <= 1'b0;
    end else begin
      rst_r1 <= 1'b1;
      rst_s  <= rst_r1;
    end

  // --------------------------------------------------------- input latches
  // Gate of the input latches: transparent only while CLK, EN_FAR and LAT_EN
  // are all low. nor3_2: one gate from the CLK pin keeps the hold time short;
  // the x2 cell drives the ME, WE and ADDR latches' gates and the data
  // latches' AND gate.
  (* keep *) logic latch_g;
  (* keep *) sg13g2_nor3_2 u_latch_g (.Y(latch_g), .A(CLK), .B(EN_FAR), .C(LAT_EN));

  logic me_l, we_l;
  // ME's latch reads 0 during reset, so no wordline fires. A kit latch with
  // its own reset: written as RTL, synthesis folds the reset into the gate
  // and the data (gate = G | !rst_s, D = ME & rst_s), which races at reset's
  // release while CLK is high and can let ME through for part of that phase.
  (* keep *) sg13g2_dlhrq_1 u_me_l (.Q(me_l), .D(ME), .GATE(latch_g), .RESET_B(rst_s));

  always_latch
    if (latch_g) begin
      we_l = WE;
      A_L  = ADDR;
    end

  // The data latches open only ahead of a write: their gate is the latch gate
  // ANDed with the WE pin, which is stable in the low phase (it changes at the
  // hold time, in the high phase). In reads D_L then holds still, so neither
  // the 16 latch gates nor the write drivers' inputs switch (read energy).
  // During reset they open in every low phase too, so that D_L is known from
  // reset on. A kit cell, kept, so that the gate stays one AND2 after latch_g;
  // the x2 cell drives the 16 latch gates (with and2_1 they closed 0.37 ns
  // after the CLK pin at ss_hot, close to the stated 0.5 ns hold).
  logic d_open;
  assign d_open = WE | ~rst_s;
  (* keep *) logic latch_gd;
  (* keep *) sg13g2_and2_2 u_latch_gd (.X(latch_gd), .A(latch_g), .B(d_open));

  always_latch
    if (latch_gd) D_L = DIN;

  // ----------------------------------------------------------- clock gates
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
  (* keep *) sg13g2_and2_1 u_lat_en (.X(LAT_EN), .A(CLK), .B(me_rd));
  // Precharge (active low) falls only once CLK, EN_FAR and LAT_EN are all low.
  (* keep *) sg13g2_or3_1  u_pre_n  (.X(PRE_N), .A(CLK), .B(EN_FAR), .C(LAT_EN));

  // -------------------------------------------------------- band synchroniser
  // Inverted samples: s = !BAND; the reset value 00 reads as code 3. These
  // registers take RST_N directly: at its release, s2n's and s3n's inputs
  // equal their reset value, and s1n is the synchroniser's first stage.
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

  logic agree;
  assign agree = (s2n == s3n);

  // Code in force, held as KEN_N, updated at CLK's fall only. Agreed: the new
  // sample. Disagreeing: the hotter of the code in force and the new sample.
  always_ff @(negedge CLK or negedge rst_s)
    if (!rst_s)     KEN_N <= 3'b000;
    else if (agree) KEN_N <= t_new;
    else            KEN_N <= KEN_N & t_new;

endmodule
