// Real-number model of the x3 sub-sampling mixer, pin for pin with the IP.
`timescale 1ps / 1fs

// Port          Type    Meaning
// rf_p, rf_n    real    EMF of the RF source behind its 50 ohm and 20 pF DC block, per side, in V
// lo_p, lo_n    logic   LO pins, phase 0 starts on the rising edge of lo_p, phase 180 on lo_n
// trim0..trim3  logic   trim code, trim0 least significant, read at each LO edge
// range         logic   0 for the 810 MHz LO, 1 for the 302 MHz LO
// out_p, out_n  real    IF outputs in V, NaN while any logic input is unknown
//
// The ports are one-way, so the model forms each RF pin's voltage itself from
// the EMF, the source and termination resistance of the table, and the current
// that the stacks draw. The table names the corner's parameters (model/params).

module ssmix #(
  parameter string TABLE = "",  // parameter table, else +ssmix_table=PATH
  parameter real STEP = 1.0     // integration step in ps
) (
  input  real  rf_p,
  input  real  rf_n,
  input  logic lo_p,
  input  logic lo_n,
  input  logic trim0,
  input  logic trim1,
  input  logic trim2,
  input  logic trim3,
  input  logic range,
  output real  out_p,
  output real  out_n
);

  localparam int AXIS = 64;
  localparam int GRID = 120000;
  localparam int WAVE = 2048;
  localparam int WAVES = 32;

  // TABLE CONTENTS

  localparam int SCALARS = 8;
  string scalar_names [SCALARS] = '{
    "vdd", "vcm", "r_source", "r_term", "c_block", "c_hold", "follower_pole", "wave_step"
  };
  real scalar_values [SCALARS];
  bit scalar_given [SCALARS];

  real vdd, vcm, r_source, r_term, c_block, c_hold, follower_pole, wave_step;

  // Axes and the follower's transfer, AXIS places each
  localparam int GATE = 0, PIN = 1, HOLD = 2, FOLLOWER_IN = 3, FOLLOWER_OUT = 4;
  string list_names [5] = '{"gate_axis", "pin_axis", "hold_axis", "follower_in", "follower_out"};
  real lists [5 * AXIS];
  int list_count [5];
  real conductance_table [GRID]; int conductance_count;
  int gate_count, pin_count, hold_count;

  // Gate waveforms of one stack after its LO edge, for each range and code:
  // hold side (ref path) and RF side (delayed path), from wave_start on
  real wave_hold [WAVES * WAVE];
  real wave_rf [WAVES * WAVE];
  real wave_start [WAVES];
  int wave_count [WAVES];
  bit wave_given [WAVES];

  // ERRORS

  task automatic fail(input string message);
    $display("error: ssmix: %s", message);
    $fatal(1);
  endtask

  // TOKEN READER
  // The table is a stream of whitespace-separated words, with comments from
  // a # to the end of its line.

  int table_file;
  string table_path;
  string line;
  int line_number;
  int cursor;

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == 8'd13;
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

  // Next word into word, or "" at the end of the file. A string passed out of
  // a nested automatic task crashes vvp, so the word is kept here.
  string word;

  task automatic next_word;
    int first;
    word = "";
    forever begin
      while (cursor < line.len() && is_space(line[cursor])) cursor++;
      if (cursor < line.len() && line[cursor] != "#") begin
        first = cursor;
        while (cursor < line.len() && !is_space(line[cursor])) cursor++;
        word = line.substr(first, cursor - 1);
        return;
      end
      if ($fgets(line, table_file) == 0) return;
      line_number++;
      cursor = 0;
    end
  endtask

  // Likewise the number read, since an output to an array element indexed by
  // an automatic variable crashes vvp
  real number;
  int count;

  task automatic next_number(input string what);
    next_word;
    if (word == "") fail($sformatf("%s ends where %s needs a number", table_path, what));
    if (!is_number(word))
      fail($sformatf("%s line %0d: %s is not a number for %s", table_path, line_number, word, what));
    number = word.atoreal();
  endtask

  task automatic next_count(input string what, input int most);
    next_number(what);
    count = $rtoi(number);
    if (number != count || count < 1 || count > most)
      fail($sformatf("%s line %0d: %s needs a count from 1 to %0d, not %g", table_path, line_number, what, most, number));
  endtask

  task automatic read_list(input int id);
    string what;
    what = list_names[id];
    if (list_count[id] > 0) fail($sformatf("%s repeats %s", table_path, what));
    next_count(what, AXIS);
    for (int i = 0; i < count; i++) begin
      next_number(what);
      lists[id * AXIS + i] = number;
      if (id != FOLLOWER_OUT && i > 0 && lists[id * AXIS + i] <= lists[id * AXIS + i - 1])
        fail($sformatf("%s line %0d: %s must rise", table_path, line_number, what));
    end
    list_count[id] = count;
  endtask

  task automatic read_wave;
    real start;
    int band, code, index;
    next_number("wave range");
    band = $rtoi(number);
    if (number != band || band < 0 || band > 1)
      fail($sformatf("%s line %0d: wave range must be 0 or 1", table_path, line_number));
    next_number("wave code");
    code = $rtoi(number);
    if (number != code || code < 0 || code > 15)
      fail($sformatf("%s line %0d: wave code must be 0 to 15", table_path, line_number));
    index = 16 * band + code;
    if (wave_given[index])
      fail($sformatf("%s line %0d repeats the wave of range %0d code %0d", table_path, line_number, band, code));
    next_number("wave start");
    start = number;
    next_count("wave", WAVE);
    for (int i = 0; i < count; i++) begin
      next_number("wave");
      wave_hold[index * WAVE + i] = number;
    end
    for (int i = 0; i < count; i++) begin
      next_number("wave");
      wave_rf[index * WAVE + i] = number;
    end
    wave_start[index] = start;
    wave_count[index] = count;
    wave_given[index] = 1;
  endtask

  function automatic int list_id(input string word);
    for (int k = 0; k < 5; k++)
      if (list_names[k] == word) return k;
    return -1;
  endfunction

  task automatic read_table(input string path);
    int k, found;
    string name;
    table_path = path;
    table_file = $fopen(path, "r");
    if (table_file == 0) fail($sformatf("cannot open the parameter table %s", path));
    line = "";
    cursor = 0;
    line_number = 0;

    forever begin
      next_word;
      if (word == "") break;
      name = word;
      found = -1;
      for (k = 0; k < SCALARS; k++)
        if (scalar_names[k] == name) found = k;
      if (found >= 0) begin
        if (scalar_given[found]) fail($sformatf("%s line %0d repeats %s", path, line_number, name));
        next_number(name);
        scalar_values[found] = number;
        scalar_given[found] = 1;
      end else if (list_id(name) >= 0) begin
        read_list(list_id(name));
      end else if (name == "conductance") begin
        if (conductance_count > 0) fail($sformatf("%s repeats conductance", path));
        next_count(name, GRID);
        conductance_count = count;
        for (int i = 0; i < conductance_count; i++) begin
          next_number(name);
          conductance_table[i] = number;
          if (conductance_table[i] < 0.0)
            fail($sformatf("%s line %0d: a negative conductance", path, line_number));
        end
      end else if (name == "wave") begin
        read_wave;
      end else begin
        fail($sformatf("%s line %0d names an unknown entry %s", path, line_number, name));
      end
    end
    $fclose(table_file);

    for (k = 0; k < SCALARS; k++)
      if (!scalar_given[k]) fail($sformatf("%s does not give %s", path, scalar_names[k]));
    vdd = scalar_values[0];
    vcm = scalar_values[1];
    r_source = scalar_values[2];
    r_term = scalar_values[3];
    c_block = scalar_values[4];
    c_hold = scalar_values[5];
    follower_pole = scalar_values[6];
    wave_step = scalar_values[7];
    if (vdd <= 0.0 || r_source <= 0.0 || r_term <= 0.0 || c_block <= 0.0 || c_hold <= 0.0
        || follower_pole <= 0.0 || wave_step <= 0.0)
      fail($sformatf("%s gives a value that must be above zero", path));

    gate_count = list_count[GATE];
    pin_count = list_count[PIN];
    hold_count = list_count[HOLD];
    if (gate_count < 2 || pin_count < 2 || hold_count < 2)
      fail($sformatf("%s needs gate_axis, pin_axis and hold_axis of two points or more", path));
    if (conductance_count != gate_count * gate_count * pin_count * hold_count)
      fail($sformatf("%s gives %0d conductances for a grid of %0d", path, conductance_count,
                     gate_count * gate_count * pin_count * hold_count));
    if (list_count[FOLLOWER_IN] < 2 || list_count[FOLLOWER_OUT] != list_count[FOLLOWER_IN])
      fail($sformatf("%s needs follower_in and follower_out of one length, two or more", path));
    for (k = 0; k < WAVES; k++)
      if (!wave_given[k]) fail($sformatf("%s has no wave of range %0d code %0d", path, k / 16, k % 16));
  endtask

  // INTERPOLATION

  // Position on an axis as index plus fraction, held to its ends
  function real locate(input int id, input real x);
    int low, high, middle, count, base;
    count = list_count[id];
    base = id * AXIS;
    if (x <= lists[base]) return 0.0;
    if (x >= lists[base + count - 1]) return count - 1.0;
    low = 0;
    high = count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (lists[base + middle] <= x) low = middle; else high = middle;
    end
    return low + (x - lists[base + low]) / (lists[base + high] - lists[base + low]);
  endfunction

  function int below(input real position, input int count);
    int i;
    i = $rtoi(position);
    return i > count - 2 ? count - 2 : i;
  endfunction

  // Stack conductance from the RF pin to the hold node, multilinear in the
  // two gate voltages and the two channel voltages. The gate positions are
  // found once a step for both pins (set_gates).
  int gate_base [2];
  real gate_fraction [2];

  task set_gates(input real gate_rf, input real gate_hold);
    real position;
    position = locate(GATE, gate_rf);
    gate_base[0] = below(position, gate_count);
    gate_fraction[0] = position - gate_base[0];
    position = locate(GATE, gate_hold);
    gate_base[1] = below(position, gate_count);
    gate_fraction[1] = position - gate_base[1];
  endtask

  function real conductance(input real pin, input real hold);
    real position, fp, fh, sum;
    int ip, ih, base, step_rf, step_hold;
    position = locate(PIN, pin);
    ip = below(position, pin_count);
    fp = position - ip;
    position = locate(HOLD, hold);
    ih = below(position, hold_count);
    fh = position - ih;
    step_hold = pin_count * hold_count;
    step_rf = gate_count * step_hold;
    base = (gate_base[0] * gate_count + gate_base[1]) * step_hold + ip * hold_count + ih;
    sum = (1.0 - gate_fraction[0]) * (1.0 - gate_fraction[1]) * corner(base, fp, fh);
    if (gate_fraction[1] != 0.0)
      sum = sum + (1.0 - gate_fraction[0]) * gate_fraction[1] * corner(base + step_hold, fp, fh);
    if (gate_fraction[0] != 0.0) begin
      sum = sum + gate_fraction[0] * (1.0 - gate_fraction[1]) * corner(base + step_rf, fp, fh);
      if (gate_fraction[1] != 0.0)
        sum = sum + gate_fraction[0] * gate_fraction[1] * corner(base + step_rf + step_hold, fp, fh);
    end
    return sum;
  endfunction

  // Bilinear in the channel voltages at one pair of gate points
  function real corner(input int base, input real fp, input real fh);
    return (1.0 - fp) * ((1.0 - fh) * conductance_table[base] + fh * conductance_table[base + 1])
      + fp * ((1.0 - fh) * conductance_table[base + hold_count] + fh * conductance_table[base + hold_count + 1]);
  endfunction

  function real follower(input real x);
    real position;
    int i;
    int base;
    position = locate(FOLLOWER_IN, x);
    i = below(position, list_count[FOLLOWER_IN]);
    base = FOLLOWER_OUT * AXIS + i;
    return lists[base] + (position - i) * (lists[base + 1] - lists[base]);
  endfunction

  // Gate voltages of a stack at offset seconds after its LO edge; zero outside
  // the recorded wave, where the stack is off
  task gates(input int index, input real offset, output real hold_side, output real rf_side, output bit open);
    real x;
    int i;
    open = 0;
    hold_side = 0.0;
    rf_side = 0.0;
    x = (offset - wave_start[index]) / wave_step;
    if (x < 0.0 || x > wave_count[index] - 1) return;
    i = $rtoi(x);
    if (i > wave_count[index] - 2) i = wave_count[index] - 2;
    x = x - i;
    hold_side = wave_hold[index * WAVE + i] + x * (wave_hold[index * WAVE + i + 1] - wave_hold[index * WAVE + i]);
    rf_side = wave_rf[index * WAVE + i] + x * (wave_rf[index * WAVE + i + 1] - wave_rf[index * WAVE + i]);
    open = 1;
  endtask

  // STATE

  real edge_0, edge_180;          // times of the last LO edges, s
  int index_0, index_180;         // wave index of each phase
  bit known_0, known_180;
  real emf_p, emf_n;              // EMF after the DC block
  real last_rf_p, last_rf_n;
  real pin_p, pin_n;
  real hold_p, hold_n;
  real filtered_p, filtered_n;    // follower inputs after its pole
  real r_thevenin, divider, block_tau, follower_tau, h;
  real nan;
  bit started;
  real p_hold_0, p_rf_0, p_hold_180, p_rf_180;  // gate voltages of both phases
  bit open_0, open_180;

  function bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  function int wave_index;
    return 16 * range + 8 * trim3 + 4 * trim2 + 2 * trim1 + trim0;
  endfunction

  function bit inputs_known;
    return !(unknown(trim0) || unknown(trim1) || unknown(trim2) || unknown(trim3) || unknown(range));
  endfunction

  always @(posedge lo_p) begin
    edge_0 = $realtime * 1e-12;
    known_0 = inputs_known();
    if (known_0) index_0 = wave_index();
  end

  always @(posedge lo_n) begin
    edge_180 = $realtime * 1e-12;
    known_180 = inputs_known();
    if (known_180) index_180 = wave_index();
  end

  // Pin voltage against the stacks to both hold nodes, with each conductance
  // taken at the pin voltage of the step before
  task solve_pin(input real thevenin, input real last_pin, input bit open_a, input real hold_a,
                 input bit open_b, input real hold_b, output real pin, output real g_a, output real g_b);
    g_a = 0.0;
    g_b = 0.0;
    if (open_a) begin
      set_gates(p_rf_0, p_hold_0);
      g_a = conductance(last_pin, hold_a);
    end
    if (open_b) begin
      set_gates(p_rf_180, p_hold_180);
      g_b = conductance(last_pin, hold_b);
    end
    pin = (thevenin / r_thevenin + g_a * hold_a + g_b * hold_b) / (1.0 / r_thevenin + g_a + g_b);
  endtask

  function real settle(input real v, input real target, input real rate);
    return target + (v - target) * $exp(-rate * h);
  endfunction

  initial begin
    string path;
    path = TABLE;
    if (path == "" && !$value$plusargs("ssmix_table=%s", path)) fail("no TABLE parameter and no +ssmix_table=PATH");
    read_table(path);

    nan = $bitstoreal(64'h7ff8_0000_0000_0000);
    h = STEP * 1e-12;
    r_thevenin = r_source * r_term / (r_source + r_term);
    divider = r_term / (r_source + r_term);
    block_tau = (r_source + r_term) * c_block;
    follower_tau = 1.0 / (2.0 * 3.141592653589793 * follower_pole);
    edge_0 = -1.0;
    edge_180 = -1.0;
    hold_p = vcm;
    hold_n = vcm;
    filtered_p = vcm;
    filtered_n = vcm;
    pin_p = vcm;
    pin_n = vcm;
    emf_p = 0.0;
    emf_n = 0.0;
    out_p = follower(vcm);
    out_n = follower(vcm);
    started = 0;

    forever begin
      #(STEP);
      step;
    end
  end

  // ONE STEP

  task step;
    real t, g_p0, g_n0, g_p180, g_n180, g_p, g_n, target;

    t = $realtime * 1e-12;
    if (!started) begin
      last_rf_p = rf_p;
      last_rf_n = rf_n;
      started = 1;
    end

    // DC block: high pass through the source and termination
    emf_p = (emf_p + rf_p - last_rf_p) * block_tau / (block_tau + h);
    emf_n = (emf_n + rf_n - last_rf_n) * block_tau / (block_tau + h);
    last_rf_p = rf_p;
    last_rf_n = rf_n;

    open_0 = 0;
    open_180 = 0;
    if (edge_0 >= 0.0 && known_0) gates(index_0, t - edge_0, p_hold_0, p_rf_0, open_0);
    if (edge_180 >= 0.0 && known_180) gates(index_180, t - edge_180, p_hold_180, p_rf_180, open_180);

    // Phase 0 takes rf_p to hold_p and rf_n to hold_n, phase 180 crosses them
    solve_pin(vcm + divider * emf_p, pin_p, open_0, hold_p, open_180, hold_n, pin_p, g_p0, g_p180);
    solve_pin(vcm + divider * emf_n, pin_n, open_0, hold_n, open_180, hold_p, pin_n, g_n0, g_n180);

    g_p = g_p0 + g_n180;
    if (g_p > 0.0) begin
      target = (g_p0 * pin_p + g_n180 * pin_n) / g_p;
      hold_p = settle(hold_p, target, g_p / c_hold);
    end
    g_n = g_n0 + g_p180;
    if (g_n > 0.0) begin
      target = (g_n0 * pin_n + g_p180 * pin_p) / g_n;
      hold_n = settle(hold_n, target, g_n / c_hold);
    end

    filtered_p = settle(filtered_p, hold_p, 1.0 / follower_tau);
    filtered_n = settle(filtered_n, hold_n, 1.0 / follower_tau);
    if (unknown(lo_p) || unknown(lo_n) || !inputs_known()) begin
      out_p = nan;
      out_n = nan;
    end else begin
      out_p = follower(filtered_p);
      out_n = follower(filtered_n);
    end
  endtask

endmodule
