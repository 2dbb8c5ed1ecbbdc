// Real-number model of the x3 sub-sampling mixer from the RF pins to the IF outputs.
module ssmix;

  localparam int COUNT = 16;

  string names [COUNT] = '{
    "f_lo", "f_rf", "pav_dbm", "vcm", "r_source", "r_term", "c_hold", "tau_h",
    "t_window", "v_overdrive", "follower_gain", "follower_pole",
    "t_stop", "t_step", "t_out", "t_save"
  };
  real values [COUNT];
  bit given [COUNT];

  // An optional table of the conduction over the window, POINTS values from its
  // start to its end, each a share of the full stack conductance
  localparam int POINTS = 16;
  real shape [POINTS];
  bit shape_given [POINTS];
  int shape_count;

  real f_lo, f_rf, pav_dbm, vcm, r_source, r_term, c_hold, tau_h;
  real t_window, v_overdrive, follower_gain, follower_pole;
  real t_stop, t_step, t_out, t_save;

  real pi;
  real r_th;                         // Thevenin resistance of a pin
  real g_switch;                     // switch conductance at vcm
  real amplitude;                    // Thevenin amplitude of each pin
  real tau_follower;
  real half_period;

  // ERRORS

  task automatic fail(input string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  // PARAMETER FILE

  function automatic string trimmed(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" ||
                             text[last] == "\n" || text[last] == "\r")) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // A plain decimal number with an optional exponent. atoreal alone would
  // take a leading number from garbage such as 1.5e3x, and takes nan and inf.
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic int index_of(input string name);
    for (int k = 0; k < COUNT; k++)
      if (names[k] == name) return k;
    return -1;
  endfunction

  task automatic read_parameters(input string path);
    int file, number, split, k;
    string line, name, text, text_index;
    real value;

    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("cannot open the parameter file %s", path));

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      line = trimmed(line);
      if (line == "" || line[0] == "#") continue;

      split = -1;
      for (int i = 0; i < line.len() && split < 0; i++)
        if (line[i] == "=") split = i;
      if (split <= 0) fail($sformatf("%s line %0d is not name = value: %s", path, number, line));
      name = trimmed(line.substr(0, split - 1));
      text = "";
      if (split + 1 < line.len()) text = trimmed(line.substr(split + 1, line.len() - 1));

      if (name.len() == 10 && name.substr(0, 7) == "profile_" && is_digit(name[8]) && is_digit(name[9])) begin
        text_index = name.substr(8, 9);
        k = text_index.atoi();
        if (k >= POINTS) fail($sformatf("%s line %0d names an unknown parameter %s", path, number, name));
        if (shape_given[k]) fail($sformatf("%s line %0d repeats %s", path, number, name));
        value = text.atoreal();
        if (!is_number(text) || value < 0.0 || value > 1.0)
          fail($sformatf("%s line %0d: %s = %s is not a number from 0 to 1", path, number, name, text));
        shape[k] = value;
        shape_given[k] = 1;
        shape_count++;
        continue;
      end
      k = index_of(name);
      if (k < 0) fail($sformatf("%s line %0d names an unknown parameter %s", path, number, name));
      if (given[k]) fail($sformatf("%s line %0d repeats %s", path, number, name));
      value = text.atoreal();
      if (!is_number(text) || value != value || value - value != 0.0)
        fail($sformatf("%s line %0d: %s = %s is not a finite number", path, number, name, text));
      values[k] = value;
      given[k] = 1;
    end
    $fclose(file);

    for (k = 0; k < COUNT; k++)
      if (!given[k]) fail($sformatf("%s does not give %s", path, names[k]));
    if (shape_count != 0 && shape_count != POINTS)
      fail($sformatf("%s gives %0d of the %0d profile points", path, shape_count, POINTS));

    f_lo = values[0];
    f_rf = values[1];
    pav_dbm = values[2];
    vcm = values[3];
    r_source = values[4];
    r_term = values[5];
    c_hold = values[6];
    tau_h = values[7];
    t_window = values[8];
    v_overdrive = values[9];
    follower_gain = values[10];
    follower_pole = values[11];
    t_stop = values[12];
    t_step = values[13];
    t_out = values[14];
    t_save = values[15];
  endtask

  task automatic check_parameters;
    if (f_lo <= 0.0) fail("f_lo must be above zero");
    if (f_rf <= 0.0) fail("f_rf must be above zero");
    if (r_source <= 0.0) fail("r_source must be above zero");
    if (r_term <= 0.0) fail("r_term must be above zero");
    if (c_hold <= 0.0) fail("c_hold must be above zero");
    if (tau_h <= 0.0) fail("tau_h must be above zero");
    if (tau_h / c_hold <= r_source * r_term / (r_source + r_term))
      fail("tau_h / c_hold must be above the pin's Thevenin resistance");
    if (t_window <= 0.0 || t_window >= 0.5 / f_lo) fail("t_window must lie between zero and half the LO period");
    if (v_overdrive <= 0.0) fail("v_overdrive must be above zero");
    if (follower_gain <= 0.0) fail("follower_gain must be above zero");
    if (follower_pole <= 0.0) fail("follower_pole must be above zero");
    if (t_step <= 0.0) fail("t_step must be above zero");
    if (t_step > 0.25 / f_rf) fail("t_step must be at most a quarter of the RF period");
    if (t_out <= 0.0) fail("t_out must be above zero");
    if (t_save < 0.0) fail("t_save must not be negative");
    if (t_save >= t_stop) fail("t_save must be below t_stop");
  endtask

  // CIRCUIT

  // Unloaded pin voltage, with sign +1 for rf_p and -1 for rf_n
  function automatic real thevenin(input real t, input real sign);
    return vcm + sign * amplitude * $sin(2.0 * pi * f_rf * t);
  endfunction

  // Share of the full stack conductance at time offset inside a window, linear
  // between the table's points, or 1 without a table
  function automatic real tabulated(input real offset);
    real x;
    int i;
    if (shape_count == 0) return 1.0;
    x = offset / t_window * (POINTS - 1);
    if (x <= 0.0) return shape[0];
    if (x >= POINTS - 1) return shape[POINTS - 1];
    i = $rtoi(x);
    return shape[i] + (x - i) * (shape[i + 1] - shape[i]);
  endfunction

  real share_now;                    // profile at the time being stepped

  function automatic real conductance(input real v_low);
    real share;
    share = 1.0 - (v_low - vcm) / v_overdrive;
    return share > 0.0 ? g_switch * share * share_now : 0.0;
  endfunction

  function automatic real divider(input real u, input real v, input real g);
    return u - r_th * (u - v) * g / (1.0 + r_th * g);
  endfunction

  // The switch's source is the lower of its terminals, and the pin's side
  // depends on the conductance, so the conductance is taken once at the
  // unloaded pin and once more at the loaded one.
  function automatic real path_conductance(input real u, input real v);
    real g;
    g = conductance(u < v ? u : v);
    return conductance(divider(u, v, g) < v ? divider(u, v, g) : v);
  endfunction

  // Exact for a drive that moves linearly from u0 to u1 over the step h
  function automatic real settle(input real v, input real u0, input real u1, input real h, input real tau);
    real x, decay, weight;
    if (h <= 0.0) return v;
    x = h / tau;
    decay = $exp(-x);
    weight = x < 1e-4 ? 0.5 + x / 12.0 : 1.0 / (1.0 - decay) - 1.0 / x;
    return v + (u0 + weight * (u1 - u0) - v) * (1.0 - decay);
  endfunction

  // Hold node driven through the series path from a pin whose Thevenin
  // voltage moves from u0 to u1
  function automatic real charge(input real v, input real u0, input real u1, input real h);
    real g;
    g = path_conductance(0.5 * (u0 + u1), v);
    if (g <= 0.0) return v;
    return settle(v, u0, u1, h, c_hold * (r_th + 1.0 / g));
  endfunction

  function automatic real pin(input real u, input real v);
    return divider(u, v, path_conductance(u, v));
  endfunction

  // RUN

  string params_path, out_path;
  int out_file;
  real t, t_next, h, boundary, next_row;
  int half, row;
  bit window_open, done;
  real th_p, th_n, th_p_next, th_n_next;
  real hold_p, hold_n, hold_p_next, hold_n_next, out_p, out_n;
  real pin_p, pin_n;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) fail("no +params=PATH");
    if (!$value$plusargs("out=%s", out_path)) fail("no +out=PATH");
    read_parameters(params_path);
    check_parameters;

    pi = 4.0 * $atan(1.0);
    r_th = r_source * r_term / (r_source + r_term);
    g_switch = 1.0 / (tau_h / c_hold - r_th);
    // The source is rated as 100 ohm differential, whatever r_source is
    amplitude = 0.5 * $sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (pav_dbm / 10.0)) * r_term / (r_source + r_term);
    tau_follower = 1.0 / (2.0 * pi * follower_pole);
    half_period = 0.5 / f_lo;

    out_file = $fopen(out_path, "w");
    if (out_file == 0) fail($sformatf("cannot write %s", out_path));
    $fdisplay(out_file, "time rf if hold");

    // A rising LO edge at t = 0 opens the first phase-0 window
    t = 0.0;
    half = 0;
    window_open = 1;
    boundary = t_window;
    row = 0;
    next_row = t_save;
    done = 0;
    hold_p = vcm;
    hold_n = vcm;
    out_p = follower_gain * vcm;
    out_n = follower_gain * vcm;
    th_p = thevenin(0.0, 1.0);
    th_n = thevenin(0.0, -1.0);

    while (!done) begin
      t_next = t + t_step;
      if (boundary < t_next) t_next = boundary;
      if (next_row < t_next) t_next = next_row;
      h = t_next - t;
      th_p_next = thevenin(t_next, 1.0);
      th_n_next = thevenin(t_next, -1.0);

      // Phase 0 on even half periods, crossed paths on odd ones
      hold_p_next = hold_p;
      hold_n_next = hold_n;
      share_now = tabulated(0.5 * (t + t_next) - half * half_period);
      if (window_open && half % 2 == 0) begin
        hold_p_next = charge(hold_p, th_p, th_p_next, h);
        hold_n_next = charge(hold_n, th_n, th_n_next, h);
      end else if (window_open) begin
        hold_n_next = charge(hold_n, th_p, th_p_next, h);
        hold_p_next = charge(hold_p, th_n, th_n_next, h);
      end

      out_p = settle(out_p, follower_gain * hold_p, follower_gain * hold_p_next, h, tau_follower);
      out_n = settle(out_n, follower_gain * hold_n, follower_gain * hold_n_next, h, tau_follower);
      hold_p = hold_p_next;
      hold_n = hold_n_next;
      th_p = th_p_next;
      th_n = th_n_next;
      t = t_next;

      // Window edges
      if (t == boundary && window_open) begin
        window_open = 0;
        half++;
        boundary = half * half_period;
      end else if (t == boundary) begin
        window_open = 1;
        boundary = half * half_period + t_window;
      end

      if (t == next_row) begin
        pin_p = th_p;
        pin_n = th_n;
        share_now = tabulated(t - half * half_period);
        if (window_open && half % 2 == 0) begin
          pin_p = pin(th_p, hold_p);
          pin_n = pin(th_n, hold_n);
        end else if (window_open) begin
          pin_p = pin(th_p, hold_n);
          pin_n = pin(th_n, hold_p);
        end
        $fdisplay(out_file, "%.10e %.10e %.10e %.10e", t, pin_p - pin_n, out_p - out_n, hold_p - hold_n);

        // The last row is at t_stop, also where t_out does not divide the span
        done = t >= t_stop;
        row++;
        next_row = t_save + row * t_out;
        if (next_row > t_stop - 1e-6 * t_out) next_row = t_stop;
      end
    end

    $fclose(out_file);
  end

endmodule
