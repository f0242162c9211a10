// Delay line model

`timescale 1s/1fs

module delay_line
  import ovalock_params::*;
(
  input  logic       ref_line,
  input  logic       bias_ok,
  input  real        vctrl,
  input  logic [2:0] trim,
  input  real        delay_scale,
  output logic       tap0,
  output logic       tap15,
  output logic       tap16,
  output logic       tap17,
  output int         launched,
  output int         exits,
  output real        exit_delay
);

  localparam real STALL_STEP = 1e-9;

  realtime wave_tap0 [0:1023];

  initial begin
    tap0       = 1'b0;
    tap15      = 1'b1;
    tap16      = 1'b0;
    tap17      = 1'b1;
    launched   = 0;
    exits      = 0;
    exit_delay = 0.0;
  end

  // Stage delay at the control voltage the edge meets
  function automatic real stage_delay();
    return line_delay(vctrl, trim) * delay_scale / 16.0;
  endfunction

  // Drop every edge in flight when the bias goes
  int generation = 0;

  always @(negedge bias_ok)
    generation++;

  // Launch both edges of the gated reference while the bias runs
  always @(ref_line)
    if (bias_ok) begin
      if (ref_line)
        launched++;
      fork
        walk(ref_line, launched - 1);
      join_none
    end

  // Walk one edge through the pre-stage, the launch stage and stages 1 to 17
  task automatic walk(input logic level, input int wave);
    int slot, born;
    slot = wave % 1024;
    born = generation;
    repeat (2)
      cross_stage();
    if (born != generation)
      return;
    tap0 = level;
    if (level)
      wave_tap0[slot] = $realtime;
    for (int stage = 1; stage <= 17; stage++) begin
      cross_stage();
      if (born != generation)
        return;
      if (stage == 15)
        tap15 = ~level;
      if (stage == 17)
        tap17 = ~level;
      if (stage == 16) begin
        if (level) begin
          exit_delay = $realtime - wave_tap0[slot];
          exits++;
        end
        tap16 = level;
      end
    end
  endtask

  // Cross one stage, whose output slews at a rate set by the vctrl of each moment. A stalled stage
  // is looked at again every STALL_STEP, so that it moves on as soon as vctrl comes back.
  task automatic cross_stage();
    real progress, delay, span;
    progress = 0.0;
    while (progress < 1.0) begin
      delay = stage_delay();
      span  = (1.0 - progress) * delay;
      if (span > STALL_STEP)
        span = STALL_STEP;
      #(span);
      progress = progress + span / delay;
      if (1.0 - progress < 1e-9)
        progress = 1.0;
    end
  endtask

endmodule
