// ovalock model scenario runner

`timescale 1s/1fs

module ovalock_model_tb;
  import ovalock_params::*;

  localparam int COLD_LIMIT   = 1500;
  localparam int RELOCK_LIMIT = 1000;
  localparam int HOLD         = 64;
  localparam int STEP_CYCLES  = 120;

  real     fref;
  real     step_ps;
  int      seed;
  string   scenario;
  int      lock_cycles, locked_cycles;
  int      failures;
  real     mean;
  real     target;
  int      cycle;
  int      settle;
  real     step_error [0:STEP_CYCLES-1];
  logic [7:0] status;

  ovalock_harness harness ();

  // Read the settings
  initial begin
    if (!$value$plusargs("fref=%f", fref))
      fref = 3e8;
    if (!$value$plusargs("scenario=%s", scenario))
      scenario = "cold";
    if (!$value$plusargs("step_ps=%f", step_ps))
      step_ps = 200.0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
  end

  // Pick the code and trim whose landing lies nearest outside a window edge, with the next code
  // toward the window landing inside it
  int edge_code, edge_trim;

  task automatic pick_edge_landing(input bit high);
    real best, here, next;
    best = -1.0;
    for (int trim = 0; trim < 8; trim++)
      for (int code = 0; code < 16; code++) begin
        if ((high && code == 15) || (!high && code == 0))
          continue;
        here = harness.landing(code, trim) * fref;
        next = harness.landing(high ? code + 1 : code - 1, trim) * fref;
        if (next < WINDOW_UNDER || next > WINDOW_OVER)
          continue;
        if (high && here > WINDOW_OVER && (best < 0.0 || here < best)) begin
          best = here;
          edge_code = code;
          edge_trim = trim;
        end
        if (!high && here < WINDOW_UNDER && here > best) begin
          best = here;
          edge_code = code;
          edge_trim = trim;
        end
      end
    // With no such code at this frequency, drift the line so that the end code lands there
    if (best < 0.0) begin
      edge_code = high ? 0 : 15;
      edge_trim = high ? 7 : 0;
      harness.delay_scale = harness.delay_scale * (high ? 1.03 * WINDOW_OVER : 0.97 * WINDOW_UNDER)
                            / (harness.landing(edge_code, edge_trim) * fref);
      $display("standby: no code lands beside the edge, line delay scaled by %.3f", harness.delay_scale);
    end
  endtask

  // Print the lock figures of the last enable
  task automatic report_lock(input string what);
    $display("%s: lock %0d cycles, locked %0d cycles", what, lock_cycles, locked_cycles);
    if (lock_cycles < 0) begin
      $display("%s: no settled lock (state %0d, cal_fail %0b)", what, harness.model.control.state, harness.cal_fail);
      failures++;
    end
  endtask

  initial begin
    failures = 0;
    #0;
    $display("scenario = %s", scenario);
    $display("fref = %.6g", fref);
    $display("params = %s", PARAMS_CORNER);
    if (scenario != "cold" && scenario != "held" && scenario != "kept_slow" && scenario != "kept_fast"
        && scenario != "edge_low" && scenario != "edge_high" && scenario != "step")
      $fatal(1, "ovalock_model_tb: unknown scenario %s", scenario);

    // Cold start
    harness.cold_start(fref, ($urandom(seed) % 1000) / 1000.0);
    harness.wait_lock(COLD_LIMIT, HOLD, lock_cycles, locked_cycles);
    report_lock("cold start");

    if (scenario != "cold" && failures == 0) begin
      harness.mean_error(16, mean);
      $display("cold start: code %0d, trim %0d, mean error %.1f ps", harness.model.code, harness.model.trim, mean * 1e12);
    end

    // Relock after standby, with the voltage held or drained and the line drifted
    if (scenario != "cold" && scenario != "step" && failures == 0) begin
      harness.standby(2e-6);
      if (scenario == "kept_slow" || scenario == "kept_fast") begin
        if (scenario == "kept_slow")
          target = harness.landing_delay(-1);
        else if (harness.model.code != 15)
          target = harness.landing_delay(1);
        else
          target = harness.landing_delay(0) * harness.landing_delay(0) / harness.landing_delay(-1);
        harness.delay_scale = harness.delay_scale * target / harness.landing_delay(0);
        $display("standby: line delay scaled by %.3f", harness.delay_scale);
      end
      if (scenario == "edge_low" || scenario == "edge_high") begin
        pick_edge_landing(scenario == "edge_high");
        harness.write_register(4'h4, {1'b1, edge_trim[2:0], edge_code[3:0]});
        $display("standby: kept code %0d trim %0d written, landing %.3f periods",
                 edge_code, edge_trim, harness.landing(edge_code, edge_trim) * fref);
      end
      if (scenario != "held") begin
        harness.drain();
        $display("standby: vlf drained");
      end
      harness.wake();
      harness.wait_lock(RELOCK_LIMIT, HOLD, lock_cycles, locked_cycles);
      report_lock("relock");
      harness.read_register(4'h5, status);
      $display("relock_path = %s", status[5] ? "failed" :
               status[7:6] == 2'd1 ? "held" : status[7:6] == 2'd2 ? "kept_code" :
               status[7:6] == 2'd3 ? "full_search" : "none");
    end

    // Phase step from lock
    if (scenario == "step" && failures == 0) begin
      harness.cycles(HOLD);
      @(posedge harness.model.tap16);
      harness.place_delay(1.0 / fref + step_ps * 1e-12);
      for (cycle = 0; cycle < STEP_CYCLES; cycle++) begin
        @(harness.error_count);
        step_error[cycle] = harness.phase_error * 1e12;
        $display("error_ps cycle=%0d value=%.3f", cycle, step_error[cycle]);
      end
      settle = -1;
      for (cycle = STEP_CYCLES - 1; cycle >= 0; cycle--)
        if (settle < 0 && (step_error[cycle] - step_error[STEP_CYCLES - 1] > 0.1 * step_ps
                           || step_error[cycle] - step_error[STEP_CYCLES - 1] < -0.1 * step_ps))
          settle = cycle + 1;
      $display("step_settle_cycles = %0d", settle < 0 ? 0 : settle);
    end

    // Figures
    if (failures == 0) begin
      $display("lock_cycles = %0d", lock_cycles);
      $display("locked_cycles = %0d", locked_cycles);
      $display("code = %0d", harness.model.code);
      $display("trim = %0d", harness.model.trim);
      harness.mean_error(16, mean);
      $display("static_error_ps = %.2f", mean * 1e12);
    end
    $display("assertion_failures = %0d",
             harness.model.range_violations + harness.model.far_locks + harness.model.loose_locks);
    if (harness.model.range_violations + harness.model.far_locks + harness.model.loose_locks != 0)
      failures++;
    if (failures != 0) begin
      $display("result = fail");
      $fatal(1, "ovalock_model_tb: %s at %.3g Hz failed", scenario, fref);
    end
    $display("result = pass");
    $finish;
  end

endmodule
