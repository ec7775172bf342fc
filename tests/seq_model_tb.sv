// Self-checking testbench of the sequencer driving the reset of the loop model.
`timescale 1ns / 1ps

module seq_model_tb;

  localparam realtime PERIOD = 3906.25;  // 256 kHz
  localparam realtime HALF = PERIOD / 2;
  localparam realtime SETTLE = 0.01;     // zero-delay RTL, checked just after each event
  localparam int WAKE_CLOCKS = 5;        // ENABLE high to READY, with a clock to spare

  logic clk = 1'b0;
  logic enable;
  logic clock_running = 1'b0;
  logic watching = 1'b0;
  logic run, rst, ready;
  logic dp, dn, settled;
  real u = 0.0;

  int passed = 0;
  int failed = 0;

  seq dut (.clk, .enable, .run, .rst, .ready);

  cadtrilevel_model loop_model (.clk, .enable, .run, .rst, .u, .dp, .dn, .settled);

  // CLOCK
  always begin
    #(HALF);
    if (clock_running)
      clk = ~clk;
  end

`include "check.svh"

  task automatic check_known(input string where);
    check((^{run, rst, ready, settled, dp, dn}) !== 1'bx,
          $sformatf("unknown output %s (run %b, rst %b, ready %b, settled %b, dp %b, dn %b)",
                    where, run, rst, ready, settled, dp, dn));
  endtask

  task automatic check_held(input string where);
    check_known(where);
    check(run === 1'b0 && rst === 1'b1 && ready === 1'b0,
          $sformatf("sequence not held %s (run %b, rst %b, ready %b)", where, run, rst, ready));
  endtask

  // READY may be high only while ENABLE is high, the model is out of reset and has settled.
  always @(ready or settled or enable or rst) begin
    #(SETTLE);
    if (watching) begin
      check_known("after a change of ready, settled, enable or rst");
      if (ready === 1'b1)
        check(enable === 1'b1 && rst === 1'b0 && settled === 1'b1,
              $sformatf("ready high with enable %b, rst %b and settled %b", enable, rst, settled));
    end
  end

  always @(clk) begin
    #(SETTLE);
    if (watching) begin
      check_known("on a clock edge");
      if (enable === 1'b0)
        check_held("on a clock edge with enable low");
    end
  end

  // ENABLE high with the clock running: READY must rise within WAKE_CLOCKS and stay high.
  task automatic check_wake(input string where);
    realtime started = $realtime;
    fork
      wait (ready === 1'b1);
      #(WAKE_CLOCKS * PERIOD);
    join_any
    disable fork;
    check(ready === 1'b1,
          $sformatf("no ready within %0d clocks %s", WAKE_CLOCKS, where));
    if (ready === 1'b1) begin
      #(SETTLE);
      check(settled === 1'b1, $sformatf("ready rose %0.3f ns after enable with the model unsettled %s",
                                        $realtime - started, where));
    end
  endtask

  task automatic check_steady(input int clocks, input string where);
    int falls = 0;
    fork
      forever begin
        @(negedge ready);
        falls++;
      end
      #(clocks * PERIOD);
    join_any
    disable fork;
    check(falls == 0 && ready === 1'b1, $sformatf("ready fell while steady %s", where));
  endtask

  // STIMULUS
  realtime widths [3] = '{100.0, 1000.0, 3500.0};

  initial begin

    // Power-down with the clock stopped
    // A two-state simulator has no X, so enable is driven high for a moment to give the reset an edge.
    enable = 1'bx;
    #5;
    enable = 1'b1;
    #5;
    enable = 1'b0;
    #100;
    watching = 1'b1;
    check_held("with enable low and the clock stopped");

    // Clock running, enable still low
    clock_running = 1'b1;
    #(4 * PERIOD);
    check_held("with enable low and the clock running");

    // Wake-up
    #(PERIOD / 3);
    enable = 1'b1;
    check_wake("after the first wake-up");
    check_steady(8, "after the first wake-up");

    // Short low pulses of enable at eight clock phases
    foreach (widths[w])
      for (int phase = 0; phase < 8; phase++) begin
        @(posedge clk);
        #(phase * PERIOD / 8 + 7.0);
        enable = 1'b0;
        #(widths[w] / 2);
        check_held($sformatf("halfway through a %0.0f ns low pulse at phase %0d/8", widths[w], phase));
        #(widths[w] / 2);
        enable = 1'b1;
        check_wake($sformatf("after a %0.0f ns low pulse at phase %0d/8", widths[w], phase));
        check_steady(2, $sformatf("after a %0.0f ns low pulse at phase %0d/8", widths[w], phase));
      end

    // Enable low with the clock stopped high, then low
    for (int level = 1; level >= 0; level--) begin
      wait (clk === level[0]);
      clock_running = 1'b0;
      #(HALF / 2);
      check(ready === 1'b1, "not ready before the clock stopped");
      enable = 1'b0;
      #(PERIOD);
      check_held($sformatf("with the clock stopped at %0d", level));
      #(5 * PERIOD);
      enable = 1'b1;
      #(2 * PERIOD);
      check_held($sformatf("after enable rose with the clock stopped at %0d", level));
      enable = 1'b0;
      #(PERIOD / 5);
      enable = 1'b1;
      #(PERIOD);
      check_held($sformatf("after a low pulse with the clock stopped at %0d", level));
      clock_running = 1'b1;
      check_wake($sformatf("after the clock restarted at %0d", level));
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
