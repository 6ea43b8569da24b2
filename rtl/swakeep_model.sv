// swakeep_model: timed model of the Swakeep macro, with the macro's pins and
// cycle. The controller is rtl/swakeep_ctrl.sv itself; the decoder, the array
// and the read path are these equations:
//
//   t_en_far       = t_ctrl + t_far_rise
//   t_lat_open     = t_en_far + t_lat
//   t_data(code)   = t_ctrl + t_dec + t_lbl(code) + t_out
//   t_access(code) = max(t_data(code), t_lat_open + t_q)
//                  = t_ctrl + max(t_dec + t_lbl(code) + t_out, t_far_rise + t_lat + t_q)
//   read valid     = UGDN(code) >= 120 mV, the code held through the read,
//                    and the data in before the output latch closes
//
// Each term is a plusarg from its block run at the corner (the model bench
// writes them); a missing one stops the simulation, there are no defaults.
//   t_ctrl_ns      CLK pin rise to RWL_EN at the row drivers
//   t_dec_ns       RWL_EN at the row drivers to the row's RWL
//   t_lblC_ns      RWL to LBLN, code C = 0..3
//   t_out_ns       LBLN to DOUT with the output latch open (GBL, latch, DOUT driver)
//   t_far_rise_ns  RWL_EN at the row drivers to EN_FAR's rise (replica row)
//   t_far_fall_ns  CLK pin fall to EN_FAR's fall
//   t_lat_ns       EN_FAR's rise to LAT_EN at the columns (delay cell, AND3, buf_2)
//   t_q_ns         LAT_EN at the columns to DOUT, the GBL settled (DOUT's rise or fall)
//   ugdnC_mv       UGDN with code C at the corner's temperature
//   no_codeC       (no value) code C has no terms at the corner: its reads are X
// EN_FAR is the enables delayed by t_ctrl + t_far_rise (rise) and t_far_fall
// (fall). The controller's LAT_EN (CLK & read & delayed EN_FAR) decides when the
// output latch opens; the columns see it t_lat after EN_FAR's rise, whatever
// the kit cells' Verilog delays, and it closes at CLK's fall. DOUT holds its
// word until the latch opens; t_q later it takes the new word, or goes X until
// t_data where the latch opened before the data.
`timescale 1ns / 1ps

module swakeep_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        ME,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    input  logic [1:0]  BAND,
    output logic [15:0] DOUT
);

  localparam real UGDN_MIN_MV = 120.0;  // the specification's limit

  real t_ctrl, t_dec, t_out, t_far_rise, t_far_fall, t_lat, t_q;
  real t_lbl[4];
  real ugdn_mv[4];
  bit  usable[4];

  function automatic real arg(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v))
      $fatal(1, "swakeep_model: plusarg +%s=VALUE is missing", name);
    return v;
  endfunction

  initial begin
    t_ctrl     = arg("t_ctrl_ns");
    t_dec      = arg("t_dec_ns");
    t_out      = arg("t_out_ns");
    t_far_rise = arg("t_far_rise_ns");
    t_far_fall = arg("t_far_fall_ns");
    t_lat      = arg("t_lat_ns");
    t_q        = arg("t_q_ns");
    foreach (t_lbl[c]) begin
      usable[c] = !$test$plusargs($sformatf("no_code%0d", c));
      if (usable[c]) begin
        t_lbl[c]   = arg($sformatf("t_lbl%0d_ns", c));
        ugdn_mv[c] = arg($sformatf("ugdn%0d_mv", c));
      end
    end
  end

  function automatic real t_data(input int code);
    return t_ctrl + t_dec + t_lbl[code] + t_out;
  endfunction

  function automatic real t_access(input int code);
    real t_latch;
    t_latch = t_ctrl + t_far_rise + t_lat + t_q;
    return (t_data(code) > t_latch) ? t_data(code) : t_latch;
  endfunction

  // controller
  logic        rwl_en, wwl_en, lat_en, pre_n, wen;
  logic [3:0]  a_l;
  logic [15:0] d_l;
  logic [3:1]  ken_n;
  logic        en_far = 1'b0;

  swakeep_ctrl u_ctrl (
      .CLK(CLK), .RST_N(RST_N), .ME(ME), .WE(WE), .ADDR(ADDR), .DIN(DIN),
      .BAND(BAND), .EN_FAR(en_far), .RWL_EN(rwl_en), .WWL_EN(wwl_en),
      .LAT_EN(lat_en), .PRE_N(pre_n), .WEN(wen), .A_L(a_l), .D_L(d_l),
      .KEN_N(ken_n));

  // decoder's replica row: the controller's enables move at CLK's edges
  wire en_any = rwl_en | wwl_en;
  always @(en_any)
    if (en_any === 1'b1) en_far <= #(t_ctrl + t_far_rise) 1'b1;
    else                 en_far <= #(t_far_fall) en_any;

  function automatic realtime delay_to(input realtime t);
    return (t > $realtime) ? t - $realtime : 0.0;
  endfunction

  // LAT_EN at the columns: opens t_lat after EN_FAR's rise, once the
  // controller's LAT_EN is high; closes with it
  realtime t_far_up = 0;
  logic    lat_col = 1'b0;
  int      lat_gen = 0;

  always @(posedge en_far) t_far_up = $realtime;

  task automatic open_latch(input int gen);
    #(delay_to(t_far_up + t_lat));
    if (lat_gen == gen) lat_col = 1'b1;
  endtask

  always @(lat_en) begin
    lat_gen = lat_gen + 1;
    if (lat_en === 1'b1)
      fork
        open_latch(lat_gen);
      join_none
    else
      lat_col = lat_en;
  end

  function automatic int code_of(input logic [3:1] k);
    case (k)
      3'b111:  return 0;
      3'b110:  return 1;
      3'b100:  return 2;
      3'b000:  return 3;
      default: return -1;
    endcase
  endfunction

  // array
  logic [15:0] mem[16];
  initial foreach (mem[r]) mem[r] = 'x;

  always @(posedge wwl_en)
    if ($isunknown(a_l)) foreach (mem[r]) mem[r] = 'x;
    else                 mem[a_l] = d_l;

  // read path
  realtime t_clk = 0;
  bit      read_open = 1'b0;   // from RWL_EN's rise to CLK's fall
  bit      code_moved = 1'b0;  // KEN_N moved while a read was open
  int      read_gen = 0;

  always @(posedge CLK) t_clk = $realtime;
  always @(negedge CLK) read_open = 1'b0;
  always @(ken_n) if (read_open) code_moved = 1'b1;

  task automatic read_word(input int gen, input int code, input logic [15:0] word,
                           input realtime t0);
    if (code < 0 || !usable[code] || ugdn_mv[code] < UGDN_MIN_MV) word = 'x;
    // DOUT holds until the output latch opens at the columns
    wait (lat_col === 1'b1 || !read_open || read_gen != gen);
    if (read_gen != gen) return;  // a later read has begun
    if (lat_col !== 1'b1) begin   // the latch closed before it opened
      DOUT = 'x;
      return;
    end
    #(t_q);
    if (read_gen != gen) return;
    if (code < 0 || !usable[code]) begin  // no code or no terms: X, untimed
      DOUT = 'x;
      return;
    end
    // the latch passes the precharged GBL until the data is in (a step or more)
    if (delay_to(t0 + t_data(code)) >= 0.001) begin
      DOUT = 'x;
      #(delay_to(t0 + t_data(code)));
      if (read_gen != gen) return;
    end
    // The output latch closed before the data, or the code moved under the read.
    if (lat_col !== 1'b1 || code_moved) word = 'x;
    DOUT = word;
  endtask

  initial DOUT = 'x;

  always @(posedge rwl_en) begin
    read_gen   = read_gen + 1;
    read_open  = 1'b1;
    code_moved = 1'b0;
    fork
      read_word(read_gen, code_of(ken_n), $isunknown(a_l) ? 16'hxxxx : mem[a_l], t_clk);
    join_none
  end

endmodule
