// ovalock model harness

`timescale 1s/1fs

module ovalock_harness
  import ovalock_params::*;
();

  localparam real LOCK_ERROR = 80e-12;

  // Model pins
  logic       power = 1'b0;
  logic       ref_in = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       reg_write = 1'b0;
  logic [3:0] reg_address = 4'h5;
  logic [7:0] reg_wdata = 8'h00;
  real        delay_scale = 1.0;
  logic [7:0] reg_rdata;
  logic       clk_q;
  logic       locked;
  logic       cal_fail;
  real        phase_error;
  int         error_count;

  // Reference source
  real        period = 5e-9;
  logic       running = 1'b0;

  // Lock bookkeeping
  realtime    enable_time;
  realtime    last_bad_time;
  realtime    first_good_time;
  realtime    locked_time;
  real        error_sum;
  int         error_samples;

  ovalock_model model (
    .power (power), .ref_in (ref_in), .rst_n (rst_n), .enable (enable), .reg_write (reg_write),
    .reg_address (reg_address), .reg_wdata (reg_wdata), .delay_scale (delay_scale),
    .reg_rdata (reg_rdata), .clk_q (clk_q), .locked (locked), .cal_fail (cal_fail),
    .phase_error (phase_error), .error_count (error_count)
  );

  // Drive the reference while it runs
  always begin
    wait (running);
    ref_in = 1'b1;
    #(period / 2.0);
    ref_in = 1'b0;
    #(period / 2.0);
  end

  // Track the last error outside the lock band, counting every cycle without the pump as outside
  always @(error_count) begin
    if (!model.pump_on || phase_error > LOCK_ERROR || phase_error < -LOCK_ERROR) begin
      last_bad_time   = $realtime;
      first_good_time = -1.0;
    end else if (first_good_time < 0.0) begin
      first_good_time = $realtime;
    end
    error_sum     = error_sum + phase_error;
    error_samples = error_samples + 1;
  end

  always @(posedge locked)
    locked_time = $realtime;

  // Trace the sequencer on request
  logic trace = 1'b0;
  initial trace = $test$plusargs("trace");
  always @(model.control.state or model.code or model.trim or locked or cal_fail)
    if (trace)
      $display("trace: cycle %0.1f state %0d code %0d trim %0d vctrl %.3f vlf %.3f error %.0f ps locked %0b cal_fail %0b",
               ($realtime - enable_time) / period, model.control.state, model.code, model.trim, model.vctrl,
               model.vlf, phase_error * 1e12, locked, cal_fail);

  // Power up with reset held, start the reference, and raise enable at reset release
  task automatic cold_start(input real hertz, input real phase);
    running = 1'b0;
    enable  = 1'b0;
    rst_n   = 1'b1;
    power   = 1'b0;
    #(1e-12);
    rst_n   = 1'b0;
    delay_scale = 1.0;
    #(20e-9);
    period = 1.0 / hertz;
    power  = 1'b1;
    #(phase * period);
    running = 1'b1;
    #(2.0 * period);
    @(negedge ref_in);
    #(period / 4.0);
    rst_n  = 1'b1;
    enable = 1'b1;
    mark_enable();
  endtask

  // Restart the lock clock at an enable
  task automatic mark_enable();
    enable_time     = $realtime;
    last_bad_time   = $realtime;
    first_good_time = -1.0;
    locked_time     = -1.0;
  endtask

  // Wait for locked and a settled error, and give the cycles from enable; -1 when it does not come.
  // cal_fail from before the enable is ignored while the enable passes its synchroniser.
  localparam int STALE_FAIL = 16;

  task automatic wait_lock(input int limit, input int hold, output int lock_cycles, output int locked_cycles);
    realtime deadline;
    deadline = enable_time + limit * period;
    lock_cycles = -1;
    locked_cycles = -1;
    while ($realtime < deadline && !(cal_fail && $realtime - enable_time > STALE_FAIL * period)
           && !(locked && $realtime - locked_time >= hold * period))
      #(period);
    if (locked && !cal_fail && $realtime - locked_time >= hold * period) begin
      locked_cycles = $rtoi((locked_time - enable_time) / period + 0.999);
      if (first_good_time >= 0.0)
        lock_cycles = $rtoi((first_good_time - enable_time) / period + 0.999);
    end
  endtask

  // Run a number of reference cycles
  task automatic cycles(input int count);
    #(count * period);
  endtask

  // Mean error over the next cycles
  task automatic mean_error(input int count, output real mean);
    error_sum = 0.0;
    error_samples = 0;
    cycles(count);
    mean = (error_samples > 0) ? error_sum / error_samples : 1.0;
  endtask

  // Drop enable, wait in standby, and raise it again
  task automatic standby(input real duration);
    @(negedge ref_in);
    enable = 1'b0;
    #(duration);
  endtask

  task automatic wake();
    @(negedge ref_in);
    #(period / 4.0);
    enable = 1'b1;
    mark_enable();
  endtask

  // Empty the capacitor and the control node, as after a long sleep
  task automatic drain();
    model.filter.place(0.0);
  endtask

  // Move vlf and vctrl together to a line delay
  task automatic place_delay(input real delay);
    model.filter.place(vctrl_for_delay(delay / delay_scale, model.trim));
  endtask

  // Line delay that a charge to a code would leave, at the present drift
  function automatic real landing(input int code, input int trim);
    code = (code < 0) ? 0 : (code > 15) ? 15 : code;
    return line_delay(DAC_LEVEL[code] + CHARGE_OFFSET, trim) * delay_scale;
  endfunction

  function automatic real landing_delay(input int code_offset);
    return landing(model.code + code_offset, model.trim);
  endfunction

  // Pick the code and trim whose landing lies nearest outside a window edge while the next code
  // toward the window lands inside it. With no such code at this frequency, drift the line so that
  // the end code lands just outside the edge.
  task automatic pick_edge_landing(input bit high, output int edge_code, output int edge_trim);
    real best, here, next, hertz;
    hertz = 1.0 / period;
    best = -1.0;
    for (int trim = 0; trim < 8; trim++)
      for (int code = 0; code < 16; code++) begin
        if ((high && code == 15) || (!high && code == 0))
          continue;
        here = landing(code, trim) * hertz;
        next = landing(high ? code + 1 : code - 1, trim) * hertz;
        if (next < WINDOW_UNDER || next > WINDOW_OVER)
          continue;
        if ((high && here > WINDOW_OVER && (best < 0.0 || here < best))
            || (!high && here < WINDOW_UNDER && here > best)) begin
          best = here;
          edge_code = code;
          edge_trim = trim;
        end
      end
    if (best < 0.0) begin
      edge_code = high ? 0 : 15;
      edge_trim = high ? 7 : 0;
      delay_scale = delay_scale * (high ? 1.03 * WINDOW_OVER : 0.97 * WINDOW_UNDER)
                    / (landing(edge_code, edge_trim) * hertz);
      $display("harness: no code lands beside the edge, line delay scaled by %.3f", delay_scale);
    end
  endtask

  // Put a locked loop in standby, prepare a relock start, and wake it. held keeps the voltage;
  // the others drain it, kept_slow and kept_fast drift the line by one DAC step at the kept code,
  // and edge_low and edge_high write a kept code that lands beside a window edge.
  task automatic relock_start(input string how);
    real target;
    int  code, trim;
    standby(2e-6);
    if (how == "kept_slow") begin
      delay_scale = delay_scale * landing_delay(-1) / landing_delay(0);
      $display("harness: line delay scaled by %.3f", delay_scale);
    end
    if (how == "kept_fast") begin
      target = (model.code != 15) ? landing_delay(1) : landing_delay(0) * landing_delay(0) / landing_delay(-1);
      delay_scale = delay_scale * target / landing_delay(0);
      $display("harness: line delay scaled by %.3f", delay_scale);
    end
    if (how == "edge_low" || how == "edge_high") begin
      pick_edge_landing(how == "edge_high", code, trim);
      write_register(4'h4, {1'b1, trim[2:0], code[3:0]});
      $display("harness: kept code %0d trim %0d written, landing %.3f periods", code, trim,
               landing(code, trim) / period);
    end
    if (how != "held") begin
      drain();
      $display("harness: vlf and vctrl drained");
    end
    wake();
  endtask

  // Register port, one logic clock per access
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_q);
    reg_address = address;
    reg_wdata   = data;
    reg_write   = 1'b1;
    @(negedge clk_q);
    reg_write   = 1'b0;
    reg_address = 4'h5;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_q);
    reg_address = address;
    #(1e-12);
    data = reg_rdata;
    reg_address = 4'h5;
  endtask

endmodule
