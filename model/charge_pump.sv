// Charge pump model

`timescale 1s/1fs

module charge_pump
  import ovalock_params::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic [1:0] scale,
  input  real        vlf,
  output real        pump_charge,
  output real        leak_current
);

  logic    up_before, dn_before;
  realtime last_change;

  initial begin
    pump_charge  = 0.0;
    leak_current = PUMP_LEAK;
    up_before    = 1'b0;
    dn_before    = 1'b0;
    last_change  = 0.0;
  end

  // Add the charge of each pulse interval, and the net charge of a finished pair
  always @(up or dn) begin
    realtime span;
    span = $realtime - last_change;
    if (up_before)
      pump_charge = pump_charge + pump_up(vlf, scale) * span;
    if (dn_before)
      pump_charge = pump_charge - pump_down(vlf, scale) * span;
    if (up_before && dn_before && !up && !dn)
      pump_charge = pump_charge + PUMP_OFFSET;
    up_before   = up;
    dn_before   = dn;
    last_change = $realtime;
  end

endmodule
