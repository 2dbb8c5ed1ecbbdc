// Drives the model as the chain benches drive the IP and writes its waveforms.
`timescale 1ps / 1fs

module ssmix_run;

  real rf_p, rf_n, out_p, out_n;
  logic lo_p, lo_n, range;
  logic [3:0] trim;

  ssmix dut (
    .rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .range(range),
    .out_p(out_p), .out_n(out_n)
  );

  real f_lo, f_rf, pav_dbm, t_save, t_stop, t_out, amplitude, pi;
  int code, band, out_file;
  string out_path;

  task automatic fail(input string message);
    $display("error: ssmix_run: %s", message);
    $fatal(1);
  endtask

  task automatic real_argument(input string name, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) fail({"no +", name, "="});
    if (!dut.is_number(text)) fail({"+", name, "=", text, " is not a number"});
    value = text.atoreal();
  endtask

  initial begin
    real value;
    pi = 3.141592653589793;
    real_argument("f_lo", f_lo);
    real_argument("f_rf", f_rf);
    real_argument("pav_dbm", pav_dbm);
    real_argument("t_save", t_save);
    real_argument("t_stop", t_stop);
    real_argument("t_out", t_out);
    real_argument("code", value);
    code = $rtoi(value);
    if (value != code || code < 0 || code > 15) fail("+code must be 0 to 15");
    real_argument("range", value);
    band = $rtoi(value);
    if (value != band || band < 0 || band > 1) fail("+range must be 0 or 1");
    if (f_lo <= 0.0 || f_rf <= 0.0 || t_out <= 0.0 || t_save < 0.0 || t_stop <= t_save)
      fail("the run needs f_lo, f_rf and t_out above zero and t_save below t_stop");
    if (!$value$plusargs("out=%s", out_path)) fail("no +out=PATH");

    // EMF per side for the power available from the 100 ohm differential source
    amplitude = $sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (pav_dbm / 10.0)) / 2.0;
    trim = code;
    range = band;
    rf_p = 0.0;
    rf_n = 0.0;
    lo_p = 0;
    lo_n = 1;

    out_file = $fopen(out_path, "w");
    if (out_file == 0) fail({"cannot write ", out_path});
    $fdisplay(out_file, "time rf if hold");
  end

  // SOURCES
  // The RF moves half a step off the model's steps, so that no race decides
  // which value a step reads.

  initial begin
    #0.5;
    forever begin
      rf_p = amplitude * $sin(2.0 * pi * f_rf * $realtime * 1e-12);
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

  // RECORD
  // Rows fall a quarter step after the model's steps.

  initial begin
    real t;
    int row;
    row = 0;
    #(t_save * 1e12 + 0.25);
    forever begin
      t = $realtime * 1e-12;
      $fdisplay(out_file, "%.6e %.9e %.9e %.9e", t, dut.pin_p - dut.pin_n, out_p - out_n, dut.hold_p - dut.hold_n);
      if (out_p != out_p || out_n != out_n) fail("an output is unknown");
      if (t >= t_stop) begin
        $fclose(out_file);
        $finish;
      end
      row++;
      #(t_save * 1e12 + 0.25 + row * t_out * 1e12 - $realtime);
    end
  end

endmodule
