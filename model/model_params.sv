// Fitted model parameters read from the file named by +params at time zero.
`timescale 1ps/1fs

module model_params #(
  parameter bit ALL_CODES = 1     // 0 accepts a file that tunes only some codes
);

  localparam int MAX_POINTS = 32;
  localparam int MAX_PUMP = 64;

  // SCALARS
  real fref_hz, vcm_v, r_ohm, c2_f, cint_f, pfd_reset_s, div_delay_s;
  real window_late_s, window_early_s;  // DIV after REF, DIV before REF
  real kvp_hz_per_v [0:1];        // index 1 = high mode, 0 = low mode
  real startup_s [0:1];

  // TABLES
  real tune_vi [0:1][0:7][0:MAX_POINTS-1];
  real tune_hz [0:1][0:7][0:MAX_POINTS-1];
  int tune_count [0:1][0:7];
  real ip_v [0:3][0:MAX_PUMP-1], ip_up [0:3][0:MAX_PUMP-1], ip_dn [0:3][0:MAX_PUMP-1];  // by trim
  real ii_v [0:MAX_PUMP-1], ii_up [0:MAX_PUMP-1], ii_dn [0:MAX_PUMP-1];
  int ip_count [0:3], ii_count;
  real q_error [0:4][0:MAX_PUMP-1];  // index = cp_prop trim, 4 = cp_int; optional lines
  real q_charge [0:4][0:MAX_PUMP-1];
  int q_count [0:4];

  // CHARGE SLOPES, optional lines
  real slope_p [0:3], slope_i, static_error_s;
  bit has_slope_p [0:3], has_slope_i, has_static_error;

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

  function automatic int trim_index(input string word);
    if (word.len() == 1 && word[0] >= "0" && word[0] <= "3") return word[0] - "0";
    return -1;
  endfunction

  function automatic int mode_index(input string word);
    if (word == "high") return 1;
    if (word == "low") return 0;
    return -1;
  endfunction

  // LINE PARSER
  task automatic parse_file;
    int fd, count, line_number, seen_scalars, mode, code, hash, trim, slot;
    bit seen_kvp [0:1], seen_startup [0:1];
    string line, body, key, w1, w2, w3, w4, w5;
    real a, b, c;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_params: cannot open %s", path);
    seen_scalars = 0;
    seen_kvp = '{0, 0};
    seen_startup = '{0, 0};
    ip_count = '{0, 0, 0, 0};
    ii_count = 0;
    q_count = '{0, 0, 0, 0, 0};
    has_slope_p = '{0, 0, 0, 0};
    has_slope_i = 0;
    has_static_error = 0;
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
      else if (count == 2 && key == "window_late_s" && is_number(w1)) begin window_late_s = number(w1); seen_scalars |= 128; end
      else if (count == 2 && key == "window_early_s" && is_number(w1)) begin window_early_s = number(w1); seen_scalars |= 256; end
      else if (count == 3 && key == "kvp_hz_per_v" && mode_index(w1) >= 0 && is_number(w2)) begin
        kvp_hz_per_v[mode_index(w1)] = number(w2);
        seen_kvp[mode_index(w1)] = 1;
      end
      else if (count == 3 && key == "startup_s" && mode_index(w1) >= 0 && is_number(w2)) begin
        startup_s[mode_index(w1)] = number(w2);
        seen_startup[mode_index(w1)] = 1;
      end
      else if (count == 5 && key == "ip" && trim_index(w1) >= 0 && is_number(w2) && is_number(w3)
               && is_number(w4)) begin
        trim = trim_index(w1);
        if (ip_count[trim] == MAX_PUMP) $fatal(1, "%s:%0d: too many ip lines", path, line_number);
        ip_v[trim][ip_count[trim]] = number(w2);
        ip_up[trim][ip_count[trim]] = number(w3);
        ip_dn[trim][ip_count[trim]] = number(w4);
        ip_count[trim]++;
      end
      else if (count == 4 && key == "ii" && is_number(w1) && is_number(w2) && is_number(w3)) begin
        if (ii_count == MAX_PUMP) $fatal(1, "%s:%0d: too many ii lines", path, line_number);
        ii_v[ii_count] = number(w1); ii_up[ii_count] = number(w2); ii_dn[ii_count] = number(w3);
        ii_count++;
      end
      else if (count == 3 && key == "slope_p" && trim_index(w1) >= 0 && is_number(w2)
               && !has_slope_p[trim_index(w1)]) begin
        slope_p[trim_index(w1)] = number(w2);
        has_slope_p[trim_index(w1)] = 1;
      end
      else if (count == 2 && key == "slope_i" && is_number(w1) && !has_slope_i) begin
        slope_i = number(w1);
        has_slope_i = 1;
      end
      else if (count == 2 && key == "static_error_s" && is_number(w1) && !has_static_error) begin
        static_error_s = number(w1);
        has_static_error = 1;
      end
      else if ((count == 4 && key == "qp" && trim_index(w1) >= 0 && is_number(w2) && is_number(w3))
               || (count == 3 && key == "qi" && is_number(w1) && is_number(w2))) begin
        slot = key == "qi" ? 4 : trim_index(w1);
        if (q_count[slot] == MAX_PUMP) $fatal(1, "%s:%0d: too many %s lines", path, line_number, key);
        if (key == "qi") begin
          q_error[slot][q_count[slot]] = number(w1);
          q_charge[slot][q_count[slot]] = number(w2);
        end else begin
          q_error[slot][q_count[slot]] = number(w2);
          q_charge[slot][q_count[slot]] = number(w3);
        end
        q_count[slot]++;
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
    if (seen_scalars != 511) $fatal(1, "%s: missing scalar keys (mask %0d of 511)", path, seen_scalars);
    for (int m = 0; m < 2; m++) begin
      if (!seen_kvp[m]) $fatal(1, "%s: missing kvp_hz_per_v %s", path, mode_name(m));
      if (!seen_startup[m]) $fatal(1, "%s: missing startup_s %s", path, mode_name(m));
      for (int k = 0; k < 8; k++)
        if (tune_count[m][k] == 1 || (ALL_CODES && tune_count[m][k] < 2))
          $fatal(1, "%s: missing tune %s %0d", path, mode_name(m), k);
    end
    if (ip_count[0] + ip_count[1] + ip_count[2] + ip_count[3] == 0 || ii_count == 0)
      $fatal(1, "%s: missing ip and ii", path);
    for (int k = 0; k < 4; k++)
      if ((has_slope_p[k] && slope_p[k] <= 0) || (has_slope_i && slope_i <= 0))
        $fatal(1, "%s: a charge slope must be positive", path);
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
    for (int k = 0; k < 4; k++)
      for (int i = 1; i < ip_count[k]; i++)
        for (int j = i; j > 0 && ip_v[k][j-1] > ip_v[k][j]; j--) begin
          t = ip_v[k][j]; ip_v[k][j] = ip_v[k][j-1]; ip_v[k][j-1] = t;
          t = ip_up[k][j]; ip_up[k][j] = ip_up[k][j-1]; ip_up[k][j-1] = t;
          t = ip_dn[k][j]; ip_dn[k][j] = ip_dn[k][j-1]; ip_dn[k][j-1] = t;
        end
    for (int i = 1; i < ii_count; i++)
      for (int j = i; j > 0 && ii_v[j-1] > ii_v[j]; j--) begin
        t = ii_v[j]; ii_v[j] = ii_v[j-1]; ii_v[j-1] = t;
        t = ii_up[j]; ii_up[j] = ii_up[j-1]; ii_up[j-1] = t;
        t = ii_dn[j]; ii_dn[j] = ii_dn[j-1]; ii_dn[j-1] = t;
      end
    for (int m = 0; m < 5; m++)
      for (int i = 1; i < q_count[m]; i++)
        for (int j = i; j > 0 && q_error[m][j-1] >= q_error[m][j]; j--) begin
          if (q_error[m][j-1] == q_error[m][j])
            $fatal(1, "%s: repeated error in %s", path, m == 4 ? "qi" : "qp");
          t = q_error[m][j]; q_error[m][j] = q_error[m][j-1]; q_error[m][j-1] = t;
          t = q_charge[m][j]; q_charge[m][j] = q_charge[m][j-1]; q_charge[m][j-1] = t;
        end
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_params: +params=PATH is required");
    parse_file();
    sort_tables();
    if (fref_hz <= 0 || r_ohm <= 0 || c2_f <= 0 || cint_f <= 0 || window_late_s <= 0 || window_early_s <= 0)
      $fatal(1, "%s: fref_hz, r_ohm, c2_f, cint_f, window_late_s and window_early_s must be positive", path);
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

  // Pump tables hold their end values outside the fitted range. A call without a trim
  // reads cp_prop at 2'b10.
  function automatic real pump_lookup(input bit integral, input bit down, input real v, input int trim = 2);
    int count = integral ? ii_count : ip_count[trim];
    real x0, x1, y0, y1;
    if (count == 0) $fatal(1, "%s: no ip lines at trim %0d", path, trim);
    if (count == 1 || v <= (integral ? ii_v[0] : ip_v[trim][0]))
      return integral ? (down ? ii_dn[0] : ii_up[0]) : (down ? ip_dn[trim][0] : ip_up[trim][0]);
    for (int i = 1; i < count; i++) begin
      x1 = integral ? ii_v[i] : ip_v[trim][i];
      if (v < x1) begin
        x0 = integral ? ii_v[i-1] : ip_v[trim][i-1];
        y0 = integral ? (down ? ii_dn[i-1] : ii_up[i-1]) : (down ? ip_dn[trim][i-1] : ip_up[trim][i-1]);
        y1 = integral ? (down ? ii_dn[i] : ii_up[i]) : (down ? ip_dn[trim][i] : ip_up[trim][i]);
        return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
      end
    end
    return integral ? (down ? ii_dn[count-1] : ii_up[count-1])
                    : (down ? ip_dn[trim][count-1] : ip_up[trim][count-1]);
  endfunction

  // Charge per comparison that the pump tables and the ideal PFD miss, C. A q table
  // is held at its end values outside its range. Without one, the measured slope less
  // the DC current at vcm, where the transfer run held the pumps, is applied over
  // +-20 ps of error and held beyond, because the excess gain fades past that.
  function automatic real excess_charge(input bit integral, input real error_s, input int trim = 2);
    int slot = integral ? 4 : trim;
    int count = q_count[slot];
    real dc, span = 20e-12;
    if (count > 0) begin
      if (error_s <= q_error[slot][0]) return q_charge[slot][0];
      for (int i = 1; i < count; i++)
        if (error_s < q_error[slot][i])
          return q_charge[slot][i-1] + (q_charge[slot][i] - q_charge[slot][i-1])
                 * (error_s - q_error[slot][i-1]) / (q_error[slot][i] - q_error[slot][i-1]);
      return q_charge[slot][count-1];
    end
    if (integral && !has_slope_i) $fatal(1, "%s: no slope_i and no qi lines", path);
    if (!integral && !has_slope_p[trim]) $fatal(1, "%s: no slope_p %0d and no qp %0d lines", path, trim, trim);
    dc = (pump_lookup(integral, 0, vcm_v, trim) + pump_lookup(integral, 1, vcm_v, trim)) / 2;
    return ((integral ? slope_i : slope_p[trim]) - dc)
           * (error_s > span ? span : (error_s < -span ? -span : error_s));
  endfunction

endmodule
