// Icarus self-check of the Swakeep controller (rtl/swakeep_ctrl.sv, or the
// synthesised netlist build/ctrl/swakeep_ctrl.v with the kit's cell models).
// A design check, run by `make ctrl-test`; it is not the logic_bench row.
//
// The decoder is stood in for by EN_FAR = RWL_EN | WWL_EN delayed by 0.6 ns
// (rise) and 0.8 ns (fall): the replica wordline at the far end.
//
// Checked, with every failure printed as "FAIL time: what":
//   - reset: no enable fires while the internal reset is held (ME = 1 during
//     reset), KEN_N = 000 (code 3) from the first low phase until the band's
//     code (weaker), which comes at the 13th falling edge after RST_N's
//     release; no output unknown after the first low phase; a reset asserted
//     at several points of a read's and a write's high and low phases lets
//     that access finish (DR-20): its enables high to CLK's fall, its address
//     and data held, KEN_N unmoved; all cleared once EN_FAR has fallen.
//   - cycles: back-to-back writes to adjacent rows, then reads of both, then
//     an idle cycle, with every input changed 1 ns after the rising edge:
//     the right enables in the high phase, the latched values held through
//     the high phase and past CLK's fall until EN_FAR falls, the next values
//     only after; LAT_EN still low just after the edge, before EN_FAR rises,
//     and one LAT_EN pulse in a read, none otherwise.
//   - always: no output moves inside CLK's high phase (DR-20), but LAT_EN's
//     rise once EN_FAR has risen in a read (the edges at CLK's rise and fall
//     are outside it); the latches open only while CLK, EN_FAR and LAT_EN are low;
//     PRE_N = CLK | EN_FAR | LAT_EN; the enables only in CLK's high phase,
//     never RWL_EN and WWL_EN together; LAT_EN (the output latch, opened
//     late) high only while RWL_EN is, rising only after EN_FAR has risen in
//     that high phase, falling only at CLK's fall (or in reset); latched
//     values move only while the latches are open; KEN_N moves only at CLK's
//     fall (or in reset) and is always a thermometer code.
//   - band (DR-4, DR-19): for every ordered pair of distinct codes, both
//     orders of the two bits, skews of under one period and of 1 to 10
//     periods, and eight phases of CLK, with a read at every edge: KEN_N at
//     every read and at every move never weaker than both the old and the new
//     code; never weaker than the old code at the 13th edge after the first
//     bit moved (12 for a move at an edge); at least the new code from the 3rd
//     edge after the last bit moved; the new code itself from the 14th. The
//     cases must include sampled intermediate codes, or the check fails.
// The last line is "ctrl-test: N failures".
`timescale 1ns / 1ps

module tb_swakeep_ctrl;
  localparam real T = 20.0;  // 50 MHz
  // rising edges after BAND's last bit moved (or RST_N rose) to the first read
  // with the code in force: a stronger code, a weaker one (12 equal samples)
  localparam int STRONG_EDGES = 3;
  localparam int WEAK_EDGES   = 14;

  logic        CLK = 1'b0;
  logic        RST_N = 1'bx;  // driven low at 1 ps: an edge for the asynchronous reset
  logic        ME = 1'b0, WE = 1'b0;
  logic [3:0]  ADDR = 4'h0;
  logic [15:0] DIN = 16'h0000;
  logic [1:0]  BAND = 2'b01;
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

  // Decoder stand-in: the replica wordlines' far end.
  assign #(0.6, 0.8) EN_FAR = RWL_EN | WWL_EN;

  // Clock: rising edges at 10, 30, 50 ... ns.
  initial forever begin
    #(T / 2) CLK = 1'b1;
    #(T / 2) CLK = 1'b0;
  end

  int errors = 0;
  task automatic fail(input string what);
    errors++;
    $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  function automatic int code_of(input logic [3:1] k);
    case (k)
      3'b111:  return 0;
      3'b110:  return 1;
      3'b100:  return 2;
      3'b000:  return 3;
      default: return -1;
    endcase
  endfunction

  // monitors
  real t_fall = -1.0;
  real t_rst_s_rise = 1.0e9;
  bit  settled = 0;       // past the first low phase: no output may be unknown
  int  band_floor = -1;   // the weakest code allowed now (-1: not checked)

  real t_rise = -1.0, t_far_rise = -1.0;
  int  lat_rises = 0;     // LAT_EN's rises since CLK's last rise
  always @(negedge CLK) t_fall = $realtime;
  always @(posedge CLK) begin
    t_rise = $realtime;
    lat_rises = 0;
  end
  always @(posedge EN_FAR) t_far_rise = $realtime;
  always @(posedge dut.rst_s) t_rst_s_rise = $realtime;
  always @(negedge dut.rst_s) t_rst_s_rise = 1.0e9;

  always @(CLK or EN_FAR or LAT_EN or dut.latch_g) #0.001
    if (dut.latch_g === 1'b1 && (CLK !== 1'b0 || EN_FAR !== 1'b0 || LAT_EN !== 1'b0))
      fail("input latches open while CLK, EN_FAR or LAT_EN is high");

  always @(CLK or EN_FAR or LAT_EN or PRE_N) #0.001
    if (settled && PRE_N !== (CLK | EN_FAR | LAT_EN))
      fail($sformatf("PRE_N = %b with CLK %b EN_FAR %b LAT_EN %b", PRE_N, CLK, EN_FAR, LAT_EN));

  always @(CLK or RWL_EN or WWL_EN or LAT_EN) #0.001 begin
    if ((RWL_EN === 1'b1 || WWL_EN === 1'b1 || LAT_EN === 1'b1) && CLK !== 1'b1)
      fail("an enable is high outside CLK's high phase");
    if (RWL_EN === 1'b1 && WWL_EN === 1'b1)
      fail("RWL_EN and WWL_EN high together");
    if (LAT_EN === 1'b1 && RWL_EN !== 1'b1)
      fail("LAT_EN high outside RWL_EN's high phase");
  end

  // The output latch opens late: after EN_FAR has risen in this high phase.
  always @(posedge LAT_EN) begin
    lat_rises++;
    #0.001 if (EN_FAR !== 1'b1 || t_far_rise < t_rise)
      fail("LAT_EN rose before EN_FAR rose in this high phase");
  end

  // It closes with CLK (or at a reset).
  always @(negedge LAT_EN)
    if (dut.rst_s === 1'b1 && ($realtime - t_fall) > 0.01)
      fail("LAT_EN fell away from CLK's fall");

  // (LAT_EN may still rise in the high phase in which reset falls: that read
  // finishes; it is high only while RWL_EN is, checked above.)
  always @(posedge RWL_EN or posedge WWL_EN)
    if (dut.rst_s !== 1'b1 || $realtime <= t_rst_s_rise)
      fail("a wordline enable fired in reset or in the cycle of reset's release");

  always @(A_L or D_L or dut.we_l or WEN)
    if (settled && dut.latch_g !== 1'b1)
      fail($sformatf("a latched value moved while the latches were closed: A_L %h D_L %h WEN %b", A_L, D_L, WEN));

  // No output moves inside CLK's high phase (DR-20): rising edges at
  // 10 + k T, so a time whose phase after the edge is strictly between 0 and
  // T/2 is inside it. LAT_EN's rise once EN_FAR has risen in a read is the
  // one designed move there.
  function automatic bit in_high_phase(input realtime t);
    real ph;
    ph = (t - 10.0) - T * $floor((t - 10.0) / T);
    return ph > 1.0e-6 && ph < T / 2 - 1.0e-6;
  endfunction

  wire [27:0] mon = {RWL_EN, WWL_EN, WEN, LAT_EN, PRE_N, A_L, D_L, KEN_N};
  logic [27:0] mon_prev;
  int high_moves = 0;
  always @(mon) begin
    if (settled && in_high_phase($realtime))
      for (int i = 0; i < 28; i++)
        if (mon[i] !== mon_prev[i] &&
            !(i == 24 && mon[i] === 1'b1 && RWL_EN === 1'b1 && EN_FAR === 1'b1)) begin
          high_moves++;
          fail($sformatf("output bit %0d of {RWL_EN WWL_EN WEN LAT_EN PRE_N A_L D_L KEN_N} moved %b -> %b inside CLK's high phase",
                         i, mon_prev[i], mon[i]));
        end
    mon_prev = mon;
  end

  always @(KEN_N) begin
    if (RST_N === 1'b1 && dut.rst_s === 1'b1 && ($realtime - t_fall) > 0.01)
      fail($sformatf("KEN_N moved to %b away from CLK's fall", KEN_N));
    if (settled && code_of(KEN_N) < 0)
      fail($sformatf("KEN_N = %b is not a thermometer code", KEN_N));
  end

  always @(KEN_N or band_floor)
    if (band_floor >= 0 && code_of(KEN_N) < band_floor)
      fail($sformatf("KEN_N code %0d weaker than both old and new codes (floor %0d)",
                     code_of(KEN_N), band_floor));

  // band case state, set by band_case(): rising edges after the first and the
  // last bit moved (-1 before the last has moved)
  int  c_old = 0, c_new = 0, e_first = 0, e_last = -1, hold_edges = 13;
  real t_first = 1.0e18, t_last = 1.0e18;
  int  case_reads = 0;
  always @(posedge CLK) if (band_floor >= 0) begin
    if ($realtime > t_first) e_first++;
    if ($realtime > t_last) e_last++;
  end

  // the code in force at every read of a band case
  always @(posedge RWL_EN) if (band_floor >= 0) #0.001 begin
    int c;
    c = code_of(KEN_N);
    case_reads++;
    if (c < band_floor)
      fail($sformatf("read in %0d -> %0d: code %0d in force, weaker than both", c_old, c_new, c));
    if (e_first <= hold_edges && c < c_old)
      fail($sformatf("read at edge %0d after the first bit of %0d -> %0d: code %0d in force, weaker than the old",
                     e_first, c_old, c_new, c));
    if (e_last >= STRONG_EDGES && c < c_new)
      fail($sformatf("read at edge %0d after the last bit of %0d -> %0d: code %0d in force, weaker than the new",
                     e_last, c_old, c_new, c));
    if (e_last >= WEAK_EDGES && c != c_new)
      fail($sformatf("read at edge %0d after the last bit of %0d -> %0d: code %0d in force, not the new",
                     e_last, c_old, c_new, c));
  end

  always @(posedge CLK) #1
    // (reduction XOR: Icarus' $isunknown misreads a concatenation of nets)
    if (settled && (^{RWL_EN, WWL_EN, LAT_EN, PRE_N, WEN, A_L, D_L, KEN_N}) === 1'bx)
      fail($sformatf("an output is unknown: RWL_EN %b WWL_EN %b LAT_EN %b PRE_N %b WEN %b A_L %h D_L %h KEN_N %b",
                     RWL_EN, WWL_EN, LAT_EN, PRE_N, WEN, A_L, D_L, KEN_N));

  // the cycles
  // Present the next operation 1 ns after a rising edge.
  task automatic present(input logic me, we, input logic [3:0] a, input logic [15:0] d);
    ME = me; WE = we; ADDR = a; DIN = d;
  endtask

  // One operation: inputs already presented before the rising edge; checks
  // through the high phase and the falling-edge handshake, with the next
  // operation presented 1 ns after the edge.
  task automatic cycle(input logic me, we, input logic [3:0] a, input logic [15:0] d,
                       input logic nme, nwe, input logic [3:0] na, input logic [15:0] nd);
    @(posedge CLK);
    #0.3;  // EN_FAR not risen yet: the output latch still closed
    if (RWL_EN !== (me & ~we) || LAT_EN !== 1'b0 || WWL_EN !== (me & we))
      fail($sformatf("enables RWL %b WWL %b LAT %b before EN_FAR's rise for ME %b WE %b",
                     RWL_EN, WWL_EN, LAT_EN, me, we));
    #0.7 present(nme, nwe, na, nd);
    #4;  // mid high phase, EN_FAR risen
    if (EN_FAR !== me) fail($sformatf("EN_FAR = %b mid high phase for ME %b", EN_FAR, me));
    if (RWL_EN !== (me & ~we) || LAT_EN !== (me & ~we) || WWL_EN !== (me & we))
      fail($sformatf("enables RWL %b WWL %b LAT %b for ME %b WE %b", RWL_EN, WWL_EN, LAT_EN, me, we));
    if (A_L !== a) fail($sformatf("A_L = %h, expected %h", A_L, a));
    if (WEN !== (me & we)) fail($sformatf("WEN = %b in the high phase", WEN));
    if (we && D_L !== d) fail($sformatf("D_L = %h, expected %h", D_L, d));
    @(negedge CLK);
    if (lat_rises != (me & ~we))
      fail($sformatf("LAT_EN rose %0d times in the high phase for ME %b WE %b", lat_rises, me, we));
    #0.5;  // CLK low, EN_FAR still high after an access: latches closed
    if (me) begin
      if (EN_FAR !== 1'b1) fail("EN_FAR low 0.5 ns after CLK's fall");
      if (A_L !== a) fail("A_L moved before EN_FAR fell");
      if (WEN !== (me & we)) fail("WEN moved before EN_FAR fell");
      if (PRE_N !== 1'b1) fail("PRE_N fell before EN_FAR fell");
    end
    #1.5;  // EN_FAR has fallen: latches open, precharge on
    if (A_L !== na) fail($sformatf("A_L = %h after the handshake, expected %h", A_L, na));
    // the data latches follow DIN only ahead of a write (their gate is latch_g & WE)
    if (nwe && D_L !== nd) fail($sformatf("D_L = %h after the handshake, expected %h", D_L, nd));
    if (WEN !== (nme & nwe)) fail("WEN did not follow after the handshake");
    if (PRE_N !== 1'b0) fail("PRE_N high after the handshake");
  endtask

  // band cases
  int cases = 0, intermediates = 0;
  logic [1:0] b_old, b_new;
  bit in_case = 0;

  always @(posedge CLK)
    if (in_case && BAND !== b_old && BAND !== b_new) intermediates++;

  task automatic band_case(input int old_c, new_c, first, input real skew, phase);
    in_case = 0;
    band_floor = -1;
    BAND = old_c[1:0];
    repeat (WEAK_EDGES + 1) @(negedge CLK);
    #1 if (code_of(KEN_N) != old_c)
      fail($sformatf("code %0d not in force before the case (KEN_N %b)", old_c, KEN_N));
    b_old = old_c[1:0];
    b_new = new_c[1:0];
    c_old = old_c;
    c_new = new_c;
    e_first = 0;
    e_last = -1;
    t_last = 1.0e18;
    @(posedge CLK);
    #(phase);
    // a bit moved at an edge may be taken at that edge: one edge less
    hold_edges = (phase == 0.0) ? WEAK_EDGES - 2 : WEAK_EDGES - 1;
    t_first = $realtime;
    band_floor = (old_c < new_c) ? old_c : new_c;
    in_case = 1;
    if (first == 0) begin
      BAND[0] = new_c[0]; #(skew); BAND[1] = new_c[1];
    end else begin
      BAND[1] = new_c[1]; #(skew); BAND[0] = new_c[0];
    end
    t_last = $realtime;
    e_last = 0;
    repeat (WEAK_EDGES + 1) @(negedge CLK);
    #1 if (code_of(KEN_N) != new_c)
      fail($sformatf("code %0d -> %0d (bit %0d first, skew %0.3f, phase %0.3f): code %0d in force",
                     old_c, new_c, first, skew, phase, code_of(KEN_N)));
    in_case = 0;
    band_floor = -1;
    t_first = 1.0e18;
    t_last = 1.0e18;
    cases++;
  endtask

  // under one period, then 1 to 10 periods (the stated largest skew)
  real skews[14] = '{0.002, 3.0, 10.0, 19.5, 20.0, 40.0, 60.0, 80.0, 100.0, 120.0, 140.0, 160.0, 180.0, 200.0};
  real phases[8] = '{0.001, 0.5, 5.0, 9.999, 10.0, 10.001, 15.0, 19.999};

  // A reset at t_in after the edge of a read (we = 0) or write of row a: the
  // access finishes whole (DR-20). Reset held two edges, released in a low
  // phase; the first access after it at the third rising edge.
  task automatic reset_case(input logic we, input logic [3:0] a, input logic [15:0] d, input real t_in);
    logic [2:0] k0;
    @(posedge CLK);
    #1 present(1, we, a, d);
    @(posedge CLK);
    #0.2 present(1, ~we, ~a, ~d);
    #(t_in - 0.2);
    k0 = KEN_N;
    RST_N = 1'b0;
    if (t_in < T / 2) begin
      #(T / 2 - t_in - 0.01);  // just before CLK's fall
      if (we ? (WWL_EN !== 1'b1 || WEN !== 1'b1) : RWL_EN !== 1'b1)
        fail($sformatf("reset at %0.2f ns cut the %s's enables (RWL_EN %b WWL_EN %b WEN %b)",
                       t_in, we ? "write" : "read", RWL_EN, WWL_EN, WEN));
      if (!we && LAT_EN !== 1'b1) fail($sformatf("reset at %0.2f ns: the read's LAT_EN not high", t_in));
      if (A_L !== a || (we && D_L !== d) || KEN_N !== k0)
        fail($sformatf("reset at %0.2f ns moved A_L %h D_L %h or KEN_N %b inside the access", t_in, A_L, D_L, KEN_N));
      #0.02;
    end
    // once EN_FAR has fallen: cleared
    @(negedge EN_FAR or posedge CLK);
    #0.5;
    if (CLK === 1'b0 && (KEN_N !== 3'b000 || A_L !== 4'h0 || D_L !== 16'h0000 || WEN !== 1'b0 || dut.me_l !== 1'b0))
      fail($sformatf("reset at %0.2f ns: not cleared after EN_FAR fell (KEN_N %b A_L %h D_L %h WEN %b)",
                     t_in, KEN_N, A_L, D_L, WEN));
    repeat (2) @(posedge CLK);
    #5;
    if ({RWL_EN, WWL_EN, WEN} !== 3'b000) fail("an enable is high in reset");
    #8 RST_N = 1'b1;  // in the low phase
    repeat (2) @(posedge CLK);
    #5 if ({RWL_EN, WWL_EN} !== 2'b00) fail("an access at the second edge after reset's release");
    @(posedge CLK);
    #5 if (RWL_EN !== we || WWL_EN !== ~we) fail("no access at the third edge after reset's release");
    present(0, 0, 4'h0, 16'h0000);
  endtask

  // sequence
  int falls_after_release;
  initial begin
    // Reset with a read asked for: nothing may fire.
    present(1, 0, 4'h3, 16'h0000);
    BAND = 2'b01;
    #0.001 RST_N = 1'b0;
    #2 if (KEN_N !== 3'b000) fail($sformatf("KEN_N = %b in reset's first low phase, expected 000", KEN_N));
    #(3 * T - 7.001);          // 55 ns: in the low phase
    settled = 1;
    if (KEN_N !== 3'b000) fail($sformatf("KEN_N = %b in reset, expected 000", KEN_N));
    if ({RWL_EN, WWL_EN, LAT_EN, WEN} !== 4'b0000) fail("an enable is high in reset");
    #10 RST_N = 1'b1;          // 65 ns: released in the low phase
    falls_after_release = 0;
    while (code_of(KEN_N) != 1 && falls_after_release < 2 * WEAK_EDGES) begin
      @(negedge CLK);
      falls_after_release++;
      #0.001;
      if (code_of(KEN_N) != 1 && KEN_N !== 3'b000)
        fail($sformatf("KEN_N = %b before the band's code", KEN_N));
    end
    $display("band's code in force at falling edge %0d after RST_N's release", falls_after_release);
    if (falls_after_release != WEAK_EDGES - 1)
      fail($sformatf("band's code in force at falling edge %0d, designed for %0d", falls_after_release, WEAK_EDGES - 1));

    // Back-to-back writes to adjacent rows (DR-1), reads of both, idle.
    present(1, 1, 4'hF, 16'h5555);
    cycle(1, 1, 4'hF, 16'h5555, 1, 1, 4'hE, 16'hAAAA);
    cycle(1, 1, 4'hE, 16'hAAAA, 1, 0, 4'hF, 16'h1234);
    cycle(1, 0, 4'hF, 16'h1234, 1, 0, 4'hE, 16'hFFFF);
    cycle(1, 0, 4'hE, 16'hFFFF, 0, 1, 4'h0, 16'h0000);
    cycle(0, 1, 4'h0, 16'h0000, 1, 1, 4'h1, 16'hC3C3);
    cycle(1, 1, 4'h1, 16'hC3C3, 0, 0, 4'h0, 16'h0000);

    // Band cases (DR-4, DR-19), a read at every edge.
    present(1, 0, 4'h5, 16'h0000);
    for (int o = 0; o < 4; o++)
      for (int n = 0; n < 4; n++)
        if (o != n)
          for (int f = 0; f < 2; f++)
            foreach (skews[s])
              foreach (phases[p])
                band_case(o, n, f, skews[s], phases[p]);
    $display("band cases: %0d, reads in them: %0d, intermediate codes sampled: %0d", cases, case_reads, intermediates);
    if (intermediates == 0) fail("no band case sampled an intermediate code");
    if (cases != 12 * 2 * 14 * 8 || case_reads < cases * 15) fail("the band cases are not the ones written");

    // Reset inside a read and a write (DR-20), in the high phase (before
    // EN_FAR's rise, mid, just before the fall) and the low phase (EN_FAR
    // still high, mid, just before the next edge), with the band at code 1.
    BAND = 2'b01;
    repeat (WEAK_EDGES + 1) @(negedge CLK);
    present(0, 0, 4'h0, 16'h0000);
    begin
      real t_ins[6] = '{0.3, 5.0, 9.9, 10.4, 15.0, 19.0};
      foreach (t_ins[i]) begin
        reset_case(0, 4'h6, 16'h0000, t_ins[i]);
        reset_case(1, 4'h9, 16'hA5C3, t_ins[i]);
        repeat (WEAK_EDGES) @(posedge CLK);
      end
    end
    $display("inside CLK's high phase: %0d output moves", high_moves);

    $display("ctrl-test: %0d failures", errors);
    $finish;
  end
endmodule
