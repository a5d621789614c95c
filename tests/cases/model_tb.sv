// ==================================================================================================
// model_tb.sv : self-check of the model against hand-worked answers
// ==================================================================================================
module model_tb;
  rubringamp_model model();
  int failures = 0;

  task automatic check_real(input string what, input real got, input real want);
    if (got - want > 1.0e-6 || want - got > 1.0e-6) begin
      $display("FAIL %s: %.9f, want %.9f", what, got, want);
      failures++;
    end
  endtask

  task automatic check_int(input string what, input integer got, input integer want);
    if (got != want) begin
      $display("FAIL %s: %0d, want %0d", what, got, want);
      failures++;
    end
  endtask

  real k;
  initial begin
    // loop factor with A = 1000, beta = 1/(1 + 1 + 0.5)
    k = 1.0 / (1.0 + 2.5 / 1000.0);

    // sub-ADC
    check_int("decision at +0.2 V", model.decision(0.2, 27.0), 1);
    check_int("decision at +0.1 V", model.decision(0.1, 27.0), 0);
    check_int("decision at -0.1 V", model.decision(-0.1, 27.0), 0);
    check_int("decision at -0.2 V", model.decision(-0.2, 27.0), -1);

    // residue and gain
    check_real("residue at +0.1 V", model.residue_v(0.1, 3, 27.0), 0.2 * k + 0.001);
    check_real("residue at +0.3 V", model.residue_v(0.3, 3, 27.0), 0.001);
    check_real("residue at -0.4 V", model.residue_v(-0.4, 3, 27.0), -0.2 * k + 0.001);
    check_real("gain error", model.gain_err_pct(3, 27.0), 100.0 * (k - 1.0));

    // settling: codes between two given ones, beyond them, temperature
    check_real("settling at code 5", model.settle_err_mv(5, 27.0), 2.0);
    check_real("settling at code 10", model.settle_err_mv(10, 27.0), 1.0);
    check_real("settling at code 15", model.settle_err_mv(15, 27.0), 1.0);
    check_real("settling at code 0, 76 C", model.settle_err_mv(0, 76.0), 4.0);
    check_real("settling at code 0, -40 C", model.settle_err_mv(0, -40.0), 5.0);
    check_int("best code", model.best_code(27.0), 7);

    // replica: the worse decision in both orders, flag, search outcome
    check_real("replica error at code 0", model.rep_err_mv(0, 27.0), -100.0);
    check_real("replica error at code 15", model.rep_err_mv(15, 27.0), -20.0);
    check_real("replica error at code 7", model.rep_err_mv(7, 27.0), -58.0);
    check_int("flag at code 6", model.flag(6, 27.0), 0);
    check_int("flag at code 7", model.flag(7, 27.0), 1);
    check_int("calibrated code", model.cal_code(27.0), 7);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
