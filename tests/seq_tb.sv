// Self-checking testbench of the wake-up sequencer.
`timescale 1ns / 1ps

module seq_tb;

  localparam realtime PERIOD = 3906.25;  // 256 kHz
  localparam realtime HALF = PERIOD / 2;
  localparam realtime SETTLE = 0.01;     // zero-delay RTL, checked just after each event

  logic clk = 1'b0;
  logic enable;
  logic clock_running = 1'b0;
  logic run, rst, ready;

  int passed = 0;
  int failed = 0;

  seq dut (.clk, .enable, .run, .rst, .ready);

  // CLOCK
  always begin
    #(HALF);
    if (clock_running)
      clk = ~clk;
  end

  // EVENT LOG
  realtime run_changed, rst_changed, ready_changed;
  int run_changes, rst_changes, ready_changes;

  always @(run) begin
    run_changed = $realtime;
    run_changes++;
  end

  always @(rst) begin
    rst_changed = $realtime;
    rst_changes++;
  end

  always @(ready) begin
    ready_changed = $realtime;
    ready_changes++;
  end

  task automatic clear_log;
    run_changes = 0;
    rst_changes = 0;
    ready_changes = 0;
  endtask

`include "check.svh"

  task automatic check_known(input string where);
    check((^{run, rst, ready}) !== 1'bx,
          $sformatf("unknown output %s (run %b, rst %b, ready %b)", where, run, rst, ready));
  endtask

  task automatic check_reset_state(input string where);
    check_known(where);
    check(run === 1'b0 && rst === 1'b1 && ready === 1'b0,
          $sformatf("not in reset %s (run %b, rst %b, ready %b)", where, run, rst, ready));
  endtask

  function automatic bit near(input realtime actual, input realtime expected);
    return actual > expected - SETTLE && actual < expected + SETTLE;
  endfunction

  // Enable has just risen with the clock running. The first falling edge arms the
  // synchroniser, run follows on the next rising edge, rst falls two periods later and
  // ready one period after that.
  task automatic check_wake(input string where);
    realtime run_expected;
    clear_log();
    @(negedge clk);
    @(posedge clk);
    run_expected = $realtime;
    #(3 * PERIOD + PERIOD / 4);
    check_known(where);
    check(run === 1'b1 && run_changes == 1 && near(run_changed, run_expected),
          $sformatf("run %s: %0d changes, last at %0.3f, expected %0.3f",
                    where, run_changes, run_changed, run_expected));
    check(rst === 1'b0 && rst_changes == 1 && near(rst_changed, run_expected + 2 * PERIOD),
          $sformatf("rst %s: %0d changes, last at %0.3f, expected %0.3f",
                    where, rst_changes, rst_changed, run_expected + 2 * PERIOD));
    check(ready === 1'b1 && ready_changes == 1 && near(ready_changed, run_expected + 3 * PERIOD),
          $sformatf("ready %s: %0d changes, last at %0.3f, expected %0.3f",
                    where, ready_changes, ready_changed, run_expected + 3 * PERIOD));
  endtask

  task automatic check_steady(input int clocks, input string where);
    clear_log();
    #(clocks * PERIOD);
    check(run_changes == 0 && rst_changes == 0 && ready_changes == 0,
          $sformatf("outputs moved while steady %s", where));
  endtask

  // Ready must fall with enable, whatever the clock is doing.
  always @(negedge enable) begin
    #(SETTLE);
    check_reset_state("just after enable fell");
  end

  always @(clk) begin
    #(SETTLE);
    if (enable === 1'b0)
      check_reset_state("on a clock edge with enable low");
  end

  // STIMULUS
  realtime widths [3] = '{100.0, 1000.0, 3500.0};

  initial begin

    // Power-down with the clock stopped
    enable = 1'bx;
    #10;
    enable = 1'b0;
    #100;
    check_reset_state("after reset with the clock stopped");

    // Clock running, enable still low
    clock_running = 1'b1;
    #(4 * PERIOD);
    check_reset_state("with enable low and the clock running");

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
        #(widths[w]);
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
      check_reset_state($sformatf("with the clock stopped at %0d", level));
      #(5 * PERIOD);
      enable = 1'b1;
      #(2 * PERIOD);
      check_reset_state($sformatf("after enable rose with the clock stopped at %0d", level));
      clock_running = 1'b1;
      check_wake($sformatf("after the clock restarted at %0d", level));
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
