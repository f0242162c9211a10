// ovalock model parameters and table lookup

`ifndef OVALOCK_PARAMS
`define OVALOCK_PARAMS "model/params_typical.svh"
`endif

package ovalock_params;

`include `OVALOCK_PARAMS

  // Find the grid segment and the fraction along it
  function automatic int segment(input real volts);
    int index;
    index = 0;
    while (index < VCTRL_POINTS - 2 && volts > VCTRL_GRID[index + 1])
      index++;
    return index;
  endfunction

  function automatic real fraction(input real volts, input int index);
    real position;
    position = (volts - VCTRL_GRID[index]) / (VCTRL_GRID[index + 1] - VCTRL_GRID[index]);
    return (position < 0.0) ? 0.0 : (position > 1.0) ? 1.0 : position;
  endfunction

  // Read the tables at a control voltage
  function automatic real line_delay(input real volts, input int trim);
    int index;
    real along;
    index = segment(volts);
    along = fraction(volts, index);
    return LINE_DELAY[trim][index] + along * (LINE_DELAY[trim][index + 1] - LINE_DELAY[trim][index]);
  endfunction

  function automatic real pump_up(input real volts, input int scale);
    int index;
    real along;
    index = segment(volts);
    along = fraction(volts, index);
    return PUMP_UP[scale][index] + along * (PUMP_UP[scale][index + 1] - PUMP_UP[scale][index]);
  endfunction

  function automatic real pump_down(input real volts, input int scale);
    int index;
    real along;
    index = segment(volts);
    along = fraction(volts, index);
    return PUMP_DN[scale][index] + along * (PUMP_DN[scale][index + 1] - PUMP_DN[scale][index]);
  endfunction

  // Invert the line delay at a trim, for benches that place the loop at a given delay
  function automatic real vctrl_for_delay(input real delay, input int trim);
    real low, high, middle;
    low = VCTRL_GRID[0];
    high = VCTRL_GRID[VCTRL_POINTS - 1];
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (line_delay(middle, trim) > delay)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

endpackage
