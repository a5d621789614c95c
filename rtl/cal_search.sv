// cal_search: bias-code search of the ringamp calibration (rubringamp-biascal).
//
// Steps the 4-bit bias code up from 0, three clock cycles a code, and stops at the first code that
// the replica's settling detector calls settled (architecture.md, cal_search row; review R4, R5, R14).
//
//   cycle of a code : 1            2            3
//                     bias and replica settle   DSTB vote
//   The code changes on a rising clk; `settled` is sampled on the rising clk that ends the code's
//   third cycle (the detector's decision from the DSTB strobe in the middle of that cycle's amplify
//   phase, held by the detector until its next strobe). No synchroniser: the flag is made from the
//   same clock a quarter period before the edge.
//
//   Code c is judged on rising edge 3(c+1) after reset release (or after the edge that samples
//   cal_start): done rises there with code = c. No settled code: done = fail = 1 with code = 15 on
//   edge 48 (16 codes x 3 cycles, no extra latency; the limit is 52, R4).
//
//   rep_en : high from reset (the replica runs while code 0 is judged, R5) until done, then low.
//   cal_start : sampled on clk; restarts the search from code 0 (held high: held at the start).
//   force_en : sampled on clk; code = force_code, rep_en = 1, the search is frozen; settled_o shows
//              the registered flag (the vote on a forced code is read on the third edge after the
//              code change). force_en low again: code and rep_en return to the search state,
//              i.e. the calibrated code with rep_en low once done (R14); a search that was not done
//              resumes at its code with three fresh cycles.
//   settled_o : the flag registered on every rising clk while the replica runs (searching or
//              forced), held while it is off: after a search it shows the deciding vote.
//
// Every flip-flop resets to 0 (async, active-low rst_n), and the reset state is the all-zero state:
// rep_en is the inverse of a flop. A simulator that starts its flops at 0 (Verilator) is thus in
// reset before any reset edge arrives. All outputs come straight from flops (or one inverter), so
// the current DAC sees no decoding glitches.

module cal_search (
    input  logic       clk,
    input  logic       rst_n,       // async, active low
    input  logic       cal_start,   // restart the search (sampled on clk)
    input  logic       force_en,    // tester: force the code
    input  logic [3:0] force_code,  // tester: code to force
    input  logic       settled,     // replica detector's flag (both StrongARMs)
    output logic [3:0] code,        // bias code to idac4 (main and replica)
    output logic       rep_en,      // replica and its bias branches on
    output logic       done,        // search finished (settled or failed)
    output logic       fail,        // no code settled; code = 15
    output logic       settled_o    // registered flag, tester pin
);

  // search state
  logic [3:0] scode_q, scode_d;   // code under judgement / calibrated code
  logic [1:0] cnt_q, cnt_d;       // cycle of the current code: 0, 1, 2 (2 = vote)
  logic       done_q, done_d;
  logic       fail_q, fail_d;
  // output registers
  logic [3:0] code_q, code_d;     // code driven to the DAC (search or forced)
  logic       repoff_q, repoff_d; // rep_en = ~repoff_q, so reset (all zero) gives rep_en = 1
  logic       setq_q, setq_d;     // registered flag
  logic       force_q;            // force_en as sampled on the last edge

  always_comb begin
    scode_d = scode_q;
    cnt_d   = cnt_q;
    done_d  = done_q;
    fail_d  = fail_q;
    if (cal_start) begin
      scode_d = 4'd0;
      cnt_d   = 2'd0;
      done_d  = 1'b0;
      fail_d  = 1'b0;
    end else if (force_en || force_q) begin
      cnt_d   = 2'd0;               // frozen while forced; the edge that leaves force changes the
                                    // code, so the resumed code gets three full cycles after it
    end else if (!done_q) begin
      if (cnt_q >= 2'd2) begin      // third cycle ends: the vote
        cnt_d = 2'd0;
        if (settled) begin
          done_d = 1'b1;
        end else if (scode_q == 4'd15) begin
          done_d = 1'b1;
          fail_d = 1'b1;
        end else begin
          scode_d = scode_q + 4'd1;
        end
      end else begin
        cnt_d = cnt_q + 2'd1;
      end
    end
    code_d   = force_en ? force_code : scode_d;
    repoff_d = !force_en && done_d;
    setq_d   = repoff_q ? setq_q : settled;   // sample while the replica runs
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scode_q  <= 4'd0;
      cnt_q    <= 2'd0;
      done_q   <= 1'b0;
      fail_q   <= 1'b0;
      code_q   <= 4'd0;
      repoff_q <= 1'b0;
      setq_q   <= 1'b0;
      force_q  <= 1'b0;
    end else begin
      scode_q  <= scode_d;
      cnt_q    <= cnt_d;
      done_q   <= done_d;
      fail_q   <= fail_d;
      code_q   <= code_d;
      repoff_q <= repoff_d;
      setq_q   <= setq_d;
      force_q  <= force_en;
    end
  end

  assign code      = code_q;
  assign rep_en    = ~repoff_q;
  assign done      = done_q;
  assign fail      = fail_q;
  assign settled_o = setq_q;

endmodule
