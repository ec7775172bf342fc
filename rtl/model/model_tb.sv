// Runs the loop model from reset on a DC level or a sine and writes one code per clock.
`timescale 1ns / 1ps
module model_tb;

  localparam real HALF_PERIOD_NS = 1953.125;    // 256 kHz
  localparam real CLOCK_HZ = 256000.0;
  localparam real PI = 3.14159265358979323846;
  localparam int  RESET_CLOCKS = 4;

  logic clk;
  logic enable;
  logic run;
  logic rst;
  real  u;
  logic dp;
  logic dn;
  logic settled;

  cadtrilevel_model dut (
    .clk(clk), .enable(enable), .run(run), .rst(rst), .u(u),
    .dp(dp), .dn(dn), .settled(settled)
  );

  // SETTLED TIME
  real enable_time;
  real settled_time;

  always @(posedge settled)
    if (settled_time < 0.0)
      settled_time = $realtime;

  initial begin
    int    points;
    int    settle;
    real   dc_fs;
    real   amplitude_dbfs;
    real   frequency_hz;
    real   phase_deg;
    real   amplitude_v;
    bit    sine;
    string path;
    int    file;
    int    both_high;
    int    sum;
    real   x1_peak;
    real   x2_peak;
    real   x1_low, x1_high;

    // PLUSARGS
    points = 65536;
    settle = 0;
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("settle=%d", settle));
    phase_deg = 0.0;
    void'($value$plusargs("phase_deg=%f", phase_deg));
    sine = $value$plusargs("amplitude_dbfs=%f", amplitude_dbfs);
    if (sine) begin
      if (!$value$plusargs("frequency_hz=%f", frequency_hz))
        $fatal(1, "model_tb: +amplitude_dbfs needs +frequency_hz");
      if ($value$plusargs("dc_fs=%f", dc_fs))
        $fatal(1, "model_tb: give +dc_fs or +amplitude_dbfs, not both");
    end else if (!$value$plusargs("dc_fs=%f", dc_fs))
      $fatal(1, "model_tb: give +dc_fs=X or +amplitude_dbfs=X +frequency_hz=F");
    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "model_tb: give +codes=FILE");
    if (points < 1 || settle < 0)
      $fatal(1, "model_tb: +points must be positive and +settle not negative");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "model_tb: cannot write %s", path);

    // POWER-UP AND RESET
    clk = 1'b0;
    enable = 1'b0;
    run = 1'b0;
    rst = 1'b1;
    u = 0.0;
    settled_time = -1.0;
    #100;
    enable = 1'b1;
    enable_time = $realtime;
    amplitude_v = dut.vref_v * (sine ? 10.0 ** (amplitude_dbfs / 20.0) : dc_fs);
    #(HALF_PERIOD_NS);
    for (int clock = 0; clock < RESET_CLOCKS; clock++) begin
      clk = 1'b1;
      run = 1'b1;
      #(HALF_PERIOD_NS) clk = 1'b0;
      #(HALF_PERIOD_NS);
    end

    // CONVERSION
    both_high = 0;
    sum = 0;
    x1_peak = 0.0;
    x2_peak = 0.0;
    x1_low = 0.0;
    x1_high = 0.0;
    // The input of clock n is applied at the start of its phase 1, and the reset is released on
    // the first of them as the sequencer does. Codes and states are read at the end of phase 2.
    for (int clock = 0; clock < settle + points; clock++) begin
      if (clock == 0)
        rst = 1'b0;
      u = sine ? amplitude_v * $sin(2.0 * PI * frequency_hz * clock / CLOCK_HZ + PI * phase_deg / 180.0)
               : amplitude_v;
      clk = 1'b1;
      #(HALF_PERIOD_NS) clk = 1'b0;
      #(HALF_PERIOD_NS);
      if (clock >= settle) begin
        if (dp && dn)
          both_high++;
        sum += int'(dp) - int'(dn);
        $fwrite(file, "%0d\n", int'(dp) - int'(dn));
        if (dut.x1 > x1_high) x1_high = dut.x1;
        if (dut.x1 < x1_low) x1_low = dut.x1;
        if (dut.x2 > x2_peak) x2_peak = dut.x2;
        if (-dut.x2 > x2_peak) x2_peak = -dut.x2;
      end
    end
    $fclose(file);

    // FIGURES
    $display("clocks = %0d", points);
    $display("mean_code = %.6f", real'(sum) / points);
    $display("both_high = %0d", both_high);
    x1_peak = x1_high;
    if (-x1_low > x1_peak)
      x1_peak = -x1_low;
    $display("x1_peak_v = %.6f", x1_peak);
    $display("x1_high_v = %.6f", x1_high);
    $display("x1_low_v = %.6f", x1_low);
    $display("x2_peak_v = %.6f", x2_peak);
    $display("integ1_offset_v = %.9e", dut.integ1_offset_v);
    if (settled_time < 0.0)
      $display("settled_us = none");
    else
      $display("settled_us = %.3f", (settled_time - enable_time) / 1000.0);
    $finish;
  end

endmodule
