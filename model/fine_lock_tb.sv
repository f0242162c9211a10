// ovalock fine-lock model

`timescale 1s/1fs

module fine_lock_tb;
  import ovalock_params::*;

  real fref;
  real period;
  real start_delay;
  int  code;
  int  trim;
  int  cycles;

  // Pins of the blocks in the loop
  logic       power = 1'b0;
  logic       ref_in = 1'b0;
  logic       line_gate = 1'b1;
  logic       pd_mask = 1'b1;
  logic       pump_on = 1'b0;
  logic       ref_line, gate_closed, clk_q, ref_ok, bias_ok;
  logic       tap0, tap15, tap16, tap17;
  logic       up, dn;
  int         launched, exits;
  real        exit_delay, ref_period;
  real        vlf, vctrl, pump_charge, leak_current;
  logic [3:0] code_bits;

  assign code_bits = code[3:0];

  clock_input clock (
    .ref_in (ref_in), .rst_n (1'b1), .line_gate (line_gate), .ref_line (ref_line),
    .gate_closed (gate_closed), .clk_q (clk_q), .ref_ok (ref_ok), .ref_period (ref_period)
  );

  bias_reference bias (.power (power), .bias_ok (bias_ok));

  delay_line line (
    .ref_line (ref_line), .bias_ok (bias_ok), .vctrl (vctrl), .trim (trim[2:0]), .delay_scale (1.0),
    .tap0 (tap0), .tap15 (tap15), .tap16 (tap16), .tap17 (tap17), .launched (launched), .exits (exits),
    .exit_delay (exit_delay)
  );

  phase_detector pfd (
    .tap0 (tap0), .tap16 (tap16), .en (pump_on && bias_ok), .pd_mask (pd_mask),
    .gate_closed (gate_closed), .up (up), .dn (dn)
  );

  charge_pump pump (
    .up (up), .dn (dn), .scale (code_bits[3:2]), .vlf (vlf), .pump_charge (pump_charge),
    .leak_current (leak_current)
  );

  loop_filter filter (
    .power (power), .connect (1'b1), .drive_current (0.0), .buffer_current (0.0), .pump_charge (pump_charge),
    .leak_current (leak_current), .vlf (vlf), .vctrl (vctrl)
  );

  // Read the settings
  initial begin
    if (!$value$plusargs("fref=%f", fref))
      $fatal(1, "fine_lock_tb: no +fref");
    if (!$value$plusargs("start_delay=%f", start_delay))
      $fatal(1, "fine_lock_tb: no +start_delay");
    if (!$value$plusargs("code=%d", code))
      code = 15;
    if (!$value$plusargs("trim=%d", trim))
      trim = 0;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 60;
    period = 1.0 / fref;
  end

  // Reference
  always begin
    #(period / 2.0);
    ref_in = ~ref_in;
  end

  // Print the error of every edge that leaves tap 16 once the pump runs
  int counted = 0;

  always @(exits)
    if (pump_on) begin
      $display("error_ps cycle=%0d value=%.3f", counted, (exit_delay - ref_period) * 1e12);
      counted++;
    end

  // Empty-line start of fine lock as the sequencer runs it: the line gated for one logic clock with the
  // mask armed, then reopened with the pump on, and the mask dropped a logic clock later
  initial begin
    #(1e-12);
    power = 1'b1;
    wait (bias_ok);
    filter.place(vctrl_for_delay(start_delay, trim));
    $display("start_vctrl = %.4f", vctrl);
    repeat (2) @(posedge clk_q);
    line_gate = 1'b0;
    pump_on   = 1'b1;
    @(posedge clk_q);
    pd_mask = 1'b0;
    wait (counted >= cycles);
    $display("end_vctrl = %.4f", vctrl);
    $display("result = pass");
    $finish;
  end

  // Bound the run by reference cycles, in case the line stalls
  initial begin
    #(1e-12);
    wait (fref > 0.0);
    #((cycles + 64) * period + 2.0 * BIAS_STARTUP);
    $display("result = fail");
    $fatal(1, "fine_lock_tb: %0d of %0d cycles left tap 16", counted, cycles);
  end

endmodule
