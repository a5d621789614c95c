// ==================================================================================================
// cal_search_model_tb.sv : search logic against the stage model's flag
// ==================================================================================================
// The detector is the model's flag at the code on the pins and the die temperature, presented with
// the detector's timing: decided 0.6 ns after DSTB (3T/4 + 0.9 ns after the CLK rise), held to the
// next decision, cleared while rep_en is low. Two hazards of the replica are played as spurious
// passes: the first NSTART decisions after a rise of rep_en (replica and CMFB still starting) and the
// first two decisions of every code (bias lines still moving). A logic that votes on either stops
// at a wrong code or on a wrong cycle.
//
// Plusargs: +model_params=FILE (read by the model), +temp0=C +temp1=C ... (two or more).

`timescale 1ns / 1ps

module cal_search_model_tb;

  localparam real T      = 20.0;
  localparam real T_DEC  = 0.75 * T + 0.9 + 0.6;   // decision after the CLK rise
  localparam int  NW     = 12;                     // cal_search NWAIT
  localparam int  NSTART = 8;                      // spurious decisions after a rise of rep_en
  localparam int  NCODE  = 2;                      // spurious decisions after a code change

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_start = 1'b0;
  logic       force_en = 1'b0;
  logic [3:0] force_code = 4'd0;
  logic       settled = 1'b0;
  wire  [3:0] code;
  wire        rep_en, done, fail, settled_o;

  rubringamp_model model ();

  cal_search dut (
      .clk(clk), .rst_n(rst_n), .cal_start(cal_start), .force_en(force_en),
      .force_code(force_code), .settled(settled), .code(code), .rep_en(rep_en),
      .done(done), .fail(fail), .settled_o(settled_o)
  );

  // ---- clock: rises at k T ------------------------------------------------------------------------
  always begin
    #(T / 2) clk = 1'b0;
    #(T / 2) clk = 1'b1;
  end

  // ---- checks -------------------------------------------------------------------------------------
  int npass = 0, nfail = 0;


  // ---- detector ------------------------------------------------------------------------------------
  real temp_c = 27.0;
  int  since_rep = 100;         // decisions since rep_en rose
  int  since_code = 100;        // decisions since the code changed
  logic [3:0] code_seen = 4'd0;
  bit  rep_seen = 1'b0;
  int  decisions = 0, spurious = 0;

  always @(posedge clk) begin : decide
    logic [3:0] amp_code;
    #1;
    amp_code = code;
    if (rep_en && !rep_seen) since_rep = 0;
    if (amp_code !== code_seen) since_code = 0;
    rep_seen = rep_en;
    code_seen = amp_code;
    #(T_DEC - 1.0);
    if (rep_en) begin
      decisions++;
      if (since_rep < NSTART || since_code < NCODE) begin
        settled = 1'b1;
        spurious++;
      end else begin
        settled = model.flag(int'(amp_code), temp_c) ? 1'b1 : 1'b0;
      end
      if (since_rep < 100) since_rep++;
      if (since_code < 100) since_code++;
    end
  end

  // the clear while rep_en is low
  always @(negedge rep_en) #0.3 settled = 1'b0;

  // ---- expected outcome from the model ------------------------------------------------------------
  function automatic int first_pass(input real t);
    for (int c = 0; c < 16; c++) if (model.flag(c, t)) return c;
    return 16;
  endfunction

  function automatic int expect_code(input real t);
    return (first_pass(t) > 15) ? 15 : first_pass(t);
  endfunction

  // rising edges from a (re)start of the search to done: the wait, then three a code
  function automatic int expect_edges(input real t);
    return NW + 3 * (expect_code(t) + 1);
  endfunction

  // ---- sequences ----------------------------------------------------------------------------------
  int edges = 0;   // rising edges since the last restart
  always @(posedge clk) edges++;

  `include "logic_tb_tasks.svh"

  // cal_start sampled on the next rising edge, which is then edge 0 of the new search
  task automatic pulse_cal_start();
    @(negedge clk);
    cal_start = 1'b1;
    @(posedge clk);
    #0.1;
    edges = 0;
    @(negedge clk);
    cal_start = 1'b0;
  endtask

  // follow a search to done; settled_o must stay low through the wait
  task automatic follow(input int limit, output int n, output int early);
    n = edges;
    early = 0;
    while (!done && edges < limit) begin
      @(posedge clk);
      #2;
      n = edges;
      if (n <= NW && settled_o) early++;
    end
  endtask

  task automatic judge(input real t, input int n, input int early, input string tag);
    int c;
    c = expect_code(t);
    check(done, $sformatf("%s: done within the limit", tag));
    check(int'(code) == c, $sformatf("%s: code %0d, the first code whose flag passes at %0.1f C is %0d",
                                     tag, code, t, c));
    check(fail == (first_pass(t) > 15), $sformatf("%s: fail flag", tag));
    check(n == expect_edges(t), $sformatf("%s: done on edge %0d, expected %0d", tag, n, expect_edges(t)));
    check(n <= 60, $sformatf("%s: done within 60 cycles (%0d)", tag, n));
    check(!rep_en, $sformatf("%s: rep_en low at done", tag));
    check(early == 0, $sformatf("%s: settled_o low through the wait (%0d edges high)", tag, early));
  endtask

  // from reset release at temperature t
  task automatic search_from_reset(input real t, input string tag);
    int n, early;
    temp_c = t;
    reset_release();
    follow(80, n, early);
    judge(t, n, early, tag);
    repeat (5) @(posedge clk);
    #2;
    check(done && !rep_en && int'(code) == expect_code(t), $sformatf("%s: done state holds", tag));
  endtask

  // after done: force each code, read the flag after the wait and three decisions a code
  task automatic force_sweep(input real t, input string tag);
    int k, bad, cal;
    cal = int'(code);
    temp_c = t;
    @(negedge clk);
    force_en = 1'b1;
    force_code = 4'd0;
    k = 0;
    bad = 0;
    repeat (NW + 1) begin
      @(posedge clk);
      #2;
      if (settled_o) k++;
      if (!rep_en) bad++;
    end
    check(k == 0, $sformatf("%s: settled_o low through the wait after entering force mode", tag));
    check(bad == 0, $sformatf("%s: rep_en high through the wait after entering force mode", tag));
    bad = 0;
    for (int c = 0; c < 16; c++) begin
      @(negedge clk);
      force_code = c[3:0];
      repeat (4) @(posedge clk);
      #2;
      if (int'(code) != c || !rep_en || settled_o !== (model.flag(c, t) != 0)) begin
        bad++;
        $display("  forced %0d at %0.1f C: code %0d rep_en %b settled_o %b, model flag %0d", c, t, code,
                 rep_en, settled_o, model.flag(c, t));
      end
    end
    check(bad == 0, $sformatf("%s: forced code on the pins, rep_en high, settled_o = model flag", tag));
    @(negedge clk);
    force_en = 1'b0;
    @(posedge clk);
    #2;
    check(!rep_en && done && int'(code) == cal, $sformatf("%s: leaving force: rep_en low, code %0d kept", tag, cal));
    k = 0;
    repeat (8) begin
      @(posedge clk);
      #2;
      if (rep_en || !done || int'(code) != cal) k++;
    end
    check(k == 0, $sformatf("%s: done state holds after force mode", tag));
  endtask

  // cal_start after done at a new temperature
  task automatic restart_after_done(input real t, input string tag);
    int n, early;
    temp_c = t;
    pulse_cal_start();
    #2;
    check(rep_en && !done && !fail && code == 0, $sformatf("%s: cal_start: code 0, rep_en high", tag));
    follow(80, n, early);
    judge(t, n, early, tag);
  endtask

  // cal_start some cycles into a search, the temperature changed meanwhile
  task automatic restart_mid_search(input real t0, input real t1, input int after, input string tag);
    int n, early;
    temp_c = t0;
    reset_release();
    repeat (after) @(posedge clk);
    temp_c = t1;
    pulse_cal_start();
    follow(80, n, early);
    judge(t1, n, early, tag);
  endtask

  // forced from reset, then released before done: the search runs again from code 0 with its wait
  task automatic force_then_search(input real t, input string tag);
    int n, early;
    temp_c = t;
    force_en = 1'b1;
    force_code = 4'd9;
    reset_release();
    repeat (NW + 6) @(posedge clk);
    #2;
    check(rep_en && !done && code == 9, $sformatf("%s: forced from reset: code 9, rep_en high", tag));
    @(negedge clk);
    force_en = 1'b0;
    @(posedge clk);
    #0.1;
    edges = 0;
    #2;
    check(rep_en && !done && code == 0, $sformatf("%s: released before done: code 0", tag));
    follow(80, n, early);
    judge(t, n, early, tag);
  endtask

  // ---- cases --------------------------------------------------------------------------------------
  real temps[$];
  real temp_given;

  initial begin
    $timeformat(-9, 2, " ns", 0);
    for (int i = 0; i < 8; i++)
      if ($value$plusargs($sformatf("temp%0d=%%f", i), temp_given)) temps.push_back(temp_given);
    if (temps.size() < 2) $fatal(1, "give two temperatures or more: +temp0=C +temp1=C ...");
    foreach (temps[i])
      $display("case %0.1f C: first passing code %0d, expected code %0d, done on edge %0d", temps[i],
               first_pass(temps[i]), expect_code(temps[i]), expect_edges(temps[i]));

    foreach (temps[i]) search_from_reset(temps[i], $sformatf("search at %0.1f C", temps[i]));

    search_from_reset(temps[0], "force base");
    force_sweep(temps[0], $sformatf("force at %0.1f C", temps[0]));

    restart_after_done(temps[1], $sformatf("cal_start after done, %0.1f C", temps[1]));
    restart_after_done(temps[0], $sformatf("cal_start after done, %0.1f C", temps[0]));
    restart_mid_search(temps[0], temps[1], NW + 7, "cal_start mid-search");
    force_then_search(temps[1], "force released before done");

    check(spurious > 0, "the detector played its spurious passes");
    $display("decisions = %0d, spurious = %0d", decisions, spurious);
    $display("failures = %0d", nfail);
    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

endmodule
