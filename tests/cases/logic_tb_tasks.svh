// ==================================================================================================
// logic_tb_tasks.svh : tasks shared by the two logic benches
// ==================================================================================================
// Included inside a bench module that declares T, clk, rst_n, edges, npass, nfail and the search
// logic's outputs.

  task automatic check(input bit ok, input string what);
    if (ok) npass++;
    else begin
      nfail++;
      $display("FAIL %0t: %s (code %0d rep_en %b done %b fail %b settled_o %b)", $time, what,
               code, rep_en, done, fail, settled_o);
    end
  endtask

  // reset released a quarter period before a rising edge, so that edge is edge 1
  task automatic reset_release();
    @(negedge clk);
    rst_n = 1'b0;
    #(T / 4);
    rst_n = 1'b1;
    edges = 0;
  endtask
