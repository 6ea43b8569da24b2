// model_tb: the model bench's run of the timed model (rtl/swakeep_model.sv), in Icarus.
// The access bench's read at 50 MHz: reset, the band code +band=C on the pins,
// ten idle cycles, 0x5555 written to row 14 and 0xAAAA to row 15, row 14 read,
// then row 15 at the 15th edge after reset (a weaker code than reset's is in
// force from the 14th). Inputs move 1 ns after each rising edge.
// Prints, for the read of row 15 (meas/model_bench.py reads them):
//   model_t_access_ns  CLK's rise to DOUT's last change in that cycle, from the model
//   model_t_first_ns   CLK's rise to DOUT's first change in that cycle (none: no change; the unit tests read it)
//   model_code         the keeper code in force at that edge
//   model_word         DOUT at the cycle's end, in hex (x where unknown)
`timescale 1ns / 1ps

module model_tb;

  logic        CLK = 1'b0, RST_N = 1'b0, ME = 1'b0, WE = 1'b0;
  logic [3:0]  ADDR = '0;
  logic [15:0] DIN = '0;
  logic [1:0]  BAND;
  logic [15:0] DOUT;

  swakeep_model dut (.*);

  int      band;
  realtime t_edge = -1.0, t_last = -1.0, t_first = -1.0;
  bit      timing = 1'b0;

  always #10 CLK = ~CLK;  // rising edges at 10, 30, 50 ... ns

  always @(DOUT) if (timing) begin
    if (t_first < t_edge) t_first = $realtime;
    t_last = $realtime;
  end

  task automatic next(input logic me, input logic we, input logic [3:0] a, input logic [15:0] d);
    @(posedge CLK);
    #1;
    ME = me; WE = we; ADDR = a; DIN = d;
  endtask

  initial begin
    if (!$value$plusargs("band=%d", band) || band < 0 || band > 3)
      $fatal(1, "model_tb: plusarg +band=0..3 is missing");
    BAND = band[1:0];
    #25 RST_N = 1'b1;
    repeat (10) next(1'b0, 1'b0, 4'd0, 16'h0000);
    next(1'b1, 1'b1, 4'd14, 16'h5555);
    next(1'b1, 1'b1, 4'd15, 16'hAAAA);
    next(1'b1, 1'b0, 4'd14, 16'h0000);
    next(1'b1, 1'b0, 4'd15, 16'h0000);  // its edge reads row 14
    @(posedge CLK);                      // the read of row 15
    t_edge = $realtime;
    timing = 1'b1;
    $display("model_code = %0d", dut.code_of(dut.ken_n));
    #1 ME = 1'b0;
    #18.5;
    timing = 1'b0;
    $display("model_word = %h", DOUT);
    if (t_last < t_edge) $display("model_t_access_ns = none");
    else $display("model_t_access_ns = %.4f", t_last - t_edge);
    if (t_first < t_edge) $display("model_t_first_ns = none");
    else $display("model_t_first_ns = %.4f", t_first - t_edge);
    $finish;
  end

endmodule
