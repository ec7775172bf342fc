// Sinc3 decimator of the tri-level bitstream on DP and DN, at a rate of 32 to 256 set by OSR.
`timescale 1ns / 1ps
module dec (
  input  logic        clk,
  input  logic        ready,     // asynchronous, low holds the filter in reset
  input  logic        dp,
  input  logic        dn,
  input  logic [1:0]  osr,       // rate 32, 64, 128 or 256
  output logic [23:0] word,
  output logic        valid,
  output logic        settled
);

  localparam int MAX_RATE = 256;
  localparam int WIDTH = 2 + 3 * $clog2(MAX_RATE);
  localparam int PHASE_WIDTH = $clog2(MAX_RATE);
  localparam int SCALED_WIDTH = WIDTH + 8;   // room for the shift of 8 at rate 32
  localparam logic signed [SCALED_WIDTH-1:0] WORD_MAX = SCALED_WIDTH'((1 << 23) - 1);
  localparam logic signed [SCALED_WIDTH-1:0] WORD_MIN = -SCALED_WIDTH'(1 << 23);

  logic                    running;           // set by the first edge after reset
  logic [1:0]              held_osr;
  logic                    restart;
  logic [WIDTH-1:0]        sample;
  logic [WIDTH-1:0]        integ1, integ2, integ3;
  logic [WIDTH-1:0]        integ1_next, integ2_next, integ3_next;
  logic [WIDTH-1:0]        comb1_delay, comb2_delay, comb3_delay;
  logic [WIDTH-1:0]        comb1, comb2, comb3;
  logic [PHASE_WIDTH-1:0]  phase, last_phase;
  logic                    strobe;
  logic [1:0]              word_count;
  logic signed [SCALED_WIDTH-1:0] extended, halved, scaled;
  logic                    round_up;
  logic [23:0]             saturated;

  // MODE CHANGE
  // OSR must stay still while ready is high. If it changes, the edge that sees the new value
  // clears the filter as a reset would and its sample is dropped, so settled waits for three
  // words at the new rate.
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      running <= 1'b0;
      held_osr <= 2'd0;
    end else begin
      running <= 1'b1;
      held_osr <= osr;
    end

  assign restart = running && osr != held_osr;

  // INPUT CODE
  always_comb
    case ({dp, dn})
      2'b10:   sample = WIDTH'(1);
      2'b01:   sample = '1;
      default: sample = '0;
    endcase

  // INTEGRATORS
  // The sums ripple through all three stages in one clock, so the word taken on the last
  // clock of a window already holds that clock's code.
  assign integ1_next = integ1 + sample;
  assign integ2_next = integ2 + integ1_next;
  assign integ3_next = integ3 + integ2_next;

  // DECIMATION PHASE
  always_comb
    case (osr)
      2'd0:    last_phase = PHASE_WIDTH'(31);
      2'd1:    last_phase = PHASE_WIDTH'(63);
      2'd2:    last_phase = PHASE_WIDTH'(127);
      default: last_phase = PHASE_WIDTH'(255);
    endcase

  assign strobe = phase == last_phase;

  // COMBS
  assign comb1 = integ3_next - comb1_delay;
  assign comb2 = comb1 - comb2_delay;
  assign comb3 = comb2 - comb3_delay;

  // SCALING AND SATURATION
  // The sinc3 gain is rate cubed, so each rate gets its own shift to a full scale of 2^23.
  // At rate 256 the halving rounds half to even, which leaves no bias. Only a constant +1
  // reaches +2^23, one above the largest word, so the word saturates there instead of wrapping.
  assign extended = signed'(comb3);
  assign halved = extended >>> 1;
  assign round_up = comb3[0] & comb3[1];

  always_comb
    case (osr)
      2'd0:    scaled = extended <<< 8;
      2'd1:    scaled = extended <<< 5;
      2'd2:    scaled = extended <<< 2;
      default: scaled = halved + SCALED_WIDTH'(round_up);
    endcase

  assign saturated = scaled > WORD_MAX ? WORD_MAX[23:0]
                   : scaled < WORD_MIN ? WORD_MIN[23:0]
                   : scaled[23:0];

  // FILTER STATE
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      comb1_delay <= '0;
      comb2_delay <= '0;
      comb3_delay <= '0;
      phase <= '0;
    end else if (restart) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      comb1_delay <= '0;
      comb2_delay <= '0;
      comb3_delay <= '0;
      phase <= '0;
    end else begin
      integ1 <= integ1_next;
      integ2 <= integ2_next;
      integ3 <= integ3_next;
      if (strobe) begin
        comb1_delay <= integ3_next;
        comb2_delay <= comb1;
        comb3_delay <= comb2;
        phase <= '0;
      end else
        phase <= phase + 1'b1;
    end

  // OUTPUTS
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      word <= '0;
      valid <= 1'b0;
      settled <= 1'b0;
      word_count <= '0;
    end else if (restart) begin
      word <= '0;
      valid <= 1'b0;
      settled <= 1'b0;
      word_count <= '0;
    end else begin
      valid <= strobe;
      if (strobe) begin
        word <= saturated;
        if (word_count == 2'd2)
          settled <= 1'b1;
        else
          word_count <= word_count + 1'b1;
      end
    end

endmodule
