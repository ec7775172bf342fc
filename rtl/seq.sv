// Starts the clocks and holds the integrators in reset until the bias has settled.
`timescale 1ns / 1ps
module seq (
  input  logic clk,
  input  logic enable,   // asynchronous, low is power-down
  output logic run,      // clock generator enable
  output logic rst,      // integrator and comparator reset
  output logic ready
);

  localparam int SETTLE_CLOCKS = 2;
  localparam int COUNT_WIDTH = $clog2(SETTLE_CLOCKS);
  localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(SETTLE_CLOCKS - 1);

  logic                   armed;
  logic [COUNT_WIDTH-1:0] settle_count;

  // SYNCHRONISER
  // The first flop samples a constant on the falling edge, so run rises on a rising edge
  // and the bias settle count and reset release line up with the start of phase 1.
  always_ff @(negedge clk or negedge enable)
    if (!enable)
      armed <= 1'b0;
    else
      armed <= 1'b1;

  always_ff @(posedge clk or negedge enable)
    if (!enable)
      run <= 1'b0;
    else
      run <= armed;

  // BIAS SETTLE COUNT
  always_ff @(posedge clk or negedge enable)
    if (!enable)
      settle_count <= '0;
    else if (run && settle_count != LAST_COUNT)
      settle_count <= settle_count + 1'b1;

  always_ff @(posedge clk or negedge enable)
    if (!enable)
      rst <= 1'b1;
    else if (run && settle_count == LAST_COUNT)
      rst <= 1'b0;

  // READY
  always_ff @(posedge clk or negedge enable)
    if (!enable)
      ready <= 1'b0;
    else
      ready <= !rst;

endmodule
