// Self-checking testbench of the sinc3 decimator against the words of its Python model.
`timescale 1ns / 1ps

module dec_tb;

  localparam realtime PERIOD = 3906.25;  // 256 kHz
  localparam realtime HALF = PERIOD / 2;
  localparam realtime SETTLE = 0.01;     // zero-delay RTL, checked just after each event

  logic        clk = 1'b0;
  logic        ready;
  logic        dp, dn;
  logic [1:0]  osr;
  logic [23:0] word;
  logic        valid, settled;

  int passed = 0;
  int failed = 0;

  dec dut (.clk, .ready, .dp, .dn, .osr, .word, .valid, .settled);

  // CLOCK
  always #(HALF) clk = ~clk;

`include "check.svh"

  task automatic check_known(input string where);
    check((^{word, valid, settled}) !== 1'bx,
          $sformatf("unknown output %s (word %h, valid %b, settled %b)", where, word, valid, settled));
  endtask

  task automatic check_reset_state(input string where);
    check_known(where);
    check(word === '0 && valid === 1'b0 && settled === 1'b0,
          $sformatf("not in reset %s (word %h, valid %b, settled %b)", where, word, valid, settled));
  endtask

  // STIMULUS AND EXPECTED OUTPUTS
  // One line per rising edge: segment, READY, OSR and code for that edge, then VALID, SETTLED
  // and WORD (hex) expected after it. DP, DN and OSR are driven unknown while READY is low.
  string path;
  int    clocks;
  int    file;
  int    fields;
  int    line_count = 0;
  int    segment, ready_level, osr_value, code;
  int    valid_expected, settled_expected;
  logic [23:0] word_expected;
  logic [25:0] held;
  string where;

  task automatic read_line;
    fields = $fscanf(file, " %d %d %d %d %d %d %h", segment, ready_level, osr_value, code,
                     valid_expected, settled_expected, word_expected);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("clocks=%d", clocks)) begin
      check(1'b0, "no +stimulus=FILE and +clocks=N given");
      $display("%0d passed, %0d failed", passed, failed);
      $finish(0);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      check(1'b0, $sformatf("cannot open %s", path));
      $display("%0d passed, %0d failed", passed, failed);
      $finish(0);
    end

    // Reset from unknown
    ready = 1'bx;
    {dp, dn, osr} = 'x;
    #10;
    ready = 1'b0;
    #(SETTLE);
    check_reset_state("after reset with inputs unknown");

    read_line();
    while (fields == 7) begin
      line_count++;

      // Inputs change at the falling edge, as DP and DN do on the macro
      @(negedge clk);
      if (line_count > 1)
        check({word, valid, settled} === held,
              $sformatf("outputs moved within the period before clock %0d", line_count - 1));
      if (ready_level != 0) begin
        ready = 1'b1;
        osr = osr_value[1:0];
        dp = code > 0;
        dn = code < 0;
      end else begin
        {dp, dn, osr} = 'x;
        if (ready === 1'b1) begin
          ready = 1'b0;
          #(SETTLE);
          check_reset_state($sformatf("just after ready fell, segment %0d, clock %0d",
                                      segment, line_count - 1));
        end
      end

      @(posedge clk);
      #(SETTLE);
      where = $sformatf("segment %0d, clock %0d", segment, line_count - 1);
      check_known(where);
      check(valid === valid_expected[0] && settled === settled_expected[0],
            $sformatf("%s: valid %b settled %b, expected %0d %0d", where, valid, settled,
                      valid_expected, settled_expected));
      if (valid_expected != 0 || ready_level == 0)
        check(word === word_expected,
              $sformatf("%s: word %h, expected %h", where, word, word_expected));
      held = {word, valid, settled};
      read_line();
    end

    // A line that does not parse ends the loop early, so the count must match
    check(line_count == clocks && line_count > 0,
          $sformatf("read %0d clocks of stimulus, expected %0d", line_count, clocks));
    $fclose(file);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
