// Clock input model

`timescale 1s/1fs

module clock_input
  import ovalock_params::*;
(
  input  logic ref_in,
  input  logic rst_n,
  input  logic line_gate,
  output logic ref_line,
  output logic gate_closed,
  output logic clk_q,
  output logic ref_ok,
  output real  ref_period
);

  logic [1:0] falling_count;
  int         edges;
  realtime    last_rise;

  initial begin
    ref_line    = 1'b0;
    gate_closed = 1'b1;
    clk_q       = 1'b0;
    ref_ok      = 1'b0;
    ref_period  = 0.0;
    falling_count = 2'd0;
    edges       = 0;
    last_rise   = -1.0;
  end

  // Retime the gate on the falling edge, so the line reopens while the reference is low
  always @(negedge ref_in)
    gate_closed <= line_gate;

  // Pass the gated reference to the pre-stage
  always @(ref_in or gate_closed)
    ref_line <= #(INPUT_DELAY) ref_in & ~gate_closed;

  // Divide by four on falling edges
  always @(negedge ref_in or negedge rst_n) begin
    if (!rst_n) begin
      falling_count <= 2'd0;
      clk_q         <= 1'b0;
    end else begin
      falling_count <= falling_count + 2'd1;
      if (falling_count[0])
        clk_q <= ~clk_q;
    end
  end

  // Measure the period and restart the missing-edge timeout
  always @(posedge ref_in) begin
    if (last_rise >= 0.0)
      ref_period = $realtime - last_rise;
    last_rise = $realtime;
    ref_ok = 1'b1;
    edges++;
    fork
      timeout(edges);
    join_none
  end

  task automatic timeout(input int edge_number);
    #(REF_TIMEOUT);
    if (edges == edge_number)
      ref_ok = 1'b0;
  endtask

endmodule
