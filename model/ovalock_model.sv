// ovalock real-number model

`timescale 1s/1fs

module ovalock_model
  import ovalock_params::*;
(
  input  logic       power,
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       reg_write,
  input  logic [3:0] reg_address,
  input  logic [7:0] reg_wdata,
  input  real        delay_scale,
  output logic [7:0] reg_rdata,
  output logic       clk_q,
  output logic       locked,
  output logic       cal_fail,
  output real        phase_error,
  output int         error_count
);

  // Control and switch plan
  logic [3:0] code;
  logic [2:0] trim;
  logic       detector_clear, line_gate, pd_mask, line_on;
  logic       dac_on, dac_drive, dac_charge, filter_connect, pump_on;

  // Analog nets
  logic       ref_line, gate_closed, ref_ok, bias_ok;
  logic       tap0, tap15, tap16, tap17;
  logic       up, dn;
  logic       under, over, near, valid;
  int         launched, exits;
  real        exit_delay, ref_period;
  real        vlf, vctrl, level;
  real        drive_current, buffer_current, pump_charge, leak_current;

  // Assertion counts
  int         range_violations;
  int         far_locks;
  int         loose_locks;

  clock_input clock (
    .ref_in (ref_in), .rst_n (rst_n), .line_gate (line_gate), .ref_line (ref_line),
    .gate_closed (gate_closed), .clk_q (clk_q), .ref_ok (ref_ok), .ref_period (ref_period)
  );

  bias_reference bias (.power (power), .bias_ok (bias_ok));

  delay_line line (
    .ref_line (ref_line), .bias_ok (bias_ok), .vctrl (vctrl), .trim (trim), .delay_scale (delay_scale),
    .tap0 (tap0), .tap15 (tap15), .tap16 (tap16), .tap17 (tap17), .launched (launched), .exits (exits),
    .exit_delay (exit_delay)
  );

  coarse_dac dac (
    .code (code), .on (dac_on), .drive (dac_drive), .charge (dac_charge), .connect (filter_connect),
    .bias_ok (bias_ok), .vctrl (vctrl), .vlf (vlf), .level (level), .drive_current (drive_current),
    .buffer_current (buffer_current)
  );

  phase_detector pfd (
    .tap0 (tap0), .tap16 (tap16), .en (pump_on && bias_ok), .pd_mask (pd_mask),
    .gate_closed (gate_closed), .up (up), .dn (dn)
  );

  charge_pump pump (
    .up (up), .dn (dn), .scale (code[3:2]), .vlf (vlf), .pump_charge (pump_charge),
    .leak_current (leak_current)
  );

  loop_filter filter (
    .power (power), .connect (filter_connect), .drive_current (drive_current),
    .buffer_current (buffer_current), .pump_charge (pump_charge), .leak_current (leak_current),
    .vlf (vlf), .vctrl (vctrl)
  );

  range_detector detector (
    .tap0 (tap0), .tap15 (tap15), .tap17 (tap17), .exits (exits), .exit_delay (exit_delay),
    .ref_period (ref_period), .clear (detector_clear), .clk_q (clk_q), .under (under), .over (over),
    .near (near), .valid (valid)
  );

  ovalock_control control (
    .clk_q (clk_q), .rst_n (rst_n), .enable (enable), .under (under), .over (over), .near (near),
    .valid (valid), .ref_ok (ref_ok), .reg_write (reg_write), .reg_address (reg_address),
    .reg_wdata (reg_wdata), .reg_rdata (reg_rdata), .code (code), .trim (trim),
    .detector_clear (detector_clear), .line_gate (line_gate), .pd_mask (pd_mask), .line_on (line_on),
    .dac_on (dac_on), .dac_drive (dac_drive), .dac_charge (dac_charge),
    .filter_connect (filter_connect), .pump_on (pump_on), .locked (locked), .cal_fail (cal_fail)
  );

  initial begin
    phase_error      = 0.0;
    error_count      = 0;
    range_violations = 0;
    far_locks        = 0;
    loose_locks      = 0;
  end

  // Last tap against the reference, once per edge leaving tap 16
  always @(exits) begin
    phase_error = exit_delay - ref_period;
    error_count++;
  end

  // Check the control range in fine lock and the error whenever locked. locked is a registered
  // verdict that takes up to LOCK_LATENCY cycles to fall after a step of the reference, so an error
  // counts only once it has lasted that long.
  localparam int LOCK_LATENCY = 12;

  int far_run = 0;
  int loose_run = 0;

  always @(exits) begin
    if (pump_on && (vctrl < VCTRL_MIN || vctrl > VCTRL_MAX || vlf < VCTRL_MIN || vlf > VCTRL_MAX)) begin
      range_violations++;
      if (range_violations <= 3)
        $display("ovalock_model: assertion, vctrl %.3f V or vlf %.3f V outside %.2f to %.2f V at %.1f ns",
                 vctrl, vlf, VCTRL_MIN, VCTRL_MAX, $realtime * 1e9);
    end
    far_run   = (locked && (phase_error > 0.25 * ref_period || phase_error < -0.25 * ref_period)) ? far_run + 1 : 0;
    loose_run = (locked && (phase_error > 2.0 * exit_delay / 16.0 || phase_error < -2.0 * exit_delay / 16.0))
                ? loose_run + 1 : 0;
    if (far_run > LOCK_LATENCY) begin
      far_locks++;
      if (far_locks <= 3)
        $display("ovalock_model: assertion, locked with the line %.1f ps from one period at %.1f ns",
                 phase_error * 1e12, $realtime * 1e9);
    end else if (loose_run > LOCK_LATENCY) begin
      loose_locks++;
      if (loose_locks <= 3)
        $display("ovalock_model: assertion, locked with an error of %.1f ps at %.1f ns",
                 phase_error * 1e12, $realtime * 1e9);
    end
  end

endmodule
