// Bias reference model

`timescale 1s/1fs

module bias_reference
  import ovalock_params::*;
(
  input  logic power,
  output logic bias_ok
);

  int starts;

  initial begin
    bias_ok = 1'b0;
    starts  = 0;
  end

  // Settle a fixed time after the supply comes up
  always @(power) begin
    starts++;
    bias_ok = 1'b0;
    if (power)
      fork
        settle(starts);
      join_none
  end

  task automatic settle(input int start_number);
    #(BIAS_STARTUP);
    if (starts == start_number && power)
      bias_ok = 1'b1;
  endtask

endmodule
