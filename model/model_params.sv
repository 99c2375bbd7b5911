// Fitted model parameters read from the file named by +params at time zero.
`timescale 1ps/1fs

module model_params #(
  parameter bit ALL_CODES = 1     // 0 accepts a file that tunes only some codes
);

  localparam int MAX_POINTS = 32;
  localparam int MAX_PUMP = 64;

  // SCALARS
  real fref_hz, vcm_v, r_ohm, c2_f, cint_f, pfd_reset_s, div_delay_s, window_s;
  real kvp_hz_per_v [0:1];        // index 1 = high mode, 0 = low mode
  real startup_s [0:1];

  // TABLES
  real tune_vi [0:1][0:7][0:MAX_POINTS-1];
  real tune_hz [0:1][0:7][0:MAX_POINTS-1];
  int tune_count [0:1][0:7];
  real ip_v [0:MAX_PUMP-1], ip_up [0:MAX_PUMP-1], ip_dn [0:MAX_PUMP-1];
  real ii_v [0:MAX_PUMP-1], ii_up [0:MAX_PUMP-1], ii_dn [0:MAX_PUMP-1];
  int ip_count, ii_count;
  real q_error [0:1][0:MAX_PUMP-1];  // index 0 = cp_prop, 1 = cp_int; optional lines
  real q_charge [0:1][0:MAX_PUMP-1];
  int q_count [0:1];

  string path;
  bit ready = 0;

  function automatic bit is_number(input string word);
    string rest;
    real value;
    return $sscanf(word, "%f%s", value, rest) == 1;
  endfunction

  function automatic real number(input string word);
    real value;
    void'($sscanf(word, "%f", value));
    return value;
  endfunction

  function automatic string mode_name(input int mode);
    return mode ? "high" : "low";
  endfunction

  function automatic int mode_index(input string word);
    if (word == "high") return 1;
    if (word == "low") return 0;
    return -1;
  endfunction

  // LINE PARSER
  task automatic parse_file;
    int fd, count, line_number, seen_scalars, mode, code, hash;
    bit seen_kvp [0:1], seen_startup [0:1];
    string line, body, key, w1, w2, w3, w4, w5;
    real a, b, c;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_params: cannot open %s", path);
    seen_scalars = 0;
    seen_kvp = '{0, 0};
    seen_startup = '{0, 0};
    ip_count = 0;
    ii_count = 0;
    q_count = '{0, 0};
    for (int m = 0; m < 2; m++)
      for (int k = 0; k < 8; k++)
        tune_count[m][k] = 0;
    line_number = 0;

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#") hash = i;
      if (hash < 0) body = line;
      else if (hash == 0) body = "";
      else body = line.substr(0, hash - 1);
      key = "";
      count = $sscanf(body, "%s %s %s %s %s %s", key, w1, w2, w3, w4, w5);
      if (count <= 0 || key == "") continue;

      if (count == 2 && key == "fref_hz" && is_number(w1)) begin fref_hz = number(w1); seen_scalars |= 1; end
      else if (count == 2 && key == "vcm_v" && is_number(w1)) begin vcm_v = number(w1); seen_scalars |= 2; end
      else if (count == 2 && key == "r_ohm" && is_number(w1)) begin r_ohm = number(w1); seen_scalars |= 4; end
      else if (count == 2 && key == "c2_f" && is_number(w1)) begin c2_f = number(w1); seen_scalars |= 8; end
      else if (count == 2 && key == "cint_f" && is_number(w1)) begin cint_f = number(w1); seen_scalars |= 16; end
      else if (count == 2 && key == "pfd_reset_s" && is_number(w1)) begin pfd_reset_s = number(w1); seen_scalars |= 32; end
      else if (count == 2 && key == "div_delay_s" && is_number(w1)) begin div_delay_s = number(w1); seen_scalars |= 64; end
      else if (count == 2 && key == "window_s" && is_number(w1)) begin window_s = number(w1); seen_scalars |= 128; end
      else if (count == 3 && key == "kvp_hz_per_v" && mode_index(w1) >= 0 && is_number(w2)) begin
        kvp_hz_per_v[mode_index(w1)] = number(w2);
        seen_kvp[mode_index(w1)] = 1;
      end
      else if (count == 3 && key == "startup_s" && mode_index(w1) >= 0 && is_number(w2)) begin
        startup_s[mode_index(w1)] = number(w2);
        seen_startup[mode_index(w1)] = 1;
      end
      else if (count == 4 && (key == "ip" || key == "ii") && is_number(w1) && is_number(w2) && is_number(w3)) begin
        a = number(w1);
        b = number(w2);
        c = number(w3);
        if (key == "ip") begin
          if (ip_count == MAX_PUMP) $fatal(1, "%s:%0d: too many ip lines", path, line_number);
          ip_v[ip_count] = a; ip_up[ip_count] = b; ip_dn[ip_count] = c;
          ip_count++;
        end else begin
          if (ii_count == MAX_PUMP) $fatal(1, "%s:%0d: too many ii lines", path, line_number);
          ii_v[ii_count] = a; ii_up[ii_count] = b; ii_dn[ii_count] = c;
          ii_count++;
        end
      end
      else if (count == 3 && (key == "qp" || key == "qi") && is_number(w1) && is_number(w2)) begin
        mode = key == "qi";
        if (q_count[mode] == MAX_PUMP) $fatal(1, "%s:%0d: too many %s lines", path, line_number, key);
        q_error[mode][q_count[mode]] = number(w1);
        q_charge[mode][q_count[mode]] = number(w2);
        q_count[mode]++;
      end
      else if (count == 5 && key == "tune" && mode_index(w1) >= 0 && w2.len() == 1
               && w2[0] >= "0" && w2[0] <= "7" && is_number(w3) && is_number(w4)) begin
        a = number(w3);
        b = number(w4);
        mode = mode_index(w1);
        code = w2[0] - "0";
        if (tune_count[mode][code] == MAX_POINTS)
          $fatal(1, "%s:%0d: too many tune points", path, line_number);
        tune_vi[mode][code][tune_count[mode][code]] = a;
        tune_hz[mode][code][tune_count[mode][code]] = b;
        tune_count[mode][code]++;
      end
      else $fatal(1, "%s:%0d: unknown line: %s", path, line_number, body);
    end
    $fclose(fd);

    // MISSING KEYS
    if (seen_scalars != 255) $fatal(1, "%s: missing scalar keys (mask %0d of 255)", path, seen_scalars);
    for (int m = 0; m < 2; m++) begin
      if (!seen_kvp[m]) $fatal(1, "%s: missing kvp_hz_per_v %s", path, mode_name(m));
      if (!seen_startup[m]) $fatal(1, "%s: missing startup_s %s", path, mode_name(m));
      for (int k = 0; k < 8; k++)
        if (tune_count[m][k] == 1 || (ALL_CODES && tune_count[m][k] < 2))
          $fatal(1, "%s: missing tune %s %0d", path, mode_name(m), k);
    end
    if (ip_count == 0 || ii_count == 0) $fatal(1, "%s: missing ip and ii", path);
  endtask

  // SORTING
  task automatic sort_tables;
    real t;
    for (int m = 0; m < 2; m++)
      for (int k = 0; k < 8; k++)
        for (int i = 1; i < tune_count[m][k]; i++)
          for (int j = i; j > 0 && tune_vi[m][k][j-1] >= tune_vi[m][k][j]; j--) begin
            if (tune_vi[m][k][j-1] == tune_vi[m][k][j])
              $fatal(1, "%s: repeated vi in tune %s %0d", path, mode_name(m), k);
            t = tune_vi[m][k][j]; tune_vi[m][k][j] = tune_vi[m][k][j-1]; tune_vi[m][k][j-1] = t;
            t = tune_hz[m][k][j]; tune_hz[m][k][j] = tune_hz[m][k][j-1]; tune_hz[m][k][j-1] = t;
          end
    for (int i = 1; i < ip_count; i++)
      for (int j = i; j > 0 && ip_v[j-1] > ip_v[j]; j--) begin
        t = ip_v[j]; ip_v[j] = ip_v[j-1]; ip_v[j-1] = t;
        t = ip_up[j]; ip_up[j] = ip_up[j-1]; ip_up[j-1] = t;
        t = ip_dn[j]; ip_dn[j] = ip_dn[j-1]; ip_dn[j-1] = t;
      end
    for (int i = 1; i < ii_count; i++)
      for (int j = i; j > 0 && ii_v[j-1] > ii_v[j]; j--) begin
        t = ii_v[j]; ii_v[j] = ii_v[j-1]; ii_v[j-1] = t;
        t = ii_up[j]; ii_up[j] = ii_up[j-1]; ii_up[j-1] = t;
        t = ii_dn[j]; ii_dn[j] = ii_dn[j-1]; ii_dn[j-1] = t;
      end
    for (int m = 0; m < 2; m++)
      for (int i = 1; i < q_count[m]; i++)
        for (int j = i; j > 0 && q_error[m][j-1] >= q_error[m][j]; j--) begin
          if (q_error[m][j-1] == q_error[m][j])
            $fatal(1, "%s: repeated error in %s", path, m ? "qi" : "qp");
          t = q_error[m][j]; q_error[m][j] = q_error[m][j-1]; q_error[m][j-1] = t;
          t = q_charge[m][j]; q_charge[m][j] = q_charge[m][j-1]; q_charge[m][j-1] = t;
        end
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_params: +params=PATH is required");
    parse_file();
    sort_tables();
    if (fref_hz <= 0 || r_ohm <= 0 || c2_f <= 0 || cint_f <= 0 || window_s <= 0)
      $fatal(1, "%s: fref_hz, r_ohm, c2_f, cint_f and window_s must be positive", path);
    ready = 1;
  end

  // LOOKUPS
  function automatic bit has_code(input int mode, input int code);
    return tune_count[mode][code] >= 2;
  endfunction

  // Index of the table segment used for vi; the end segments extend past the table.
  function automatic int tune_segment(input int mode, input int code, input real vi);
    int last = tune_count[mode][code] - 1;
    for (int i = 1; i < last; i++)
      if (vi < tune_vi[mode][code][i]) return i - 1;
    return last - 1;
  endfunction

  function automatic real tune_slope(input int mode, input int code, input real vi);
    int i = tune_segment(mode, code, vi);
    return (tune_hz[mode][code][i+1] - tune_hz[mode][code][i])
           / (tune_vi[mode][code][i+1] - tune_vi[mode][code][i]);
  endfunction

  function automatic real tune_frequency(input int mode, input int code, input real vi);
    int i = tune_segment(mode, code, vi);
    return tune_hz[mode][code][i] + tune_slope(mode, code, vi) * (vi - tune_vi[mode][code][i]);
  endfunction

  // vi at which the curve reaches frequency_hz inside the table, or -1 when it does not.
  function automatic real tune_inverse(input int mode, input int code, input real frequency_hz);
    real low, high;
    for (int i = 0; i + 1 < tune_count[mode][code]; i++) begin
      low = tune_hz[mode][code][i];
      high = tune_hz[mode][code][i+1];
      if ((frequency_hz - low) * (frequency_hz - high) <= 0 && low != high)
        return tune_vi[mode][code][i]
               + (frequency_hz - low) / (high - low) * (tune_vi[mode][code][i+1] - tune_vi[mode][code][i]);
    end
    return -1;
  endfunction

  // Pump tables hold their end values outside the fitted range.
  function automatic real pump_lookup(input bit integral, input bit down, input real v);
    int count = integral ? ii_count : ip_count;
    real x0, x1, y0, y1;
    if (count == 1 || v <= (integral ? ii_v[0] : ip_v[0]))
      return integral ? (down ? ii_dn[0] : ii_up[0]) : (down ? ip_dn[0] : ip_up[0]);
    for (int i = 1; i < count; i++) begin
      x1 = integral ? ii_v[i] : ip_v[i];
      if (v < x1) begin
        x0 = integral ? ii_v[i-1] : ip_v[i-1];
        y0 = integral ? (down ? ii_dn[i-1] : ii_up[i-1]) : (down ? ip_dn[i-1] : ip_up[i-1]);
        y1 = integral ? (down ? ii_dn[i] : ii_up[i]) : (down ? ip_dn[i] : ip_up[i]);
        return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
      end
    end
    return integral ? (down ? ii_dn[count-1] : ii_up[count-1]) : (down ? ip_dn[count-1] : ip_up[count-1]);
  endfunction

  // Charge per comparison that the pump tables and the ideal PFD miss, C, held at the
  // end values outside the table and zero without one.
  function automatic real excess_charge(input bit integral, input real error_s);
    int count = q_count[integral];
    if (count == 0) return 0.0;
    if (error_s <= q_error[integral][0]) return q_charge[integral][0];
    for (int i = 1; i < count; i++)
      if (error_s < q_error[integral][i])
        return q_charge[integral][i-1] + (q_charge[integral][i] - q_charge[integral][i-1])
               * (error_s - q_error[integral][i-1]) / (q_error[integral][i] - q_error[integral][i-1]);
    return q_charge[integral][count-1];
  endfunction

endmodule
