// Range detector model

`timescale 1s/1fs

module range_detector
  import ovalock_params::*;
(
  input  logic tap0,
  input  logic tap15,
  input  logic tap17,
  input  int   exits,
  input  real  exit_delay,
  input  real  ref_period,
  input  logic clear,
  input  logic clk_q,
  output logic under,
  output logic over,
  output logic near,
  output logic valid
);

  logic fresh;
  logic sample_under, sample_over, sample_near, sample_valid;

  initial begin
    if (NEAR_STAGES != 1.0)
      $fatal(1, "range_detector: NEAR_STAGES must be 1, because the model reads taps 15 and 17");
    fresh        = 1'b0;
    sample_under = 1'b0;
    sample_over  = 1'b0;
    sample_near  = 1'b0;
    sample_valid = 1'b0;
    under        = 1'b0;
    over         = 1'b0;
    near         = 1'b0;
    valid        = 1'b0;
  end

  // Clear on the rising edge only
  always @(posedge clear) begin
    fresh        = 1'b0;
    sample_valid = 1'b0;
  end

  // Note an edge leaving tap 16 after the clear
  always @(exits)
    fresh = 1'b1;

  // Sample on tap 0: window from the last edge through the line, near from taps 15 and 17
  always @(posedge tap0) begin
    sample_under = exit_delay < WINDOW_UNDER * ref_period;
    sample_over  = exit_delay > WINDOW_OVER * ref_period;
    sample_near  = !tap15 && tap17;
    sample_valid = fresh;
  end

  // Output register on the logic clock
  always @(posedge clk_q) begin
    under <= sample_under;
    over  <= sample_over;
    near  <= sample_near;
    valid <= sample_valid;
  end

endmodule
