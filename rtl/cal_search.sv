// ==================================================================================================
// cal_search.sv : bias-code search of the ringamp calibration
// ==================================================================================================

module cal_search #(
    parameter int NWAIT = 12        // cycles after a rise of rep_en before a flag counts (R17, R29)
) (
    input  logic       clk,
    input  logic       rst_n,       // async, active low
    input  logic       cal_start,   // restart the search (sampled on clk)
    input  logic       force_en,    // tester: force the code
    input  logic [3:0] force_code,  // tester: code to force
    input  logic       settled,     // replica detector's flag, held from decision to decision
    output logic [3:0] code,        // bias code to idac4 (main and replica)
    output logic       rep_en,      // replica and its bias branches on
    output logic       done,        // search finished (settled or failed)
    output logic       fail,        // no code settled; code = 15
    output logic       settled_o    // registered flag, tester pin
);

  // ---- state ------------------------------------------------------------------------------------
  // Every flop resets to 0 and the reset state is the start of a wait with the replica on: rep_en is
  // the inverse of a flop and the wait counts up, so a simulator that starts its flops at 0 is in
  // the reset state before any reset edge.
  localparam int WW = $clog2(NWAIT + 1);

  logic [3:0]    scode_q, scode_d;    // code under judgement / calibrated code
  logic [1:0]    cnt_q, cnt_d;        // cycle of the current code: 0, 1, 2 (2 = vote)
  logic [WW-1:0] wcnt_q, wcnt_d;      // cycles of the wait done; NWAIT = no wait running
  logic          done_q, done_d;
  logic          fail_q, fail_d;
  logic [3:0]    code_q, code_d;      // code driven to the DAC (search or forced)
  logic          repoff_q, repoff_d;  // rep_en = ~repoff_q
  logic          setq_q, setq_d;      // registered flag
  logic          force_q;             // force_en as sampled on the last edge

  logic waiting, restart;

  // ---- next state ---------------------------------------------------------------------------------
  always_comb begin
    scode_d = scode_q;
    cnt_d   = cnt_q;
    done_d  = done_q;
    fail_d  = fail_q;
    waiting = (wcnt_q != WW'(NWAIT));
    restart = 1'b0;                  // a rise of rep_en, or a code jump with the replica on

    if (cal_start) begin
      scode_d = 4'd0;
      cnt_d   = 2'd0;
      done_d  = 1'b0;
      fail_d  = 1'b0;
      restart = 1'b1;
    end else if (force_en) begin
      cnt_d   = 2'd0;                // the search is frozen while forced
      restart = !force_q;            // entering force mode
    end else if (force_q) begin      // leaving force mode
      if (!done_q) begin             // before done: the search starts again, with its wait
        scode_d = 4'd0;
        cnt_d   = 2'd0;
        restart = 1'b1;
      end
    end else if (!done_q && !waiting) begin
      if (cnt_q == 2'd2) begin       // third cycle of the code ends: the vote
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

    wcnt_d   = restart ? '0 : (waiting ? wcnt_q + 1'b1 : wcnt_q);
    code_d   = force_en ? force_code : scode_d;
    repoff_d = !force_en && done_d;
    // the flag counts only with the replica on and its wait over; a restart clears it
    setq_d   = (restart || (waiting && !repoff_q)) ? 1'b0 : (repoff_q ? setq_q : settled);
  end

  // ---- registers ----------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scode_q  <= 4'd0;
      cnt_q    <= 2'd0;
      wcnt_q   <= '0;
      done_q   <= 1'b0;
      fail_q   <= 1'b0;
      code_q   <= 4'd0;
      repoff_q <= 1'b0;
      setq_q   <= 1'b0;
      force_q  <= 1'b0;
    end else begin
      scode_q  <= scode_d;
      cnt_q    <= cnt_d;
      wcnt_q   <= wcnt_d;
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
