// logic_reset: reset test of the synthesised controller (build/ctrl/swakeep_ctrl.v
// with the kit's cell models) in Icarus, the logic_reset row. CLK runs; every
// other input (ME, WE, ADDR, DIN, BAND) is unknown while RST_N is low. EN_FAR
// closes the loop as the decoder's replica row does: RWL_EN | WWL_EN, 0.6 ns
// rise and 0.8 ns fall (the architecture's budgets).
//
// Reset has taken effect at the end of the first CLK low phase in reset (the
// first rising edge of CLK after CLK has been low with RST_N low): the input
// latches and KEN_N clear from the latched reset, which moves while the
// latches are open, in a low phase once EN_FAR has fallen.
// From then until RST_N rises, every output bit is judged at every change of
// an output, CLK or EN_FAR, and every 0.5 ns.
//   1. power-up: flip-flops and latches unknown, RST_N low from 1 ps, held for
//      four rising edges;
//   2. reset asserted inside a read after a write and a read, with every
//      input made unknown at the same moment, held for four rising edges.
// Prints each output bit the first time it is unknown ("FAIL <time> ns:
// ..."), then unknown_outputs = N (output bits seen unknown) and
// checks = M (output bits judged).
`timescale 1ns / 1ps

module logic_reset;
  localparam real T = 20.0;  // 50 MHz

  logic        CLK = 1'b0;
  logic        RST_N = 1'bx;
  logic        ME = 1'bx, WE = 1'bx;
  logic [3:0]  ADDR = 'x;
  logic [15:0] DIN = 'x;
  logic [1:0]  BAND = 'x;
  wire         EN_FAR;
  wire         RWL_EN, WWL_EN, LAT_EN, PRE_N, WEN;
  wire  [3:0]  A_L;
  wire  [15:0] D_L;
  wire  [3:1]  KEN_N;

  swakeep_ctrl dut (
      .CLK(CLK), .RST_N(RST_N), .ME(ME), .WE(WE), .ADDR(ADDR), .DIN(DIN),
      .BAND(BAND), .EN_FAR(EN_FAR), .RWL_EN(RWL_EN), .WWL_EN(WWL_EN),
      .LAT_EN(LAT_EN), .PRE_N(PRE_N), .WEN(WEN), .A_L(A_L), .D_L(D_L),
      .KEN_N(KEN_N));

  assign #(0.6, 0.8) EN_FAR = RWL_EN | WWL_EN;

  initial forever begin
    #(T / 2) CLK = 1'b1;
    #(T / 2) CLK = 1'b0;
  end

  // the 28 output bits, and their names
  wire [27:0] outs = {RWL_EN, WWL_EN, LAT_EN, PRE_N, WEN, A_L, D_L, KEN_N};
  function automatic string out_name(input int i);
    if (i == 27) return "RWL_EN";
    if (i == 26) return "WWL_EN";
    if (i == 25) return "LAT_EN";
    if (i == 24) return "PRE_N";
    if (i == 23) return "WEN";
    if (i >= 19) return $sformatf("A_L[%0d]", i - 19);
    if (i >= 3)  return $sformatf("D_L[%0d]", i - 3);
    return $sformatf("KEN_N[%0d]", i + 1);
  endfunction

  bit  judging = 0;
  bit  low_in_reset = 0;
  int  scenario = 0;
  int  checks = 0;
  bit  seen[28];
  initial foreach (seen[i]) seen[i] = 0;

  task automatic judge();
    for (int i = 0; i < 28; i++) begin
      checks++;
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1 && !seen[i]) begin
        seen[i] = 1;
        $display("FAIL %0.3f ns: %s is %b in reset (scenario %0d)", $realtime, out_name(i), outs[i], scenario);
      end
    end
  endtask

  always @(outs or CLK or EN_FAR) if (judging) #0.001 if (judging) judge();
  initial forever #0.5 if (judging) judge();

  // the end of the first CLK low phase in reset
  always @(CLK or RST_N) if (RST_N === 1'b0 && CLK === 1'b0) low_in_reset = 1;
  always @(posedge CLK) if (RST_N === 1'b0 && low_in_reset && !judging) begin
    judging = 1;
    judge();
  end

  task automatic release_reset();
    judging = 0;
    low_in_reset = 0;
    RST_N = 1'b1;
  endtask

  initial begin
    // 1. power-up
    scenario = 1;
    #0.001 RST_N = 1'b0;
    repeat (4) @(posedge CLK);
    if (!judging) $fatal(1, "logic_reset: reset never took effect in scenario 1");
    #5 release_reset();  // in the high phase; inputs known from here
    ME = 1'b0; WE = 1'b0; ADDR = 4'h0; DIN = 16'h0000; BAND = 2'b10;

    // 2. a write, then a read inside which reset comes with every input unknown
    repeat (3) @(posedge CLK);
    #1 ME = 1'b1; WE = 1'b1; ADDR = 4'h9; DIN = 16'h3C5A;
    @(posedge CLK);
    #1 WE = 1'b0; ADDR = 4'h6;
    @(posedge CLK);
    #3;
    if (RWL_EN !== 1'b1) $fatal(1, "logic_reset: no read open when reset comes in scenario 2");
    scenario = 2;
    RST_N = 1'b0;
    {ME, WE, ADDR, DIN, BAND} = 'x;
    repeat (4) @(posedge CLK);
    if (!judging) $fatal(1, "logic_reset: reset never took effect in scenario 2");
    #5 release_reset();

    begin
      int n = 0;
      foreach (seen[i]) n += seen[i];
      $display("unknown_outputs = %0d", n);
      $display("checks = %0d", checks);
    end
    $finish(0);
  end
endmodule
