// Phase detector model

`timescale 1s/1fs

module phase_detector
  import ovalock_params::*;
(
  input  logic tap0,
  input  logic tap16,
  input  logic en,
  input  logic pd_mask,
  input  logic gate_closed,
  output logic up,
  output logic dn
);

  logic masked;
  int   resets;

  initial begin
    up     = 1'b0;
    dn     = 1'b0;
    masked = 1'b0;
    resets = 0;
  end

  // Arm the start mask while the line is gated
  always @(gate_closed or pd_mask)
    if (gate_closed && pd_mask)
      masked = 1'b1;

  // Reference flop, with the first tap-0 edge after the gate hidden
  always @(posedge tap0)
    if (!gate_closed) begin
      if (masked)
        masked = 1'b0;
      else if (en)
        up = 1'b1;
    end

  // Feedback flop, behind a twin gate that is always open
  always @(posedge tap16)
    if (en)
      dn = 1'b1;

  // Reset both flops PFD_RESET after the second one sets, or at once when disabled
  always @(posedge up or posedge dn)
    if (up && dn) begin
      resets++;
      fork
        reset_after(resets);
      join_none
    end

  always @(negedge en) begin
    up = 1'b0;
    dn = 1'b0;
  end

  task automatic reset_after(input int reset_number);
    #(PFD_RESET);
    if (resets == reset_number) begin
      up = 1'b0;
      dn = 1'b0;
    end
  endtask

endmodule
