// ovalock logic bench

`timescale 1s/1fs

module logic_bench;
  import ovalock_params::*;

  localparam int INITIAL_LIMIT = 300;
  localparam int RELOCK_LIMIT  = 120;
  localparam int HOLD          = 32;

  localparam logic [3:0] STATE_STANDBY   = 4'd1;
  localparam logic [3:0] STATE_SEARCH    = 4'd5;
  localparam logic [3:0] STATE_FINE_LOCK = 4'd11;
  localparam logic [3:0] STATE_FAIL      = 4'd12;

  localparam logic [1:0] PATH_HELD        = 2'd1;
  localparam logic [1:0] PATH_KEPT_CODE   = 2'd2;
  localparam logic [1:0] PATH_FULL_SEARCH = 2'd3;

  localparam logic [1:0] FAIL_FAST_END = 2'd0;
  localparam logic [1:0] FAIL_SLOW_END = 2'd1;
  localparam logic [1:0] FAIL_WATCHDOG = 2'd3;

  string      set_name;
  int         seed;
  int         cases;
  int         failures;
  int         asserted;
  int         lock_cycles, locked_cycles;
  logic [7:0] status;
  logic [7:0] value;

  ovalock_harness harness ();

  // Count the model's assertions so far
  function automatic int assertion_count();
    return harness.model.range_violations + harness.model.far_locks + harness.model.loose_locks;
  endfunction

  // Close a case with its verdict
  task automatic finish_case(input string name, input bit ok, input string detail);
    cases++;
    if (!ok)
      failures++;
    $display("case %s %s: %s", name, ok ? "pass" : "fail", detail);
  endtask

  // Start a case from power-up, with enable raised at reset release
  task automatic start_case(input real hertz);
    seed = seed + 1;
    harness.cold_start(hertz, ($urandom(seed) % 1000) / 1000.0);
    asserted = assertion_count();
  endtask

  function automatic bit clean();
    return assertion_count() == asserted;
  endfunction

  function automatic string lock_text();
    return $sformatf("lock %0d cycles, locked %0d cycles, code %0d, trim %0d, assertions %0d", lock_cycles,
                     locked_cycles, harness.model.code, harness.model.trim, assertion_count() - asserted);
  endfunction

  // Check a settled lock within a limit, and STATUS showing it
  task automatic check_lock(input int limit, output bit ok);
    harness.read_register(4'h5, status);
    ok = lock_cycles >= 0 && lock_cycles <= limit && harness.locked && !harness.cal_fail
         && status[4] && status[3:0] == STATE_FINE_LOCK && clean();
  endtask

  // Cold start at one frequency
  task automatic cold_case(input real hertz);
    bit ok;
    start_case(hertz);
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    check_lock(INITIAL_LIMIT, ok);
    finish_case($sformatf("%s_cold_%0dmhz", set_name, $rtoi(hertz / 1e6)), ok, lock_text());
  endtask

  // Relock from one of the harness's starts, with the path it must take
  task automatic relock_case(input real hertz, input string how, input logic [1:0] path);
    bit ok;
    int kept_code;
    string name;
    name = $sformatf("%s_%s_%0dmhz", set_name, how, $rtoi(hertz / 1e6));
    start_case(hertz);
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    if (lock_cycles < 0) begin
      finish_case(name, 1'b0, {"no initial lock: ", lock_text()});
      return;
    end
    harness.relock_start(how);
    kept_code = harness.model.code;
    harness.wait_lock(4 * RELOCK_LIMIT, HOLD, lock_cycles, locked_cycles);
    check_lock(RELOCK_LIMIT, ok);
    ok = ok && !status[5] && status[7:6] == path;
    ok = ok && int'(harness.model.code) - kept_code <= 1 && kept_code - int'(harness.model.code) <= 1;
    finish_case(name, ok, $sformatf("%s, path %0d (want %0d), kept code %0d", lock_text(), status[7:6], path,
                                    kept_code));
  endtask

  // Reference outside the range, where the search must end in cal_fail with its cause
  task automatic out_of_range_case(input bit high);
    bit ok;
    real hertz;
    logic [1:0] cause;
    string name;
    hertz = high ? 1.25 * WINDOW_OVER / harness.landing(15, 0) : 0.8 * WINDOW_UNDER / harness.landing(0, 0);
    cause = high ? FAIL_FAST_END : FAIL_SLOW_END;
    start_case(hertz);
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    harness.read_register(4'h5, status);
    ok = harness.cal_fail && !harness.locked && !harness.model.pump_on && status[5] && status[7:6] == cause
         && status[3:0] == STATE_FAIL && clean();
    name = {set_name, high ? "_out_of_range_high" : "_out_of_range_low"};
    finish_case(name, ok,
                $sformatf("%.0f MHz, cal_fail %0b, cause %0d (want %0d), state %0d", hertz / 1e6, harness.cal_fail,
                          status[7:6], cause, status[3:0]));
  endtask

  // A new enable clears cal_fail and starts again
  task automatic cal_fail_cleared_case();
    bit ok, failed;
    start_case(1.25 * WINDOW_OVER / harness.landing(15, 0));
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    failed = harness.cal_fail;
    harness.standby(1e-6);
    harness.period = 1.0 / 300e6;
    #(1e-6);
    harness.wake();
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    check_lock(INITIAL_LIMIT, ok);
    finish_case({set_name, "_cal_fail_cleared"}, ok && failed,
                $sformatf("cal_fail before %0b, then at 300 MHz %s", failed, lock_text()));
  endtask

  // Drained capacitor: the detector still holds in and near from before standby, and the hold check
  // must not take them
  task automatic stale_verdict_case();
    relock_case(300e6, "drained", PATH_KEPT_CODE);
  endtask

  // Reference stopped in lock and restarted
  task automatic stop_restart_case();
    bit ok, dropped;
    start_case(300e6);
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    @(negedge harness.ref_in);
    harness.running = 1'b0;
    #(REF_TIMEOUT + 20e-9);
    dropped = !harness.locked && !harness.model.pump_on && !harness.model.ref_ok;
    #(1e-6);
    harness.running = 1'b1;
    harness.mark_enable();
    harness.wait_lock(4 * RELOCK_LIMIT, HOLD, lock_cycles, locked_cycles);
    check_lock(RELOCK_LIMIT, ok);
    finish_case({set_name, "_reference_stop"}, ok && dropped,
                $sformatf("locked and pump_on dropped %0b, path %0d, then %s", dropped, status[7:6], lock_text()));
  endtask

  // Enable dropped in the middle of the search
  task automatic enable_drop_case();
    bit ok, idle;
    start_case(300e6);
    wait (harness.model.control.state == STATE_SEARCH && harness.model.code <= 4'd13);
    @(negedge harness.ref_in);
    harness.enable = 1'b0;
    repeat (4)
      @(posedge harness.clk_q);
    #(1e-9);
    idle = harness.model.control.state == STATE_STANDBY && harness.model.line_gate && !harness.model.pump_on
           && !harness.model.dac_drive && !harness.model.dac_charge && harness.model.filter_connect
           && !harness.locked;
    harness.standby(1e-6);
    harness.wake();
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    check_lock(INITIAL_LIMIT, ok);
    finish_case({set_name, "_enable_drop_in_search"}, ok && idle && status[7:6] == 2'd0,
                $sformatf("standby plan %0b, then %s", idle, lock_text()));
  endtask

  // Reference step from 200 to 400 MHz in lock
  task automatic frequency_step_case();
    bit ok, dropped;
    start_case(200e6);
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    @(negedge harness.ref_in);
    harness.period = 1.0 / 400e6;
    harness.mark_enable();
    harness.cycles(40);
    dropped = !harness.locked;
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    check_lock(INITIAL_LIMIT, ok);
    finish_case({set_name, "_step_200_to_400mhz"}, ok && dropped,
                $sformatf("locked dropped %0b, path %0d, then %s", dropped, status[7:6], lock_text()));
  endtask

  // Ends of the specified range from 150 and 450 MHz: a settled lock or cal_fail, never a false lock
  task automatic range_end_case(input real hertz);
    bit ok;
    start_case(hertz);
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    harness.read_register(4'h5, status);
    ok = clean() && ((lock_cycles >= 0 && harness.locked) || (harness.cal_fail && status[5]));
    finish_case($sformatf("%s_reference_%0dmhz", set_name, $rtoi(hertz / 1e6)), ok,
                $sformatf("cal_fail %0b, cause %0d, %s", harness.cal_fail, status[7:6], lock_text()));
  endtask

  // Register writes and reads
  task automatic register_case();
    bit ok;
    logic [7:0] code_before;
    string detail;
    ok = 1'b1;
    detail = "";
    start_case(300e6);
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);

    // Settings read back
    harness.write_register(4'h1, 8'h03);
    harness.write_register(4'h2, 8'h03);
    harness.write_register(4'h3, 8'h05);
    harness.write_register(4'h9, 8'hff);
    harness.read_register(4'h1, value);
    ok = ok && value == 8'h03;
    harness.read_register(4'h2, value);
    ok = ok && value == 8'h03;
    harness.read_register(4'h3, value);
    ok = ok && value == 8'h05;
    harness.read_register(4'h9, value);
    ok = ok && value == 8'h00;
    harness.read_register(4'h0, value);
    ok = ok && value == 8'h01;
    detail = $sformatf("settings %0b", ok);

    // CODE ignores writes while running
    harness.read_register(4'h4, code_before);
    harness.write_register(4'h4, 8'h00);
    harness.read_register(4'h4, value);
    ok = ok && value == code_before && code_before[7];
    detail = $sformatf("%s, running CODE write ignored %0b", detail, value == code_before);

    // Standby from CONTROL, then a CODE write and a forget
    harness.write_register(4'h0, 8'h00);
    repeat (2)
      @(posedge harness.clk_q);
    harness.read_register(4'h5, status);
    ok = ok && status[3:0] == STATE_STANDBY && !harness.locked;
    harness.write_register(4'h4, 8'hb9);
    harness.read_register(4'h4, value);
    ok = ok && value == 8'hb9 && harness.model.code == 4'd9 && harness.model.trim == 3'd3;
    harness.write_register(4'h0, 8'h02);
    harness.read_register(4'h4, value);
    ok = ok && value == 8'h39;
    detail = $sformatf("%s, standby %0b, CODE written and forgotten %0b", detail, status[3:0] == STATE_STANDBY,
                       value == 8'h39);

    // Run again from CONTROL with the longer dwell, charge and lock count
    harness.write_register(4'h0, 8'h01);
    harness.mark_enable();
    harness.wait_lock(4 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    harness.read_register(4'h5, status);
    ok = ok && lock_cycles >= 0 && harness.locked && status[7:6] == 2'd0 && clean();
    finish_case({set_name, "_registers"}, ok, $sformatf("%s, cold run with DWELL 3: %s", detail, lock_text()));
  endtask

  // A pump too weak to lock within the watchdog: a full search after the first expiry, cal_fail after
  // the second
  int searches;

  always @(harness.model.control.state)
    if (harness.model.control.state == STATE_SEARCH && harness.model.code == 4'd15)
      searches++;

  task automatic watchdog_case();
    bit ok;
    start_case(400e6);
    searches = 0;
    harness.wait_lock(8 * INITIAL_LIMIT, HOLD, lock_cycles, locked_cycles);
    harness.read_register(4'h5, status);
    ok = harness.cal_fail && status[5] && status[7:6] == FAIL_WATCHDOG && searches == 2 && !harness.model.pump_on
         && clean();
    finish_case({set_name, "_watchdog"}, ok, $sformatf("cal_fail %0b, cause %0d (want %0d), searches %0d (want 2)",
                                                      harness.cal_fail, status[7:6], FAIL_WATCHDOG, searches));
  endtask

  // Count logic clocks with an unknown control output once reset is released. The XOR reduction
  // stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
  int unknown_clocks = 0;

  always @(posedge harness.clk_q)
    if (harness.rst_n === 1'b1
        && (^{harness.reg_rdata, harness.model.code, harness.model.trim, harness.model.detector_clear,
                       harness.model.line_gate, harness.model.pd_mask, harness.model.line_on, harness.model.dac_on,
                       harness.model.dac_drive, harness.model.dac_charge, harness.model.filter_connect,
                       harness.model.pump_on, harness.locked, harness.cal_fail}) === 1'bx)
      unknown_clocks++;

  initial begin
    cases = 0;
    failures = 0;
    if (!$value$plusargs("set=%s", set_name))
      $fatal(1, "logic_bench: no +set given");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    $display("logic_bench: set %s, parameters %s", set_name, PARAMS_CORNER);

    if (set_name == "tt_weak_pump") begin
      watchdog_case();
    end else begin
      // Cold starts across the range
      cold_case(200e6);
      cold_case(300e6);
      cold_case(400e6);

      // Relocks at both ends of the range
      relock_case(200e6, "held", PATH_HELD);
      relock_case(400e6, "held", PATH_HELD);
      relock_case(200e6, "kept_slow", PATH_KEPT_CODE);
      relock_case(400e6, "kept_slow", PATH_KEPT_CODE);
      relock_case(200e6, "kept_fast", PATH_KEPT_CODE);
      relock_case(400e6, "kept_fast", PATH_KEPT_CODE);
      relock_case(200e6, "edge_low", PATH_KEPT_CODE);
      relock_case(400e6, "edge_low", PATH_KEPT_CODE);
      relock_case(200e6, "edge_high", PATH_KEPT_CODE);
      relock_case(400e6, "edge_high", PATH_KEPT_CODE);

      // References the loop cannot calibrate to
      out_of_range_case(1'b0);
      out_of_range_case(1'b1);

      // Sequences of the typical set only
      if (set_name == "tt") begin
        stale_verdict_case();
        stop_restart_case();
        enable_drop_case();
        frequency_step_case();
        range_end_case(150e6);
        range_end_case(450e6);
        cal_fail_cleared_case();
        register_case();
      end
    end

    finish_case({set_name, "_outputs_known"}, unknown_clocks == 0,
                $sformatf("%0d logic clocks with an unknown control output", unknown_clocks));

    $display("set_cases = %0d", cases);
    $display("set_failures = %0d", failures);
    $display("logic_bench: done");
    $finish;
  end

endmodule
