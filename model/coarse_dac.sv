// Coarse DAC model

`timescale 1s/1fs

module coarse_dac
  import ovalock_params::*;
(
  input  logic [3:0] code,
  input  logic       on,
  input  logic       drive,
  input  logic       charge,
  input  logic       connect,
  input  logic       bias_ok,
  input  real        vctrl,
  input  real        vlf,
  output real        level,
  output real        drive_current,
  output real        buffer_current
);

  logic high_enabled, low_enabled;
  logic high_closed, low_closed;
  int   high_starts, low_starts;
  real  load, wanted;

  initial begin
    high_closed = 1'b0;
    low_closed  = 1'b0;
    high_starts = 0;
    low_starts  = 0;
  end

  // String level, or the supply with the foot switch open
  always @(code or on)
    level = on ? DAC_LEVEL[code] : VDD;

  // String, mux and S_dac onto vctrl
  always @*
    drive_current = drive ? (level - vctrl) * C_VCTRL / DAC_TAU : 0.0;

  // Select the buffer by code[3]
  assign high_enabled = charge && bias_ok && code[3];
  assign low_enabled  = charge && bias_ok && !code[3];

  // Close each output switch CHARGE_DELAY after its buffer starts, and open it at once
  always @(high_enabled) begin
    high_starts++;
    high_closed = 1'b0;
    if (high_enabled)
      fork
        close_high(high_starts);
      join_none
  end

  always @(low_enabled) begin
    low_starts++;
    low_closed = 1'b0;
    if (low_enabled)
      fork
        close_low(low_starts);
      join_none
  end

  task automatic close_high(input int start_number);
    #(CHARGE_DELAY);
    if (high_starts == start_number)
      high_closed = 1'b1;
  endtask

  task automatic close_low(input int start_number);
    #(CHARGE_DELAY);
    if (low_starts == start_number)
      low_closed = 1'b1;
  endtask

  // Buffer onto vlf, settling with CHARGE_TAU and slewing at CHARGE_CURRENT
  always @* begin
    load   = C_FILTER + (connect ? C_VCTRL : 0.0);
    wanted = (level + CHARGE_OFFSET - vlf) * load / CHARGE_TAU;
    if (wanted > CHARGE_CURRENT)
      wanted = CHARGE_CURRENT;
    if (wanted < -CHARGE_CURRENT)
      wanted = -CHARGE_CURRENT;
    buffer_current = (high_closed || low_closed) ? wanted : 0.0;
  end

endmodule
