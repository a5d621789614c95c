// ==================================================================================================
// rubringamp_model.sv : real-number model of the stage
// ==================================================================================================
// Parameters come from the text file named by +model_params=FILE, one "name temp_c value" a line
// (# starts a comment). A name given at several temperatures is interpolated linearly between them
// and held at the end values outside; a name given at one temperature is constant. The per-code
// names (settle_mv, rep_e1_mv, rep_e2_mv, a0_db, offset_mv) may carry a code suffix (settle_mv_7):
// a code between two suffixed codes is interpolated linearly between them. Any other code takes the
// name without a suffix if it is given, else the nearest suffixed code.

module rubringamp_model;

  // ---- limits and names ------------------------------------------------------------------------
  localparam int    MAX_ENTRIES = 1024;
  localparam real   SETTLE_LIMIT_MV = 1.2;
  localparam int    CODES = 16;

  localparam int    NAMES = 12;
  string known_names [NAMES] = '{
    "vref_v", "vth_hi_mv", "vth_lo_mv", "cs_cf", "cp_cf", "a0_db", "offset_mv",
    "settle_mv", "rep_e1_mv", "rep_e2_mv", "window_lo_mv", "window_hi_mv"
  };
  // names that may carry a code suffix
  localparam int    PER_CODE = 5;
  string per_code_names [PER_CODE] = '{"settle_mv", "rep_e1_mv", "rep_e2_mv", "a0_db", "offset_mv"};

  // ---- parameter store ---------------------------------------------------------------------------
  string entry_name  [MAX_ENTRIES];
  int    entry_code  [MAX_ENTRIES];   // -1: every code
  real   entry_temp  [MAX_ENTRIES];
  real   entry_value [MAX_ENTRIES];
  int    entries = 0;
  bit    loaded = 0;

  function automatic bit is_known(input string name);
    for (int i = 0; i < NAMES; i++) if (known_names[i] == name) return 1;
    return 0;
  endfunction

  function automatic bit may_carry_code(input string name);
    for (int i = 0; i < PER_CODE; i++) if (per_code_names[i] == name) return 1;
    return 0;
  endfunction

  function automatic bit given(input string name);
    for (int i = 0; i < entries; i++) if (entry_name[i] == name) return 1;
    return 0;
  endfunction

  // ---- temperature interpolation of one name at one code (code -1: the plain entries) ------------
  function automatic bit has_entry(input string name, input int code);
    for (int i = 0; i < entries; i++) if (entry_name[i] == name && entry_code[i] == code) return 1;
    return 0;
  endfunction

  function automatic real at_temp(input string name, input int code, input real temp_c);
    real t_lo, t_hi, v_lo, v_hi;
    bit  have_lo, have_hi;
    have_lo = 0; have_hi = 0;
    t_lo = 0.0; t_hi = 0.0; v_lo = 0.0; v_hi = 0.0;
    for (int i = 0; i < entries; i++) begin
      if (entry_name[i] != name || entry_code[i] != code) continue;
      if (entry_temp[i] <= temp_c && (!have_lo || entry_temp[i] > t_lo)) begin
        have_lo = 1; t_lo = entry_temp[i]; v_lo = entry_value[i];
      end
      if (entry_temp[i] >= temp_c && (!have_hi || entry_temp[i] < t_hi)) begin
        have_hi = 1; t_hi = entry_temp[i]; v_hi = entry_value[i];
      end
    end
    if (!have_lo) return v_hi;
    if (!have_hi || t_hi == t_lo) return v_lo;
    return v_lo + (v_hi - v_lo) * (temp_c - t_lo) / (t_hi - t_lo);
  endfunction

  // ---- a parameter at a code and a temperature ---------------------------------------------------
  function automatic real param(input string name, input int code, input real temp_c);
    real v_lo, v_hi;
    int  c_lo, c_hi;
    if (!loaded) load();

    // nearest suffixed codes on each side
    c_lo = -1; c_hi = -1;
    for (int c = 0; c < CODES; c++) begin
      if (!has_entry(name, c)) continue;
      if (c <= code) c_lo = c;
      if (c >= code && c_hi < 0) c_hi = c;
    end
    if (c_lo >= 0 && c_hi >= 0) begin
      v_lo = at_temp(name, c_lo, temp_c);
      if (c_hi == c_lo) return v_lo;
      v_hi = at_temp(name, c_hi, temp_c);
      return v_lo + (v_hi - v_lo) * real'(code - c_lo) / real'(c_hi - c_lo);
    end

    // plain entry, else the nearest suffixed code
    if (has_entry(name, -1)) return at_temp(name, -1, temp_c);
    if (c_lo >= 0) return at_temp(name, c_lo, temp_c);
    if (c_hi >= 0) return at_temp(name, c_hi, temp_c);
    $fatal(1, "rubringamp_model: no parameter %s in the parameter file", name);
    return 0.0;
  endfunction

  // ---- sub-ADC: two thresholds, decision d in {-1, 0, +1} ----------------------------------------
  function automatic integer decision(input real vin_v, input real temp_c);
    if (vin_v * 1.0e3 > param("vth_hi_mv", -1, temp_c)) return 1;
    if (vin_v * 1.0e3 < param("vth_lo_mv", -1, temp_c)) return -1;
    return 0;
  endfunction

  // ---- closed-loop factor: A beta / (1 + A beta), beta = Cf / (Cs + Cf + Cp) -------------------
  function automatic real loop_factor(input integer code, input real temp_c);
    real a0, beta;
    a0   = 10.0 ** (param("a0_db", code, temp_c) / 20.0);
    beta = 1.0 / (1.0 + param("cs_cf", code, temp_c) + param("cp_cf", code, temp_c));
    return 1.0 / (1.0 + 1.0 / (a0 * beta));
  endfunction

  // Closed-loop gain from the input: (1 + Cs/Cf) times the loop factor
  function automatic real gain(input integer code, input real temp_c);
    return (1.0 + param("cs_cf", code, temp_c)) * loop_factor(code, temp_c);
  endfunction

  function automatic real gain_err_pct(input integer code, input real temp_c);
    return 100.0 * (gain(code, temp_c) / 2.0 - 1.0);
  endfunction

  // ---- settled residue: ((1 + Cs/Cf) vin - d (Cs/Cf) Vref) times the loop factor, plus offset ----
  function automatic real residue_v(input real vin_v, input integer code, input real temp_c);
    real cs, ideal;
    integer d;
    d     = decision(vin_v, temp_c);
    cs    = param("cs_cf", code, temp_c);
    ideal = (1.0 + cs) * vin_v - d * cs * param("vref_v", code, temp_c);
    return ideal * loop_factor(code, temp_c) + param("offset_mv", code, temp_c) * 1.0e-3;
  endfunction

  // ---- settling: the main's error at the end of PH2 after a full-scale step ---------------------
  function automatic real settle_err_mv(input integer code, input real temp_c);
    real e;
    e = param("settle_mv", code, temp_c);
    return e < 0.0 ? -e : e;
  endfunction

  function automatic integer best_code(input real temp_c);
    for (int c = 0; c < CODES; c++) if (settle_err_mv(c, temp_c) <= SETTLE_LIMIT_MV) return c;
    return CODES;
  endfunction

  // ---- replica and detector: errors at the two decisions against the window ---------------------
  function automatic bit in_window(input real err_mv, input real temp_c);
    return err_mv >= param("window_lo_mv", -1, temp_c) && err_mv <= param("window_hi_mv", -1, temp_c);
  endfunction

  function automatic real rep_err_mv(input integer code, input real temp_c);
    real e1, e2;
    e1 = param("rep_e1_mv", code, temp_c);
    e2 = param("rep_e2_mv", code, temp_c);
    return ((e1 < 0.0 ? -e1 : e1) >= (e2 < 0.0 ? -e2 : e2)) ? e1 : e2;
  endfunction

  function automatic integer flag(input integer code, input real temp_c);
    return (in_window(param("rep_e1_mv", code, temp_c), temp_c)
            && in_window(param("rep_e2_mv", code, temp_c), temp_c)) ? 1 : 0;
  endfunction

  // The search's outcome: the first code whose flag is set, else code 15 with the fail flag
  function automatic integer cal_code(input real temp_c);
    for (int c = 0; c < CODES; c++) if (flag(c, temp_c)) return c;
    return CODES - 1;
  endfunction

  // ---- parameter file ----------------------------------------------------------------------------
  function automatic void store(input string name, input int code, input real temp_c, input real value,
                                input string where);
    if (entries >= MAX_ENTRIES) $fatal(1, "rubringamp_model: %s: more than %0d entries", where, MAX_ENTRIES);
    for (int i = 0; i < entries; i++)
      if (entry_name[i] == name && entry_code[i] == code && entry_temp[i] == temp_c)
        $fatal(1, "rubringamp_model: %s: %s given twice at %g C", where, name, temp_c);
    entry_name[entries]  = name;
    entry_code[entries]  = code;
    entry_temp[entries]  = temp_c;
    entry_value[entries] = value;
    entries++;
  endfunction

  // Code suffix of a per-code name ("settle_mv_7" gives 7), else -1; name_base strips it
  function automatic int name_cut(input string full);
    int cut;
    cut = -1;
    for (int i = full.len() - 1; i > 0; i--) begin
      if (full[i] == "_") begin cut = i; break; end
      if (full[i] < "0" || full[i] > "9") break;
    end
    if (cut <= 0 || cut >= full.len() - 1) return -1;
    if (!may_carry_code(full.substr(0, cut - 1))) return -1;
    return cut;
  endfunction

  function automatic string name_base(input string full);
    int cut;
    cut = name_cut(full);
    if (cut < 0) return full;
    return full.substr(0, cut - 1);
  endfunction

  function automatic int name_code(input string full);
    int    cut;
    string digits;
    cut = name_cut(full);
    if (cut < 0) return -1;
    digits = full.substr(cut + 1, full.len() - 1);
    return digits.atoi();
  endfunction

  function automatic void read_params(input string path);
    int    fd, line_no, count;
    string line, text, name, base, rest, where;
    real   temp_c, value;
    int    code;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rubringamp_model: cannot open parameter file '%s'", path);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_no++;
      where = $sformatf("%s:%0d", path, line_no);

      // strip the line end and the comment, skip blank lines
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      text = line;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) text = "";
          else text = line.substr(0, i - 1);
          break;
        end
      name = "";
      if ($sscanf(text, "%s", name) < 1 || name == "") continue;

      rest = "";
      count = $sscanf(text, "%s %f %f %s", name, temp_c, value, rest);
      if (count != 3) $fatal(1, "rubringamp_model: %s: cannot parse '%s' (want: name temp_c value)", where, text);
      base = name_base(name);
      code = name_code(name);
      if (!is_known(base)) $fatal(1, "rubringamp_model: %s: unknown parameter '%s'", where, name);
      if (code < -1 || code >= CODES) $fatal(1, "rubringamp_model: %s: code out of range in '%s'", where, name);
      store(base, code, temp_c, value, where);
    end
    $fclose(fd);

    for (int i = 0; i < NAMES; i++)
      if (!given(known_names[i])) $fatal(1, "rubringamp_model: %s gives no %s", path, known_names[i]);
  endfunction

  // A caller's initial block may run before this one, so the first question also reads the file
  function automatic void load();
    string path;
    if (loaded) return;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "rubringamp_model: no parameter file given (+model_params=FILE)");
    read_params(path);
    loaded = 1;
  endfunction

  initial load();

endmodule
