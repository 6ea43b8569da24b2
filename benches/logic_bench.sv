// logic_bench: self-checking Icarus bench of the Swakeep macro's timed model
// (rtl/swakeep_model.sv, the controller's RTL inside), the logic_bench row.
// `make logic-bench` (mk/logic.mk) runs it twice from one compile, with the
// architecture's stage budgets as the model's plusargs:
//   +part=main      every case but one; writes its counts to +carry=FILE
//   +part=ugdn_low  UGDN(code 0) under 120 mV, so reads at code 0 must be X;
//                   adds the counts in FILE and prints the totals as
//                   "failures = N" and "checks = M"
// Every failure is one line, "FAIL <time> ns: <what>". A missing plusarg or
// carry file stops the run with a non-zero exit.
//
// Each cycle is judged at its end, T_END before the next rising edge:
//   - enables: one RWL_EN pulse in a read, one WWL_EN pulse in a write, none
//     with ME low, at an edge in reset, or before the third rising edge after
//     RST_N's release (the reset synchroniser releases at the second);
//   - a read: DOUT is the bench's own word for the row, never X, or X where
//     the code in force has UGDN under 120 mV; the code in force (KEN_N at
//     RWL_EN's rise) is a thermometer code: reset's code 3 at the reads
//     before the 14th rising edge after the release, the band code from it
//     (12 equal samples: DR-19);
//   - a read in a band change (bits skewed by up to 10 cycles): the code in
//     force never weaker than both the old and the new code; never weaker
//     than the old code up to the 13th rising edge after the first bit moved
//     (the 12th for a bit moved at an edge); at least the new code from the
//     3rd edge after the last bit moved (a stronger code at once: two
//     synchroniser stages, the update at CLK's fall); the new code from the
//     14th (a weaker code after 12 equal samples);
//   - no read: DOUT holds the last read's word and does not move.
// KEN_N is also judged at each of its moves: a thermometer code, and in a band
// change never weaker than both codes.
// A reset asserted at any point of an operation's high or low phase leaves
// it whole (DR-20): a read returns its word, a write writes its word. At
// every move of RWL_EN, WWL_EN, WEN, LAT_EN, PRE_N, A_L, D_L and KEN_N: none
// inside CLK's high phase but LAT_EN's rise once EN_FAR has risen in a read
// (CLK's own edges are outside it).
`timescale 1ns / 1ps

module logic_bench;
  localparam real T        = 20.0;  // 50 MHz
  localparam real T_HOLD   = 0.5;   // inputs change at the stated hold time (README)
  localparam real T_END    = 0.1;   // a cycle is judged this long before the next edge
  localparam real UGDN_MIN = 120.0; // the specification's limit, mV
  localparam int  FIRST_OP_EDGE   = 3;   // rising edges after RST_N's release
  localparam int  FIRST_CODE_EDGE = 14;
  localparam int  STRONG_EDGES    = 3;   // rising edges after a band change settles:
  localparam int  WEAK_EDGES      = 14;  // a stronger code, a weaker code in force

  logic        CLK = 1'b0;
  logic        RST_N = 1'bx;  // driven low at 1 ps: an edge for the asynchronous reset
  logic        ME = 1'b0, WE = 1'b0;
  logic [3:0]  ADDR = 4'h0;
  logic [15:0] DIN = 16'h0000;
  logic [1:0]  BAND = 2'b01;
  wire  [15:0] DOUT;

  swakeep_model u_model (
      .CLK(CLK), .RST_N(RST_N), .ME(ME), .WE(WE), .ADDR(ADDR), .DIN(DIN),
      .BAND(BAND), .DOUT(DOUT));

  initial forever begin
    #(T / 2) CLK = 1'b1;
    #(T / 2) CLK = 1'b0;
  end

  // UGDN(code) as passed to the model: a read at a code under 120 mV is X.
  real ugdn_mv[4];
  string part, carry;
  initial begin
    foreach (ugdn_mv[c]) begin
      real v;
      if (!$value$plusargs($sformatf("ugdn%0d_mv=%%f", c), v))
        $fatal(1, "logic_bench: plusarg +ugdn%0d_mv=VALUE is missing", c);
      ugdn_mv[c] = v;
    end
    if (!$value$plusargs("part=%s", part)) $fatal(1, "logic_bench: plusarg +part= is missing");
    if (!$value$plusargs("carry=%s", carry)) $fatal(1, "logic_bench: plusarg +carry= is missing");
    if (part != "main" && part != "ugdn_low") $fatal(1, "logic_bench: unknown part %s", part);
  end

  int failures = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // the bench's own memory: X where a bit is not known (never written, or a
  // cut write's differing bits)
  logic [15:0] mem[16];
  initial foreach (mem[r]) mem[r] = 'x;

  function automatic bit word_ok(input logic [15:0] got, input logic [15:0] want);
    for (int i = 0; i < 16; i++) begin
      if (got[i] !== 1'b0 && got[i] !== 1'b1) return 0;
      if ((want[i] === 1'b0 || want[i] === 1'b1) && got[i] !== want[i]) return 0;
    end
    return 1;
  endfunction

  // band code state, kept by band_change(): rising edges after the first
  // and the last bit moved, and the last edge at which the old code must hold
  int  code_from = 1, code_to = 1;
  bit  changing = 0;
  real t_first = 0.0, t_last = 0.0;
  int  edges_first = 0, edges_after = 0, hold_edge = 0;

  // reset state
  int  rel_edges = 0;  // rising edges since RST_N's release, 0 in reset
  bit  rst_fell = 0;   // RST_N fell in this cycle

  // per-cycle observations, cleared after each judgement
  int  rwl_rises = 0, wwl_rises = 0, dout_moves = 0;
  int  code_at_read = -9;
  always @(posedge u_model.rwl_en) begin
    rwl_rises++;
    code_at_read = u_model.code_of(u_model.ken_n);
  end
  always @(posedge u_model.wwl_en) wwl_rises++;
  always @(DOUT) dout_moves++;

  // DR-4 at every move of KEN_N too, not only at the reads
  always @(u_model.ken_n) if (RST_N === 1'b1) begin
    int c;
    c = u_model.code_of(u_model.ken_n);
    check(c >= 0, $sformatf("KEN_N moved to %b, not a thermometer code", u_model.ken_n));
    if (changing)
      check(c >= min2(code_from, code_to),
            $sformatf("KEN_N moved to code %0d in the change %0d to %0d, weaker than both", c, code_from, code_to));
  end

  always @(negedge RST_N) begin
    rel_edges = 0;
    changing = 0;
    rst_fell = 1;
  end

  // DR-20: no move inside CLK's high phase (rising edges at 10 + k T: a
  // phase strictly between 0 and T/2 after the edge), but LAT_EN's late rise
  wire [27:0] mon = {u_model.rwl_en, u_model.wwl_en, u_model.wen, u_model.lat_en, u_model.pre_n,
                     u_model.a_l, u_model.d_l, u_model.ken_n};
  logic [27:0] mon_prev;
  int high_moves = 0;
  function automatic bit in_high_phase(input realtime t);
    real ph;
    ph = (t - T / 2) - T * $floor((t - T / 2) / T);
    return ph > 1.0e-6 && ph < T / 2 - 1.0e-6;
  endfunction
  function automatic string mon_name(input int i);
    if (i == 27) return "RWL_EN";
    if (i == 26) return "WWL_EN";
    if (i == 25) return "WEN";
    if (i == 24) return "LAT_EN";
    if (i == 23) return "PRE_N";
    if (i >= 19) return $sformatf("A_L[%0d]", i - 19);
    if (i >= 3)  return $sformatf("D_L[%0d]", i - 3);
    return $sformatf("KEN_N[%0d]", i + 1);
  endfunction
  always @(mon) begin
    if ($realtime > 0)
      for (int i = 0; i < 28; i++)
        if (mon[i] !== mon_prev[i]) begin
          bit ok;
          ok = !in_high_phase($realtime) ||
               (i == 24 && mon[i] === 1'b1 && u_model.rwl_en === 1'b1 && u_model.en_far === 1'b1);
          if (!ok) high_moves++;
          check(ok, $sformatf("%s moved %b -> %b inside CLK's high phase", mon_name(i), mon_prev[i], mon[i]));
        end
    mon_prev = mon;
  end

  logic [15:0] last_word;
  bit  last_known = 0;
  int  reads = 0, x_reads = 0, change_reads = 0, reset_ops = 0;

  function automatic int min2(input int a, b);
    return (a < b) ? a : b;
  endfunction

  // the checker: one pass a cycle
  bit          c_read, c_write;
  logic [3:0]  c_a;
  logic [15:0] c_d;
  int          c_rel, c_edges, c_first, c_hold, c_from, c_to;
  bit          c_changing;
  initial forever begin
    @(posedge CLK);
    if (RST_N === 1'b1) rel_edges++;
    if (changing && $realtime > t_first) edges_first++;
    if (changing && $realtime > t_last) edges_after++;
    c_read  = RST_N === 1'b1 && rel_edges >= FIRST_OP_EDGE && ME === 1'b1 && WE === 1'b0;
    c_write = RST_N === 1'b1 && rel_edges >= FIRST_OP_EDGE && ME === 1'b1 && WE === 1'b1;
    c_a = ADDR;
    c_d = DIN;
    c_rel = rel_edges;
    c_edges = edges_after;
    c_first = edges_first;
    c_hold = hold_edge;
    c_changing = changing;
    c_from = code_from;
    c_to = code_to;
    if (c_write) mem[c_a] = c_d;
    #(T - T_END);
    judge();
    rwl_rises = 0;
    wwl_rises = 0;
    dout_moves = 0;
    code_at_read = -9;
    rst_fell = 0;
  end

  task automatic judge();
    logic [15:0] want;
    string op;
    if (c_read)       op = $sformatf("read of row %0d", c_a);
    else if (c_write) op = $sformatf("write of row %0d", c_a);
    else              op = "cycle with no operation";
    if (rst_fell && (c_read || c_write)) reset_ops++;
    check(rwl_rises == (c_read ? 1 : 0) && wwl_rises == (c_write ? 1 : 0),
          $sformatf("%s: RWL_EN rose %0d times, WWL_EN %0d", op, rwl_rises, wwl_rises));
    if (!c_read) begin
      if (last_known) begin
        check(DOUT === last_word, $sformatf("DOUT %h at the end of a %s, held word %h", DOUT, op, last_word));
        check(dout_moves == 0, $sformatf("DOUT moved %0d times in a %s", dout_moves, op));
      end
      return;
    end
    reads++;
    // the code in force at the read
    if (c_rel < FIRST_CODE_EDGE)
      check(code_at_read == 3, $sformatf("%s at rising edge %0d after reset: code %0d in force, reset's code 3 expected",
                                         op, c_rel, code_at_read));
    else if (c_changing && c_edges < WEAK_EDGES) begin
      change_reads++;
      check(code_at_read >= 0 && code_at_read >= min2(c_from, c_to),
            $sformatf("%s in the change %0d to %0d: code %0d in force, weaker than both", op, c_from, c_to, code_at_read));
      if (c_first <= c_hold)
        check(code_at_read >= c_from,
              $sformatf("%s at edge %0d after the first bit of the change %0d to %0d moved: code %0d in force, weaker than the old",
                        op, c_first, c_from, c_to, code_at_read));
      if (c_edges >= STRONG_EDGES)
        check(code_at_read >= c_to,
              $sformatf("%s at edge %0d after the change %0d to %0d settled: code %0d in force, weaker than the new",
                        op, c_edges, c_from, c_to, code_at_read));
    end else
      check(code_at_read == c_to, $sformatf("%s: code %0d in force, band code %0d expected (%0d edges after its change settled)",
                                            op, code_at_read, c_to, c_edges));
    // the word
    if (code_at_read >= 0 && ugdn_mv[code_at_read] < UGDN_MIN) begin
      x_reads++;
      check(DOUT === 16'hxxxx, $sformatf("%s at code %0d (UGDN %0.1f mV): DOUT %h, X expected", op, code_at_read,
                                         ugdn_mv[code_at_read], DOUT));
      last_word = 16'hxxxx;
    end else begin
      want = mem[c_a];
      check(word_ok(DOUT, want), $sformatf("%s: DOUT %h, expected %h", op, DOUT, want));
      last_word = DOUT;
    end
    last_known = 1;
  endtask

  // stimulus
  // present the operation of the next rising edge, T_HOLD after this one
  task automatic op(input bit me, we, input logic [3:0] a, input logic [15:0] d);
    @(posedge CLK);
    #(T_HOLD);
    ME = me; WE = we; ADDR = a; DIN = d;
  endtask

  logic [15:0] lfsr = 16'hACE1;  // fixed seed
  function automatic logic [15:0] next_word();
    for (int i = 0; i < 16; i++) lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    return lfsr;
  endfunction

  function automatic logic [15:0] pattern(input int p, input int r);
    case (p)
      0: return 16'h0000;
      1: return 16'hFFFF;
      2: return r[0] ? 16'hAAAA : 16'h5555;  // checkerboard
      3: return r[0] ? 16'h5555 : 16'hAAAA;
      4: return 16'h0001 << r;              // walking one
      5: return ~(16'h0001 << r);
      6: return {4{r[3:0]}} ^ 16'h0F0F;     // the row in the data
      default: return next_word();
    endcase
  endfunction

  task automatic read_all(input bit down);
    for (int i = 0; i < 16; i++) op(1, 0, down ? 15 - i : i, 16'h0000);
  endtask

  // reads and writes of rotating rows, one write in four
  int t_row = 0, t_count = 0;
  task automatic traffic(input int n);
    repeat (n) begin
      if (t_count % 4 == 3) op(1, 1, t_row, next_word());
      else                  op(1, 0, t_row, 16'h0000);
      t_row = (t_row + 5) % 16;
      t_count++;
    end
  endtask

  // a band code change: the first bit at `phase` after a rising edge, the
  // other `skew` later (up to 10 cycles: the datasheet's largest bit skew)
  task automatic band_change(input int to, input int first, input real phase, skew);
    logic [1:0] b;
    b = to[1:0];
    @(posedge CLK);
    #(phase);
    code_from = code_to;
    code_to = to;
    t_first = $realtime;
    t_last = 1.0e18;
    edges_first = 0;
    edges_after = 0;
    // a bit moved at an edge may be taken at that edge: one edge less
    hold_edge = (phase == 0.0) ? WEAK_EDGES - 2 : WEAK_EDGES - 1;
    changing = 1;
    BAND[first] = b[first];
    #(skew);
    BAND[1 - first] = b[1 - first];
    t_last = $realtime;
    edges_after = 0;
  endtask

  int dr4_cases = 0;
  real phases[9] = '{0.0, T_HOLD, 2.0, 5.0, 9.999, 10.0, 10.4, 15.0, 19.999};
  // under a period, then 1 to 10 periods (the stated largest skew)
  real skews[16] = '{0.0, 0.002, 1.0, 9.7, 19.9, 20.0, 40.0, 60.0, 80.0, 100.0,
                     120.0, 140.0, 160.0, 180.0, 199.9, 200.0};

  // both bits at once, then traffic until the code is in force
  task automatic settle_band(input int to);
    if (code_to != to)
      fork
        traffic(WEAK_EDGES + 3);
        band_change(to, 0, T_HOLD, 0.0);
      join
  endtask

  task automatic band_case(input int from, to, first, input real phase, skew);
    settle_band(from);
    fork
      traffic(int'($ceil((phase + skew) / T)) + WEAK_EDGES + 3);
      band_change(to, first, phase, skew);
    join
  endtask

  // Reset asserted t_in after the edge of a read or write of row a, held for
  // `hold` more edges, released t_rel after an edge; writes of fresh words to
  // every row are presented all the while (none may be taken), then every row
  // is read.
  task automatic reset_case(input bit write, input logic [3:0] a, input real t_in, t_rel, input int hold);
    int k;
    op(1, write, a, next_word());
    k = a;
    fork
      begin
        @(posedge CLK);
        #(t_in) RST_N = 1'b0;
        repeat (hold) @(posedge CLK);
        #(t_rel) RST_N = 1'b1;
      end
      repeat (hold + FIRST_OP_EDGE - 1) begin
        k = (k + 3) % 16;
        op(1, 1, k, next_word());
      end
    join
    read_all(k[0]);
  endtask

  // In reset from 1 ps, at the edges at 10, 30 and 50 ns, released at 60 ns
  // (a low phase); operations presented for the edges at 30 to 90 ns (in
  // reset, and the two edges before the controller takes them) are writes
  // with ME high, or idle cycles.
  task automatic power_up(input bit me);
    fork
      begin
        repeat (3) @(posedge CLK);
        #(T / 2) RST_N = 1'b1;
      end
      repeat (2 + FIRST_OP_EDGE - 1) op(me, 1, 4'h0, 16'hDEAD);
    join
  endtask

  // sequence
  initial begin
    BAND = 2'b01;
    code_to = 1;
    #0.001 RST_N = 1'b0;
    #0.001;
    if (part == "main") run_main();
    else run_ugdn_low();
  end

  task automatic run_main();
    power_up(1);

    // every row, eight patterns: written up, read down; then read-after-write
    for (int p = 0; p < 8; p++) begin
      for (int r = 0; r < 16; r++) op(1, 1, r, pattern(p, r));
      read_all(1);
    end
    for (int r = 0; r < 16; r++) begin
      op(1, 1, r, ~pattern(6, r));
      op(1, 0, r, 16'h0000);
    end
    read_all(0);

    // ME low: would-be writes and reads; DOUT holds, nothing written
    op(1, 0, 4'h3, 16'h0000);
    op(0, 1, 4'h3, 16'h1234);
    op(0, 0, 4'h7, 16'h0000);
    op(0, 1, 4'h4, ~mem[4]);
    op(1, 0, 4'h9, 16'h0000);
    op(0, 1, 4'h9, ~mem[9]);
    op(0, 1, 4'hA, ~mem[10]);
    op(0, 0, 4'h9, 16'h0000);
    read_all(0);

    // band code changes (DR-4): every ordered pair of distinct codes, both
    // bits first, at nine phases of CLK and five skews
    for (int f = 0; f < 4; f++)
      for (int t = 0; t < 4; t++)
        if (f != t)
          for (int b = 0; b < 2; b++)
            foreach (phases[p])
              foreach (skews[s]) begin
                band_case(f, t, b, phases[p], skews[s]);
                dr4_cases++;
              end

    // reset inside a read and inside a write (DR-20): in the high phase
    // (before EN_FAR's rise, during the access, mid phase, just before CLK's
    // fall) and in the low phase (EN_FAR still high, mid, just before the
    // next edge), at each band code, released in the high and in the low phase
    for (int c = 0; c < 4; c++) begin
      real t_ins[7] = '{0.3, 2.0, 6.0, 9.9, 10.4, 15.0, 19.0};
      settle_band(c);
      foreach (t_ins[i]) begin
        reset_case(0, 4'(2 * i + c), t_ins[i], (i % 2) ? 5.0 : 15.0, 2 + i % 2);
        reset_case(1, 4'(2 * i + 1 + c), t_ins[i], (i % 2) ? 15.0 : 5.0, 2 + (i + 1) % 2);
      end
      for (int r = 0; r < 16; r++) op(1, 1, r, next_word());
      read_all(1);
    end
    traffic(8);
    op(0, 0, 4'h0, 16'h0000);
    op(0, 0, 4'h0, 16'h0000);
    @(posedge CLK);
    #(T - T_END / 2);

    $display("logic_bench main part: %0d reads (%0d in band changes), %0d band cases, %0d operations with a reset inside, %0d moves inside CLK's high phase",
             reads, change_reads, dr4_cases, reset_ops, high_moves);
    if (dr4_cases != 12 * 2 * 9 * 16 || reset_ops != 4 * 7 * 2)
      check(0, $sformatf("the main part ran %0d band cases and %0d operations with a reset inside: the sequence is not the one written",
                         dr4_cases, reset_ops));
    begin
      int fd;
      fd = $fopen(carry, "w");
      if (fd == 0) $fatal(1, "logic_bench: cannot write %s", carry);
      $fdisplay(fd, "logic_bench main %0d %0d", failures, checks);
      $fclose(fd);
    end
    $display("logic_bench main part: %0d failures in %0d checks", failures, checks);
    $finish(0);
  endtask

  // UGDN(code 0) under 120 mV (the plusargs of this part): reads at code 0
  // are X, reads at codes 1 and 2 before and after are words.
  task automatic run_ugdn_low();
    int f_main, c_main, fd, n;
    power_up(0);
    for (int r = 0; r < 16; r++) op(1, 1, r, pattern(7, r));
    read_all(0);
    fork
      traffic(WEAK_EDGES + 4);
      band_change(0, 1, 5.0, 3.0);
    join
    fork
      traffic(WEAK_EDGES + 4);
      band_change(2, 1, 5.0, 3.0);
    join
    op(0, 0, 4'h0, 16'h0000);
    op(0, 0, 4'h0, 16'h0000);
    @(posedge CLK);
    #(T - T_END / 2);
    $display("logic_bench ugdn_low part: %0d reads, %0d of them at a code with UGDN under 120 mV",
             reads, x_reads);
    if (x_reads == 0) check(0, "no read was made at a code with UGDN under 120 mV");

    fd = $fopen(carry, "r");
    if (fd == 0) $fatal(1, "logic_bench: %s is missing (the main part's counts)", carry);
    n = $fscanf(fd, "logic_bench main %d %d\n", f_main, c_main);
    if (n != 2 || f_main < 0 || c_main <= 0) $fatal(1, "logic_bench: %s is garbled", carry);
    $fclose(fd);
    $display("logic_bench ugdn_low part: %0d failures in %0d checks", failures, checks);
    $display("failures = %0d", failures + f_main);
    $display("checks = %0d", checks + c_main);
    $finish(0);
  endtask
endmodule
