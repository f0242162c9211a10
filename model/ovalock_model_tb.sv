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
  int      charge_clocks;
  string   scenario;
  int      lock_cycles, locked_cycles;
  int      failures;
  real     mean;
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
    if (!$value$plusargs("charge_clocks=%d", charge_clocks))
      charge_clocks = 0;
  end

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
      if (charge_clocks > 0)
        harness.write_register(4'h2, charge_clocks[7:0]);
      harness.relock_start(scenario);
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
