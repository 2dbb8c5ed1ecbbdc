// Self-checking testbench of the model at two trim codes against its table's prediction.
`timescale 1ps / 1fs

module model_tb;

  localparam real PI = 3.141592653589793;

  real rf_p, rf_n;
  real out_a_p, out_a_n, out_b_p, out_b_n;
  logic lo_p, lo_n, range;
  logic [3:0] trim_a, trim_b;

  ssmix dut_a (
    .rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n),
    .trim0(trim_a[0]), .trim1(trim_a[1]), .trim2(trim_a[2]), .trim3(trim_a[3]), .range(range),
    .out_p(out_a_p), .out_n(out_a_n)
  );

  ssmix dut_b (
    .rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n),
    .trim0(trim_b[0]), .trim1(trim_b[1]), .trim2(trim_b[2]), .trim3(trim_b[3]), .range(range),
    .out_p(out_b_p), .out_n(out_b_n)
  );

  real f_lo, f_rf, f_if, pav_dbm, t_settle, tolerance, expected_a, expected_b;
  real amplitude, thevenin;
  int code_a, code_b, band, unknown;
  int failures;

  task automatic fail(input string message);
    $display("FAIL: %s", message);
    $fatal(1);
  endtask

  task automatic argument(input string name, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) fail({"no +", name, "="});
    if (!dut_a.is_number(text)) fail({"+", name, "=", text, " is not a number"});
    value = text.atoreal();
  endtask

  initial begin
    real value;
    argument("f_lo", f_lo);
    argument("f_rf", f_rf);
    argument("f_if", f_if);
    argument("pav_dbm", pav_dbm);
    argument("t_settle", t_settle);
    argument("tolerance", tolerance);
    argument("expected_a", expected_a);
    argument("expected_b", expected_b);
    argument("code_a", value);
    code_a = $rtoi(value);
    argument("code_b", value);
    code_b = $rtoi(value);
    argument("range", value);
    band = $rtoi(value);
    if (!$value$plusargs("unknown=%d", unknown)) unknown = 0;

    amplitude = $sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (pav_dbm / 10.0)) / 2.0;
    trim_a = code_a;
    trim_b = code_b;
    if (unknown) trim_b[3] = 1'bx;
    range = band;
    rf_p = 0.0;
    rf_n = 0.0;
    lo_p = 0;
    lo_n = 1;
  end

  // SOURCES
  // The RF moves half a step off the model's steps.

  initial begin
    #0.5;
    forever begin
      rf_p = amplitude * $sin(2.0 * PI * f_rf * $realtime * 1e-12);
      rf_n = -rf_p;
      #1;
    end
  end

  initial begin
    #1;
    forever begin
      lo_p = 1;
      lo_n = 0;
      #(0.5e12 / f_lo);
      lo_p = 0;
      lo_n = 1;
      #(0.5e12 / f_lo);
    end
  end

  // GAIN
  // The outputs are correlated with the IF over one IF period after t_settle,
  // against the Thevenin voltage of the pins.

  function automatic real gain_db(input real sum_cos, input real sum_sin, input real steps);
    return 20.0 * $log10(2.0 * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) / steps / (2.0 * thevenin));
  endfunction

  initial begin
    real t, difference_a, difference_b, gain_a, gain_b;
    real cos_a, sin_a, cos_b, sin_b;
    int steps;
    cos_a = 0.0;
    sin_a = 0.0;
    cos_b = 0.0;
    sin_b = 0.0;
    #0.25;
    while ($realtime * 1e-12 < t_settle) begin
      #1;
      if (out_a_p != out_a_p || out_a_n != out_a_n || out_b_p != out_b_p || out_b_n != out_b_n)
        fail($sformatf("an output is unknown at %.3f ns", $realtime * 1e-3));
    end
    steps = $rtoi(1e12 / f_if + 0.5);
    for (int k = 0; k < steps; k++) begin
      t = $realtime * 1e-12;
      if (out_a_p != out_a_p || out_a_n != out_a_n || out_b_p != out_b_p || out_b_n != out_b_n)
        fail($sformatf("an output is unknown at %.3f ns", t * 1e9));
      difference_a = out_a_p - out_a_n;
      difference_b = out_b_p - out_b_n;
      cos_a += difference_a * $cos(2.0 * PI * f_if * t);
      sin_a += difference_a * $sin(2.0 * PI * f_if * t);
      cos_b += difference_b * $cos(2.0 * PI * f_if * t);
      sin_b += difference_b * $sin(2.0 * PI * f_if * t);
      #1;
    end

    thevenin = amplitude * dut_a.r_term / (dut_a.r_source + dut_a.r_term);
    gain_a = gain_db(cos_a, sin_a, steps);
    gain_b = gain_db(cos_b, sin_b, steps);
    $display("code %0d: gain %.3f dB, table %.3f dB", code_a, gain_a, expected_a);
    $display("code %0d: gain %.3f dB, table %.3f dB", code_b, gain_b, expected_b);
    failures = 0;
    if (!(gain_a - expected_a <= tolerance && expected_a - gain_a <= tolerance)) failures++;
    if (!(gain_b - expected_b <= tolerance && expected_b - gain_b <= tolerance)) failures++;
    if (failures > 0) fail($sformatf("%0d of 2 codes outside %.2f dB of the table", failures, tolerance));
    $display("PASS");
    $finish;
  end

endmodule
