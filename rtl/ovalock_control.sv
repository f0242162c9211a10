// ovalock control sequencer

module ovalock_control (
  input  logic       clk_q,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       under,
  input  logic       over,
  input  logic       near,
  input  logic       valid,
  input  logic       ref_ok,
  input  logic       reg_write,
  input  logic [3:0] reg_address,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [3:0] code,
  output logic [2:0] trim,
  output logic       detector_clear,
  output logic       line_gate,
  output logic       pd_mask,
  output logic       line_on,
  output logic       dac_on,
  output logic       dac_drive,
  output logic       dac_charge,
  output logic       filter_connect,
  output logic       pump_on,
  output logic       locked,
  output logic       cal_fail
);

  // sequencer states, as read in STATUS
  localparam logic [3:0] STATE_STARTUP    = 4'd0;
  localparam logic [3:0] STATE_STANDBY    = 4'd1;
  localparam logic [3:0] STATE_WAKE       = 4'd2;
  localparam logic [3:0] STATE_PRECHARGE  = 4'd3;
  localparam logic [3:0] STATE_HOLD_CHECK = 4'd4;
  localparam logic [3:0] STATE_SEARCH     = 4'd5;
  localparam logic [3:0] STATE_CHARGE     = 4'd6;
  localparam logic [3:0] STATE_CHECK      = 4'd7;
  localparam logic [3:0] STATE_TRIM       = 4'd8;
  localparam logic [3:0] STATE_FINE_GATE  = 4'd9;
  localparam logic [3:0] STATE_FINE_OPEN  = 4'd10;
  localparam logic [3:0] STATE_FINE_LOCK  = 4'd11;
  localparam logic [3:0] STATE_FAIL       = 4'd12;

  // register addresses
  localparam logic [3:0] ADDRESS_CONTROL    = 4'h0;
  localparam logic [3:0] ADDRESS_DWELL      = 4'h1;
  localparam logic [3:0] ADDRESS_CHARGE     = 4'h2;
  localparam logic [3:0] ADDRESS_LOCK_COUNT = 4'h3;
  localparam logic [3:0] ADDRESS_CODE       = 4'h4;
  localparam logic [3:0] ADDRESS_STATUS     = 4'h5;

  // calibration failure causes
  localparam logic [1:0] FAIL_FAST_END = 2'd0;
  localparam logic [1:0] FAIL_SLOW_END = 2'd1;
  localparam logic [1:0] FAIL_TRIM     = 2'd2;
  localparam logic [1:0] FAIL_WATCHDOG = 2'd3;

  // relock paths
  localparam logic [1:0] PATH_NONE        = 2'd0;
  localparam logic [1:0] PATH_HELD        = 2'd1;
  localparam logic [1:0] PATH_KEPT_CODE   = 2'd2;
  localparam logic [1:0] PATH_FULL_SEARCH = 2'd3;

  // The watchdog limit is 4 x 60 reference cycles, counted in logic clocks.
  localparam logic [3:0] STARTUP_CLOCKS  = 4'd8;
  localparam logic [5:0] WATCHDOG_CLOCKS = 6'd60;
  localparam logic [2:0] MISS_LIMIT      = 3'd4;
  localparam logic [3:0] TOP_CODE        = 4'd15;

  // switch plan bits
  localparam int PLAN_LINE_GATE      = 7;
  localparam int PLAN_PD_MASK        = 6;
  localparam int PLAN_LINE_ON        = 5;
  localparam int PLAN_DAC_ON         = 4;
  localparam int PLAN_DAC_DRIVE      = 3;
  localparam int PLAN_DAC_CHARGE     = 2;
  localparam int PLAN_FILTER_CONNECT = 1;
  localparam int PLAN_PUMP_ON        = 0;

  // The line stays gated for one logic clock (4 reference cycles) before fine lock. pump_on
  // rises as the line reopens, because it also enables the PFD, which must see the first
  // fed-back edge while clock_input hides the first reference edge.
  // The DAC buffer runs onto vlf while the string drives vctrl, so that the capacitor follows the
  // code through wake and search and S_lf closes at the charge without pulling vctrl down.
  localparam logic [7:0] PLAN_IDLE      = 8'b1100_0010;
  localparam logic [7:0] PLAN_DRIVE     = 8'b0111_1100;
  localparam logic [7:0] PLAN_HOLD      = 8'b0110_0010;
  localparam logic [7:0] PLAN_CHARGE    = 8'b0111_0110;
  localparam logic [7:0] PLAN_FINE_GATE = 8'b1110_0010;
  localparam logic [7:0] PLAN_FINE_OPEN = 8'b0110_0011;
  localparam logic [7:0] PLAN_FINE_LOCK = 8'b0010_0011;

  // register block
  logic       control_enable;
  logic [3:0] dwell_clocks;
  logic [3:0] charge_clocks;
  logic [3:0] lock_count;

  // synchronisers
  logic [1:0] enable_sync;
  logic [1:0] ref_ok_sync;
  logic       run;
  logic       reference_running;
  logic       ref_ok_clear_n;

  // sequencer
  logic [3:0] state, state_next;
  logic [3:0] code_q, code_next;
  logic [2:0] trim_q, trim_next;
  logic [1:0] trim_bit, trim_bit_next;
  logic [3:0] timer, timer_next;
  logic [5:0] watchdog, watchdog_next;
  logic       expired, expired_next;
  logic       kept, kept_next;
  logic       relock, relock_next;
  logic       moved, moved_next;
  logic       searching, searching_next;
  logic [1:0] relock_path, relock_path_next;
  logic [1:0] fail_cause, fail_cause_next;
  logic       fail_q, fail_next;
  logic       locked_q, locked_next;
  logic [3:0] near_run, near_run_next;
  logic [2:0] miss_run, miss_run_next;
  logic [7:0] plan_q, plan_next;
  logic       clear_q, clear_next;
  logic       start_dwell;

  // verdicts and register writes
  logic [3:0] dwell_length;
  logic [3:0] charge_length;
  logic [3:0] lock_length;
  logic       decide;
  logic       verdict_over;
  logic       verdict_under;
  logic       verdict_in;
  logic       code_write;
  logic       forget_write;
  logic [3:0] written_code;
  logic [2:0] written_trim;
  logic       written_kept;

  assign run               = enable_sync[1] & control_enable;
  assign reference_running = ref_ok_sync[1];

  // Clamp the register settings to their working range.
  assign dwell_length  = (dwell_clocks < 4'd2) ? 4'd2 : dwell_clocks;
  assign charge_length = (charge_clocks == 4'd0) ? 4'd1 : charge_clocks;
  assign lock_length   = (lock_count == 4'd0) ? 4'd1 : lock_count;

  // A dwell that saw no fresh edge reads as over, because the line is slow or stalled.
  assign decide        = (timer == dwell_length - 4'd1);
  assign verdict_over  = !valid || over;
  assign verdict_under = valid && !over && under;
  assign verdict_in    = valid && !over && !under;

  // Take CODE writes only while the sequencer is idle.
  assign code_write   = reg_write && (reg_address == ADDRESS_CODE)
                        && (state == STATE_STARTUP || state == STATE_STANDBY || state == STATE_FAIL);
  assign forget_write = reg_write && (reg_address == ADDRESS_CONTROL) && reg_wdata[1];
  assign written_code = reg_wdata[3:0];
  assign written_trim = reg_wdata[6:4];
  assign written_kept = reg_wdata[7];

  // Pick the switch plan of a state.
  function automatic logic [7:0] plan_of(input logic [3:0] target, input logic target_relock);
    case (target)
      STATE_WAKE:                      plan_of = target_relock ? PLAN_HOLD : PLAN_DRIVE;
      STATE_PRECHARGE, STATE_SEARCH:   plan_of = PLAN_DRIVE;
      STATE_HOLD_CHECK, STATE_CHECK,
      STATE_TRIM:                      plan_of = PLAN_HOLD;
      STATE_CHARGE:                    plan_of = PLAN_CHARGE;
      STATE_FINE_GATE:                 plan_of = PLAN_FINE_GATE;
      STATE_FINE_OPEN:                 plan_of = PLAN_FINE_OPEN;
      STATE_FINE_LOCK:                 plan_of = PLAN_FINE_LOCK;
      default:                         plan_of = PLAN_IDLE;
    endcase
  endfunction

  // Compute the next sequencer step.
  always_comb begin
    state_next       = state;
    code_next        = code_q;
    trim_next        = trim_q;
    trim_bit_next    = trim_bit;
    timer_next       = (timer == 4'd15) ? timer : timer + 4'd1;
    watchdog_next    = watchdog;
    expired_next     = expired;
    kept_next        = kept;
    relock_next      = relock;
    moved_next       = moved;
    searching_next   = searching;
    relock_path_next = relock_path;
    fail_cause_next  = fail_cause;
    fail_next        = fail_q;
    locked_next      = 1'b0;
    near_run_next    = 4'd0;
    miss_run_next    = 3'd0;
    start_dwell      = 1'b0;

    case (state)
      STATE_STARTUP:
        if (timer == STARTUP_CLOCKS - 4'd1)
          state_next = STATE_STANDBY;

      STATE_STANDBY:
        ;

      STATE_WAKE:
        if (reference_running) begin
          timer_next = 4'd0;
          if (relock) begin
            state_next  = STATE_HOLD_CHECK;
            start_dwell = 1'b1;
          end else begin
            state_next     = STATE_PRECHARGE;
            searching_next = 1'b1;
          end
        end

      // Drive vctrl from the string while the buffer brings vlf to the same level, for one clock
      // before a search and for the charge time before a charge, so that S_lf never closes onto a
      // capacitor far from the level.
      STATE_PRECHARGE:
        if (searching) begin
          state_next  = STATE_SEARCH;
          timer_next  = 4'd0;
          start_dwell = 1'b1;
        end else if (timer == charge_length - 4'd1) begin
          state_next = STATE_CHARGE;
          timer_next = 4'd0;
        end

      STATE_HOLD_CHECK:
        if (decide) begin
          timer_next = 4'd0;
          if (verdict_in) begin
            state_next       = STATE_FINE_GATE;
            relock_path_next = PATH_HELD;
          end else begin
            state_next     = STATE_PRECHARGE;
            searching_next = 1'b0;
            moved_next     = 1'b0;
          end
        end

      // Step down from code 15. An in verdict after at least one step keeps the next slower
      // code, because a landing at the window's lower edge can need a full search after one
      // step of drift.
      STATE_SEARCH:
        if (decide) begin
          timer_next = 4'd0;
          if (verdict_under) begin
            if (code_q == 4'd0) begin
              state_next      = STATE_FAIL;
              fail_next       = 1'b1;
              fail_cause_next = FAIL_SLOW_END;
            end else begin
              code_next   = code_q - 4'd1;
              start_dwell = 1'b1;
            end
          end else if (verdict_in) begin
            state_next = STATE_CHARGE;
            if (code_q != TOP_CODE && code_q != 4'd0)
              code_next = code_q - 4'd1;
          end else if (code_q == TOP_CODE) begin
            state_next      = STATE_FAIL;
            fail_next       = 1'b1;
            fail_cause_next = FAIL_FAST_END;
          end else begin
            state_next = STATE_CHARGE;
            code_next  = code_q + 4'd1;
          end
        end

      STATE_CHARGE:
        if (timer == charge_length - 4'd1) begin
          state_next  = STATE_CHECK;
          timer_next  = 4'd0;
          start_dwell = 1'b1;
        end

      // Relock moves the kept code by one step at most, then falls back to a full search.
      STATE_CHECK:
        if (decide) begin
          timer_next = 4'd0;
          if (verdict_in) begin
            state_next = STATE_FINE_GATE;
            kept_next  = 1'b1;
            if (relock)
              relock_path_next = PATH_KEPT_CODE;
          end else if (relock) begin
            if (moved || (verdict_over && code_q == TOP_CODE) || (verdict_under && code_q == 4'd0)) begin
              state_next       = STATE_PRECHARGE;
              searching_next   = 1'b1;
              relock_path_next = PATH_FULL_SEARCH;
              relock_next      = 1'b0;
              kept_next        = 1'b0;
              code_next        = TOP_CODE;
              trim_next        = 3'd0;
            end else begin
              state_next     = STATE_PRECHARGE;
              searching_next = 1'b0;
              moved_next     = 1'b1;
              code_next      = verdict_over ? code_q + 4'd1 : code_q - 4'd1;
            end
          end else if (verdict_over) begin
            if (code_q == TOP_CODE) begin
              state_next      = STATE_FAIL;
              fail_next       = 1'b1;
              fail_cause_next = FAIL_FAST_END;
            end else begin
              state_next     = STATE_PRECHARGE;
              searching_next = 1'b0;
              code_next      = code_q + 4'd1;
            end
          end else begin
            state_next    = STATE_TRIM;
            trim_next     = 3'b100;
            trim_bit_next = 2'd2;
            start_dwell   = 1'b1;
          end
        end

      // Keep a trim bit on under and clear it on over. The trim left after the last bit has
      // always read under, so no in verdict by then means the trim cannot reach the window.
      STATE_TRIM:
        if (decide) begin
          timer_next = 4'd0;
          if (verdict_in) begin
            state_next = STATE_FINE_GATE;
            kept_next  = 1'b1;
          end else if (trim_bit == 2'd0) begin
            state_next      = STATE_FAIL;
            fail_next       = 1'b1;
            fail_cause_next = FAIL_TRIM;
            if (verdict_over)
              trim_next = trim_q & 3'b110;
          end else begin
            trim_next     = (verdict_over ? (trim_q & ~(3'b001 << trim_bit)) : trim_q)
                            | (3'b001 << (trim_bit - 2'd1));
            trim_bit_next = trim_bit - 2'd1;
            start_dwell   = 1'b1;
          end
        end

      STATE_FINE_GATE: begin
        state_next = STATE_FINE_OPEN;
        timer_next = 4'd0;
      end

      STATE_FINE_OPEN: begin
        state_next = STATE_FINE_LOCK;
        timer_next = 4'd0;
      end

      // Count near samples and misses, and bound the time spent without lock.
      STATE_FINE_LOCK: begin
        if (valid && near) begin
          near_run_next = (near_run == 4'd15) ? near_run : near_run + 4'd1;
          miss_run_next = 3'd0;
        end else begin
          near_run_next = 4'd0;
          miss_run_next = (miss_run == MISS_LIMIT) ? miss_run : miss_run + 3'd1;
        end
        locked_next = locked_q || (near_run_next >= lock_length);
        if (locked_q)
          watchdog_next = 6'd0;
        else
          watchdog_next = watchdog + 6'd1;
        if (locked_next)
          expired_next = 1'b0;

        // An out-of-window verdict ends only a held lock. Before lock the pump is still pulling a landing
        // near a window edge through it, and the watchdog bounds that time.
        if (locked_q && ((valid && (under || over)) || miss_run_next == MISS_LIMIT)) begin
          state_next    = STATE_WAKE;
          relock_next   = kept;
          timer_next    = 4'd0;
          locked_next   = 1'b0;
          near_run_next = 4'd0;
          miss_run_next = 3'd0;
        end else if (!locked_next && watchdog_next == WATCHDOG_CLOCKS) begin
          timer_next    = 4'd0;
          watchdog_next = 6'd0;
          locked_next   = 1'b0;
          if (expired) begin
            state_next      = STATE_FAIL;
            fail_next       = 1'b1;
            fail_cause_next = FAIL_WATCHDOG;
          end else begin
            state_next     = STATE_PRECHARGE;
            searching_next = 1'b1;
            expired_next   = 1'b1;
            relock_next    = 1'b0;
            kept_next      = 1'b0;
            code_next      = TOP_CODE;
            trim_next      = 3'd0;
          end
        end
      end

      STATE_FAIL:
        ;

      default: begin
        state_next = STATE_STANDBY;
        timer_next = 4'd0;
      end
    endcase

    // Leave the active states on a stopped reference, and wait in wake until it runs.
    if (!reference_running && state > STATE_WAKE && state <= STATE_FINE_LOCK) begin
      state_next    = STATE_WAKE;
      relock_next   = kept;
      timer_next    = 4'd0;
      locked_next   = 1'b0;
      near_run_next = 4'd0;
      miss_run_next = 3'd0;
    end

    // Forget a failed calibration and start a cold wake on a new enable.
    if (state == STATE_FAIL || state_next == STATE_FAIL) begin
      kept_next     = 1'b0;
      watchdog_next = 6'd0;
      expired_next  = 1'b0;
    end
    if (run && (state == STATE_STANDBY || (state == STATE_STARTUP && state_next == STATE_STANDBY))) begin
      state_next    = STATE_WAKE;
      relock_next   = kept_next;
      timer_next    = 4'd0;
      fail_next     = 1'b0;
      watchdog_next = 6'd0;
      expired_next  = 1'b0;
      moved_next    = 1'b0;
    end
    if (!run && state != STATE_STARTUP && state != STATE_STANDBY) begin
      state_next    = STATE_STANDBY;
      timer_next    = 4'd0;
      locked_next   = 1'b0;
      near_run_next = 4'd0;
      miss_run_next = 3'd0;
    end

    // Start a cold wake at the top code with the trim cleared.
    if (state_next == STATE_WAKE && !relock_next && state != STATE_WAKE) begin
      code_next = TOP_CODE;
      trim_next = 3'd0;
    end

    // Apply the register block's CODE and CONTROL writes.
    if (code_write) begin
      code_next = written_code;
      trim_next = written_trim;
      kept_next = written_kept;
    end
    if (forget_write)
      kept_next = 1'b0;

    plan_next  = plan_of(state_next, relock_next);
    clear_next = start_dwell || (plan_next != plan_q) || (code_next != code_q) || (trim_next != trim_q);
  end

  // Hold the sequencer registers.
  always_ff @(posedge clk_q or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= 2'b00;
      state       <= STATE_STARTUP;
      code_q      <= TOP_CODE;
      trim_q      <= 3'd0;
      trim_bit    <= 2'd2;
      timer       <= 4'd0;
      watchdog    <= 6'd0;
      expired     <= 1'b0;
      kept        <= 1'b0;
      relock      <= 1'b0;
      moved       <= 1'b0;
      searching   <= 1'b1;
      relock_path <= PATH_NONE;
      fail_cause  <= FAIL_FAST_END;
      fail_q      <= 1'b0;
      locked_q    <= 1'b0;
      near_run    <= 4'd0;
      miss_run    <= 3'd0;
      plan_q      <= PLAN_IDLE;
      clear_q     <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      state       <= state_next;
      code_q      <= code_next;
      trim_q      <= trim_next;
      trim_bit    <= trim_bit_next;
      timer       <= timer_next;
      watchdog    <= watchdog_next;
      expired     <= expired_next;
      kept        <= kept_next;
      relock      <= relock_next;
      moved       <= moved_next;
      searching   <= searching_next;
      relock_path <= relock_path_next;
      fail_cause  <= fail_cause_next;
      fail_q      <= fail_next;
      locked_q    <= locked_next;
      near_run    <= near_run_next;
      miss_run    <= miss_run_next;
      plan_q      <= plan_next;
      clear_q     <= clear_next;
    end
  end

  // Clear the ref_ok synchroniser as soon as ref_ok falls. clk_q stops with the reference, so a
  // plain synchroniser would never see the stop, and the sequencer would stay in fine lock with
  // the pump on while the line refills. The clear can only act while clk_q is still, and it is
  // released at least half a reference period before the next clk_q edge.
  assign ref_ok_clear_n = rst_n & ref_ok;

  always_ff @(posedge clk_q or negedge ref_ok_clear_n) begin
    if (!ref_ok_clear_n)
      ref_ok_sync <= 2'b00;
    else
      ref_ok_sync <= {ref_ok_sync[0], 1'b1};
  end

  // Hold the settings registers.
  always_ff @(posedge clk_q or negedge rst_n) begin
    if (!rst_n) begin
      control_enable <= 1'b1;
      dwell_clocks   <= 4'd2;
      charge_clocks  <= 4'd2;
      lock_count     <= 4'd8;
    end else if (reg_write) begin
      case (reg_address)
        ADDRESS_CONTROL:    control_enable <= reg_wdata[0];
        ADDRESS_DWELL:      dwell_clocks   <= reg_wdata[3:0];
        ADDRESS_CHARGE:     charge_clocks  <= reg_wdata[3:0];
        ADDRESS_LOCK_COUNT: lock_count     <= reg_wdata[3:0];
        default:            ;
      endcase
    end
  end

  // Read back the registers.
  always_comb begin
    case (reg_address)
      ADDRESS_CONTROL:    reg_rdata = {7'd0, control_enable};
      ADDRESS_DWELL:      reg_rdata = {4'd0, dwell_clocks};
      ADDRESS_CHARGE:     reg_rdata = {4'd0, charge_clocks};
      ADDRESS_LOCK_COUNT: reg_rdata = {4'd0, lock_count};
      ADDRESS_CODE:       reg_rdata = {kept, trim_q, code_q};
      ADDRESS_STATUS:     reg_rdata = {fail_q ? fail_cause : relock_path, fail_q, locked, state};
      default:            reg_rdata = 8'd0;
    endcase
  end

  // Drive the outputs from registers. ref_ok and its synchroniser gate locked and pump_on directly,
  // because clk_q stops with the reference and could not clear them, and they stay low after a
  // restart until the sequencer has left fine lock.
  assign code           = code_q;
  assign trim           = trim_q;
  assign detector_clear = clear_q;
  assign line_gate      = plan_q[PLAN_LINE_GATE];
  assign pd_mask        = plan_q[PLAN_PD_MASK];
  assign line_on        = plan_q[PLAN_LINE_ON];
  assign dac_on         = plan_q[PLAN_DAC_ON];
  assign dac_drive      = plan_q[PLAN_DAC_DRIVE];
  assign dac_charge     = plan_q[PLAN_DAC_CHARGE];
  assign filter_connect = plan_q[PLAN_FILTER_CONNECT];
  assign pump_on        = plan_q[PLAN_PUMP_ON] & ref_ok & reference_running;
  assign locked         = locked_q & ref_ok & reference_running;
  assign cal_fail       = fail_q;

endmodule
