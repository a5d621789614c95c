// ==================================================================================================
// check_task.svh : the logic benches' check, counting and reporting
// ==================================================================================================
// Included inside a bench module that declares npass, nfail and the search logic's outputs.

  task automatic check(input bit ok, input string what);
    if (ok) npass++;
    else begin
      nfail++;
      $display("FAIL %0t: %s (code %0d rep_en %b done %b fail %b settled_o %b)", $time, what,
               code, rep_en, done, fail, settled_o);
    end
  endtask
