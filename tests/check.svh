  // CHECKS
  // Included inside a testbench module that declares the counters passed and failed.
  task automatic check(input bit condition, input string message);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask
