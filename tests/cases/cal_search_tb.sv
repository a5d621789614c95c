// ==================================================================================================
// cal_search_tb.sv : self-checking Icarus bench of the search logic
// ==================================================================================================
// The detector model lies "settled" for the first NLIE cycles after every rise of rep_en (the replica
// and its CMFB still starting) and for the first two cycles after a code change, so a vote taken in
// the wait or early in a code ends the search on a wrong code and fails a check.

`timescale 1ns / 1ps

module cal_search_tb;

  localparam real T = 20.0;
  localparam int  NW = 12;        // the logic's wait after a rise of rep_en (cal_search NWAIT)
  localparam int  NLIE = 8;       // cycles after a rise of rep_en in which the detector model lies

  logic       clk = 1'b0;
  logic       rst_n;             // unknown at power-up; driven low at time 0 (a falling edge)
  logic       cal_start = 1'b0;
  logic       force_en = 1'b0;
  logic [3:0] force_code = 4'd0;
  logic       settled = 1'b0;
  wire  [3:0] code;
  wire        rep_en, done, fail, settled_o;

  cal_search dut (
      .clk(clk), .rst_n(rst_n), .cal_start(cal_start), .force_en(force_en),
      .force_code(force_code), .settled(settled), .code(code), .rep_en(rep_en),
      .done(done), .fail(fail), .settled_o(settled_o)
  );

  initial begin
    #(T / 2);
    forever #(T / 2) clk = ~clk;
  end

  int npass = 0, nfail = 0, nunknown = 0, nreset_unknown = 0;
  bit checking_x = 1'b0;


  // ---- detector model
  int thr = 16;        // first settled code (16: never)
  bit lie = 1'b1;      // report "settled" while the replica is not yet running, and early in a code
  int age = 0;         // rising edges since the code last changed (0 in the code's first cycle)
  int rage = 0;        // rising edges since rep_en last rose (or reset was released)
  bit rep_prev = 1'b1;
  logic [3:0] code_prev = 4'd0;
  bit restart = 1'b0, force_prev = 1'b0;

  // the change edge: a new code, a sampled cal_start, force entered or left; reset release counts
  // as the edge before the first rising edge
  always @(posedge clk) begin
    restart = cal_start || (force_en != force_prev);
    force_prev = force_en;
    #0.5;
    if (restart || code !== code_prev) age = 0;
    else if (age < 100) age = age + 1;
    if (rep_en && !rep_prev) rage = 0;
    else if (rage < 100) rage = rage + 1;
    rep_prev = rep_en;
    code_prev = code;
  end
  always @(posedge rst_n) begin
    age = 0;
    rage = 0;
    code_prev = code;
  end

  // DSTB: the strobe at the falling clk, held until the next strobe
  always @(negedge clk)
    settled <= (lie && (age < 2 || rage < NLIE)) ? 1'b1 : (int'(code) >= thr);

  // ---- X/Z on the outputs after the first reset, on both edges (a reduction XOR is x when any bit
  // is x or z; Icarus 13's $isunknown on a concatenation reports known values as unknown)
  always @(clk) begin
    if (checking_x) begin
      #1;
      if ((^{code, rep_en, done, fail, settled_o}) === 1'bx) begin
        nunknown++;
        $display("FAIL %0t: unknown output %b", $time, {code, rep_en, done, fail, settled_o});
      end
    end
  end

  // ---- helpers
  int edges = 0;  // rising edges since the last reset release or cal_start sample
  always @(posedge clk) edges <= (cal_start ? 0 : edges + 1);

  `include "logic_tb_tasks.svh"

  // wait for done (or a limit of rising edges); returns the edge count
  task automatic wait_done(input int limit, output int n);
    n = 0;
    while (!done && n < limit) begin
      @(posedge clk);
      #2;
      n = edges;
    end
  endtask

  // run a search from reset release; check every edge's code, rep_en, done
  task automatic search_from_reset(input int t, input string tag);
    int n, expect_edges;
    bit seq_ok, rep_ok;
    thr = t;
    reset_release();
    expect_edges = NW + ((t > 15) ? 48 : 3 * (t + 1));
    seq_ok = 1'b1;
    rep_ok = 1'b1;
    n = 0;
    while (!done && n < 70) begin
      @(posedge clk);
      #2;
      n = edges;
      if (!done) begin
        if (int'(code) != ((n <= NW) ? 0 : (n - NW) / 3)) seq_ok = 1'b0;
        if (!rep_en) rep_ok = 1'b0;
      end
    end
    check(seq_ok, $sformatf("%s: code steps up one every three cycles", tag));
    check(rep_ok, $sformatf("%s: rep_en high until done", tag));
    check(n == expect_edges, $sformatf("%s: done on edge %0d, expected %0d", tag, n, expect_edges));
    check(n <= 60, $sformatf("%s: done within 60 cycles (%0d)", tag, n));
    check(int'(code) == ((t > 15) ? 15 : t), $sformatf("%s: code %0d at done", tag, code));
    check(fail == (t > 15), $sformatf("%s: fail flag", tag));
    check(!rep_en, $sformatf("%s: rep_en low after done", tag));
    repeat (5) @(posedge clk);
    #2;
    check(done && !rep_en && int'(code) == ((t > 15) ? 15 : t), $sformatf("%s: done state holds", tag));
  endtask

  // sample cal_start on one edge; returns after that edge
  task automatic pulse_cal_start();
    @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
  endtask

  // ---- reference model, written from the specification (compared in the random section)
  int r_code, r_cycles, r_out, r_wait;
  bit r_done, r_fail, r_rep, r_seto, r_forced, r_restart, r_waiting;
  bit ref_on = 1'b0;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r_code = 0; r_cycles = 0; r_done = 0; r_fail = 0; r_out = 0; r_rep = 1; r_seto = 0;
      r_forced = 0; r_wait = 0;
    end else begin
      r_restart = 0;
      r_waiting = (r_wait < NW);
      if (cal_start) begin
        r_code = 0; r_cycles = 0; r_done = 0; r_fail = 0; r_restart = 1;
      end else if (force_en) begin
        r_cycles = 0;
        r_restart = !r_forced;            // entering force mode
      end else if (r_forced) begin
        if (!r_done) begin r_code = 0; r_cycles = 0; r_restart = 1; end
      end else if (!r_done && !r_waiting) begin
        r_cycles = r_cycles + 1;
        if (r_cycles == 3) begin
          r_cycles = 0;
          if (settled) r_done = 1;
          else if (r_code == 15) begin r_done = 1; r_fail = 1; end
          else r_code = r_code + 1;
        end
      end
      if (r_restart || (r_waiting && r_rep)) r_seto = 0;
      else if (r_rep) r_seto = settled;
      r_wait = r_restart ? 0 : (r_waiting ? r_wait + 1 : r_wait);
      r_out = force_en ? int'(force_code) : r_code;
      r_rep = force_en || !r_done;
      r_forced = force_en;
    end
  end

  int n, k, c, ncmp, nmis, cal_code;

  initial begin
    $timeformat(-9, 2, " ns", 0);
    // ---- reset: outputs defined by the asynchronous reset alone, before any clock edge
    rst_n = 1'b0;
    #1;
    nreset_unknown = $countbits({code, rep_en, done, fail, settled_o}, 'x, 'z);
    check(nreset_unknown == 0, "reset: no unknown output before the first clock edge");
    check(code == 0 && rep_en && !done && !fail && !settled_o, "reset: code 0, rep_en 1, done 0, fail 0");
    checking_x = 1'b1;

    // ---- settle at each code
    for (c = 0; c < 16; c++) search_from_reset(c, $sformatf("settle at %0d", c));

    // ---- never settles
    search_from_reset(16, "never settles");

    // ---- the lie model catches an early vote: with truth never, a logic voting early stops at 0
    // (covered above); without the lie, the same results
    lie = 1'b0;
    search_from_reset(4, "settle at 4, honest detector");
    lie = 1'b1;

    // ---- cal_start after done
    search_from_reset(5, "restart base");
    thr = 9;
    pulse_cal_start();
    #2;
    check(code == 0 && rep_en && !done && !fail, "cal_start after done: code 0, rep_en 1, done 0");
    wait_done(80, n);
    check(n == NW + 30 && code == 9 && !fail && !rep_en, $sformatf("cal_start after done: done on edge %0d code %0d", n, code));

    // ---- cal_start mid-search
    thr = 10;
    reset_release();
    repeat (7) @(posedge clk);
    thr = 3;
    pulse_cal_start();
    #2;
    check(code == 0 && rep_en && !done, "cal_start mid-search: code 0, rep_en 1");
    wait_done(80, n);
    check(n == NW + 12 && code == 3 && !fail, $sformatf("cal_start mid-search: done on edge %0d code %0d", n, code));

    // ---- cal_start after fail clears fail
    search_from_reset(16, "fail base");
    thr = 2;
    pulse_cal_start();
    #2;
    check(!fail && !done && rep_en && code == 0, "cal_start after fail: fail cleared");
    wait_done(80, n);
    check(n == NW + 9 && code == 2 && !fail, $sformatf("cal_start after fail: done on edge %0d code %0d", n, code));

    // ---- force after done: enter (rep_en rises: the wait runs, the flag reads 0 though the detector
    // model lies "settled"), read the flag, leave (rep_en low again, R14)
    search_from_reset(7, "force base");
    @(negedge clk);
    force_en = 1'b1;
    force_code = 4'd12;
    @(posedge clk);
    #2;
    check(code == 12 && rep_en && done, "force 12: code 12, rep_en 1 after one edge");
    k = 0;
    repeat (NW) begin
      @(posedge clk);
      #2;
      if (settled_o) k++;
    end
    check(k == 0, "force entered after done: settled_o held low through the wait (R29)");
    repeat (2) @(posedge clk);
    #2;
    check(settled_o, "force 12: settled_o high after the wait");
    @(negedge clk);
    force_code = 4'd3;
    repeat (4) @(posedge clk);
    #2;
    check(code == 3 && !settled_o, "force 3: settled_o low on the third edge after the change");
    @(negedge clk);
    force_en = 1'b0;
    @(posedge clk);
    #2;
    check(code == 7 && !rep_en && done && !fail, "force off: code 7, rep_en 0, done 1");
    k = 0;
    repeat (10) begin
      @(posedge clk);
      #2;
      if (rep_en || code != 7 || !done) k++;
    end
    check(k == 0, "force off: done state holds");

    // ---- force from reset, stepping 0..15 after the wait (the cal bench's forced sweep), then leave
    thr = 6;
    force_en = 1'b1;
    force_code = 4'd0;
    reset_release();
    repeat (NW + 2) @(posedge clk);
    k = 0;
    for (c = 0; c < 16; c++) begin
      @(negedge clk);
      force_code = c[3:0];
      repeat (4) @(posedge clk);   // code on the first edge, the vote on the third edge after it
      #2;
      if (code != c[3:0] || !rep_en || done || settled_o != (c >= thr)) begin
        k++;
        $display("  forced %0d: code %0d rep_en %b settled_o %b", c, code, rep_en, settled_o);
      end
    end
    check(k == 0, "force from reset: code follows, rep_en 1, settled_o = (code >= 6) at every code");
    @(negedge clk);
    force_en = 1'b0;
    edges = 0;
    @(posedge clk);
    #2;
    check(code == 0 && rep_en && !done, "force off before done: the search starts again at code 0");
    wait_done(80, n);
    check(n == NW + 22 && code == 6 && !rep_en,
          $sformatf("force off before done: done on edge %0d (expected %0d) code %0d", n, NW + 22, code));

    // ---- force mid-search, then leave: the search starts again from code 0 with its wait (R29)
    thr = 8;
    reset_release();
    repeat (NW + 13) @(posedge clk);    // code 4, first cycle
    @(negedge clk);
    force_en = 1'b1;
    force_code = 4'd14;
    repeat (5) @(posedge clk);
    @(negedge clk);
    force_en = 1'b0;
    edges = 0;
    @(posedge clk);
    #2;
    check(code == 0 && rep_en && !done, "force mid-search off: back to code 0");
    wait_done(80, n);
    check(n == NW + 28 && code == 8 && !fail,
          $sformatf("force mid-search: done on edge %0d (expected %0d) code %0d", n, NW + 28, code));

    // ---- asynchronous reset mid-search
    thr = 12;
    reset_release();
    repeat (20) @(posedge clk);
    #3;
    rst_n = 1'b0;
    #1;
    check(code == 0 && rep_en && !done && !fail && !settled_o, "async reset mid-search: reset state at once");
    #(T / 4);
    rst_n = 1'b1;

    // ---- random run against the reference model
    ref_on = 1'b1;
    reset_release();
    ncmp = 0;
    nmis = 0;
    for (k = 0; k < 4000; k++) begin
      @(negedge clk);
      #1;
      ncmp++;
      if (code !== r_out[3:0] || rep_en !== r_rep || done !== r_done || fail !== r_fail ||
          settled_o !== r_seto) begin
        nmis++;
        if (nmis < 5)
          $display("  mismatch %0t: dut %0d%b%b%b%b ref %0d%b%b%b%b", $time, code, rep_en, done,
                   fail, settled_o, r_out, r_rep, r_done, r_fail, r_seto);
      end
      #2;
      cal_start = ($urandom % 60 == 0);
      if ($urandom % 40 == 0) force_en = ~force_en;
      if ($urandom % 5 == 0) force_code = $urandom;
      if ($urandom % 100 == 0) thr = $urandom % 18;
      lie = ($urandom % 2);
      if ($urandom % 1500 == 0) begin
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
      end
    end
    check(nmis == 0, $sformatf("random: %0d of %0d edges differ from the reference model", nmis, ncmp));

    check(nunknown == 0, $sformatf("no unknown output on any edge after reset (%0d seen)", nunknown));
    $display("failures = %0d", nfail);
    $display("reset_unknown = %0d", nreset_unknown);
    $display("%0d passed, %0d failed", npass, nfail);
    if (nfail != 0) $fatal(1, "cal_search_tb failed");
    $finish;
  end

endmodule
