// ==================================================================================================
// pipeline_tb.sv : 10-bit pipeline from the stage model, SNDR
// ==================================================================================================
// Eight 1.5-bit stages and a 2-bit flash. Stage 1 is the model at its calibrated code (the first
// code whose flag passes, else 15); stages 2 to 8 reuse its equations with capacitors scaled down,
// so only their sampled noise grows. Noise is drawn per sample from a seeded normal distribution.
// The settling error is applied as a shortfall proportional to the residue, which is how a
// full-scale step's error scales when each amplify phase starts from the reset level.
//
// Plusargs: +model_params=FILE +temp=C +noise_uv=U (stage 1 sampled noise, differential, rms,
// input-referred) +seed=N +out=FILE.

`timescale 1ns / 1ps

module pipeline_tb;

  localparam int  N       = 1024;          // samples
  localparam int  CYCLES  = 509;           // sine periods in the record: prime, near N/2
  localparam int  STAGES  = 8;
  localparam real VREF    = 0.6;           // VREFP - VREFN
  localparam real AMP     = 0.59;          // sine amplitude, differential (V)
  localparam real VSTEP   = 0.59;          // residue of the model's full-scale settling step (V)
  localparam real PI      = 3.14159265358979;

  rubringamp_model model ();

  real temp_c, noise_uv, scale[STAGES + 1];
  int  seed;
  string out_path;

  // ---- one conversion -----------------------------------------------------------------------------
  function automatic real noise_v(input real sigma_uv);
    int draw;
    draw = $dist_normal(seed, 0, $rtoi(sigma_uv * 1000.0));
    return draw * 1.0e-9;
  endfunction

  function automatic real convert(input real vin, input int code, input real shortfall);
    real v, vs, r, out;
    int  d, q;
    v = vin;
    out = 0.0;
    for (int k = 1; k <= STAGES; k++) begin
      vs = v + noise_v(noise_uv * scale[k]);
      d = model.decision(vs, temp_c);
      r = model.residue_v(vs, code, temp_c);
      r = r - shortfall * r;
      out = out + d * VREF / (2.0 ** k);
      v = r;
    end
    // back end: four levels over +-VREF
    q = $floor(v / (VREF / 2.0));
    if (q < -2) q = -2;
    if (q > 1) q = 1;
    return out + (q + 0.5) * (VREF / 2.0) / (2.0 ** STAGES);
  endfunction

  // ---- record and spectrum --------------------------------------------------------------------------
  localparam int LOG2N = 10;
  real x[N], re[N], im[N];

  // radix-2 FFT of x, in place in re/im
  task automatic fft();
    int j, half, step;
    real wr, wi, tr, ti, angle;
    for (int n = 0; n < N; n++) begin
      j = 0;
      for (int b = 0; b < LOG2N; b++) if (n & (1 << b)) j = j | (1 << (LOG2N - 1 - b));
      re[j] = x[n];
      im[j] = 0.0;
    end
    for (half = 1; half < N; half = 2 * half) begin
      step = 2 * half;
      for (int k = 0; k < half; k++) begin
        angle = -PI * k / half;
        wr = $cos(angle);
        wi = $sin(angle);
        for (int i = k; i < N; i = i + step) begin
          tr = wr * re[i + half] - wi * im[i + half];
          ti = wr * im[i + half] + wi * re[i + half];
          re[i + half] = re[i] - tr;
          im[i + half] = im[i] - ti;
          re[i] = re[i] + tr;
          im[i] = im[i] + ti;
        end
      end
    end
  endtask

  function automatic real bin_power(input int k);
    return re[k] * re[k] + im[k] * im[k];
  endfunction

  int    code, fd;
  real   shortfall, p_signal, p_rest, sndr;

  initial begin
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "pipeline_tb: no +temp=C");
    if (!$value$plusargs("noise_uv=%f", noise_uv)) $fatal(1, "pipeline_tb: no +noise_uv=U");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "pipeline_tb: no +seed=N");
    if (!$value$plusargs("out=%s", out_path)) out_path = "";
    if (noise_uv < 0.0) $fatal(1, "pipeline_tb: negative noise");

    // stage 1 full size, stage 2 half, the rest a quarter: noise grows as 1/sqrt(C)
    scale[0] = 0.0;
    for (int k = 1; k <= STAGES; k++) scale[k] = (k == 1) ? 1.0 : ((k == 2) ? $sqrt(2.0) : 2.0);

    code = 15;
    for (int c = 15; c >= 0; c--) if (model.flag(c, temp_c)) code = c;
    shortfall = model.settle_err_mv(code, temp_c) * 1.0e-3 / VSTEP;

    for (int n = 0; n < N; n++) x[n] = convert(AMP * $sin(2.0 * PI * CYCLES * n / N), code, shortfall);
    fft();

    p_signal = bin_power(CYCLES);
    p_rest = 0.0;
    for (int k = 1; k <= N / 2; k++) if (k != CYCLES) p_rest = p_rest + bin_power(k);
    if (p_rest <= 0.0) $fatal(1, "pipeline_tb: no noise or distortion in the record");
    sndr = 10.0 * $log10(p_signal / p_rest);

    if (out_path != "") begin
      fd = $fopen(out_path, "w");
      for (int n = 0; n < N; n++) $fdisplay(fd, "%.9f", x[n]);
      $fclose(fd);
    end
    $display("cal_code = %0d", code);
    $display("settle_shortfall_ppm = %.3f", shortfall * 1.0e6);
    $display("sndr_db = %.4f", sndr);
    $finish;
  end

endmodule
