// ovalock_control co-simulation wrapper

// Compile it with the control logic for ngspice's d_cosim (Icarus):
//   iverilog -g2012 -Wno-timescale -o control_cosim bench/loop/control_cosim.sv rtl/ovalock_control.sv
// The wrapper must be the only top-level module, because the shim takes the ports of the first one,
// and its time unit of 1 ps is the shim's step. The first sim_args entry names the compiled file,
// relative to ngspice's working directory.
// A deck instantiates it with one input vector and one output vector, bridged both ways with
// explicit delays, since every bridge and d_cosim itself default to 1 ns. in_low and in_high of the
// adc_bridge must be equal, because Verilog takes both 0->x and x->1 as a posedge and a ramp through
// an unknown band would clock the logic twice. The first node of a vector is its most significant bit:
//   aadc [clk_q rst_n enable under over near valid ref_ok] [d_clk_q d_rst_n d_enable d_under d_over
//   + d_near d_valid d_ref_ok] logic_in
//   .model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
//   acontrol [d_clk_q d_rst_n d_enable d_under d_over d_near d_valid d_ref_ok]
//   + [d_code3 d_code2 d_code1 d_code0 d_trim2 d_trim1 d_trim0 d_detector_clear d_line_gate d_pd_mask
//   + d_line_on d_dac_on d_dac_drive d_dac_charge d_filter_connect d_pump_on d_locked d_cal_fail] control
//   .model control d_cosim simulation="ivlng" sim_args=["control_cosim" "+start:loop" "+code:11" "+trim:0"]
//   + delay=10p
//   adac [d_code3 ... d_cal_fail] [code3 ... cal_fail] logic_out
//   .model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
// Plusargs in sim_args pick the start. They take a colon, because ngspice reads an equals sign
// inside a .model line as a parameter.
//   (none) or +start:cold    ovalock_control runs from reset. Raise enable at reset release.
//   +start:loop +code:N +trim:M
//                            At the first clk_q edge after reset release with ref_ok high, the
//                            sequencer is placed at the empty-line start of fine lock with code N
//                            and trim M kept. Hold enable and ref_ok high.

`timescale 1ps/1ps

module control_cosim (
  input  logic [7:0]  digital_in,
  output logic [17:0] digital_out
);

  logic       clk_q;
  logic       rst_n;
  logic       enable;
  logic       under;
  logic       over;
  logic       near;
  logic       valid;
  logic       ref_ok;
  logic [7:0] reg_rdata;
  logic [3:0] code;
  logic [2:0] trim;
  logic       detector_clear;
  logic       line_gate;
  logic       pd_mask;
  logic       line_on;
  logic       dac_on;
  logic       dac_drive;
  logic       dac_charge;
  logic       filter_connect;
  logic       pump_on;
  logic       locked;
  logic       cal_fail;

  string      start;
  int         start_code;
  int         start_trim;
  logic       loop_start;
  logic       placed;

  assign {clk_q, rst_n, enable, under, over, near, valid, ref_ok} = digital_in;
  assign digital_out = {code, trim, detector_clear, line_gate, pd_mask, line_on, dac_on, dac_drive,
                        dac_charge, filter_connect, pump_on, locked, cal_fail};

  ovalock_control control (
    .clk_q          (clk_q),
    .rst_n          (rst_n),
    .enable         (enable),
    .under          (under),
    .over           (over),
    .near           (near),
    .valid          (valid),
    .ref_ok         (ref_ok),
    .reg_write      (1'b0),
    .reg_address    (4'h0),
    .reg_wdata      (8'h00),
    .reg_rdata      (reg_rdata),
    .code           (code),
    .trim           (trim),
    .detector_clear (detector_clear),
    .line_gate      (line_gate),
    .pd_mask        (pd_mask),
    .line_on        (line_on),
    .dac_on         (dac_on),
    .dac_drive      (dac_drive),
    .dac_charge     (dac_charge),
    .filter_connect (filter_connect),
    .pump_on        (pump_on),
    .locked         (locked),
    .cal_fail       (cal_fail)
  );

  // Read the start plusargs
  initial begin
    placed = 1'b0;
    if (!$value$plusargs("start:%s", start))
      start = "cold";
    if (!$value$plusargs("code:%d", start_code))
      start_code = 15;
    if (!$value$plusargs("trim:%d", start_trim))
      start_trim = 0;
    loop_start = (start == "loop");
    if (start != "cold" && start != "loop")
      $fatal(1, "control_cosim: unknown start %s", start);
    if (loop_start)
      $display("control_cosim: loop start at code %0d trim %0d", start_code, start_trim);
    else
      $display("control_cosim: cold start");
  end

  // Place the sequencer at the empty-line start for one clock, then let it run. The forced
  // registers keep their values after release until the next clock edge. Code and trim are
  // written just after the edge instead, because Icarus forces only constants cleanly.
  always @(posedge clk_q) begin
    if (loop_start && rst_n && ref_ok && !placed) begin
      placed = 1'b1;
      force control.state       = control.STATE_FINE_GATE;
      force control.plan_q      = control.PLAN_FINE_GATE;
      force control.clear_q     = 1'b1;
      force control.kept        = 1'b1;
      force control.relock      = 1'b1;
      force control.timer       = 4'd0;
      force control.enable_sync = 2'b11;
      force control.ref_ok_sync = 2'b11;
      #1;
      control.code_q = start_code[3:0];
      control.trim_q = start_trim[2:0];
      @(negedge clk_q);
      release control.state;
      release control.plan_q;
      release control.clear_q;
      release control.kept;
      release control.relock;
      release control.timer;
      release control.enable_sync;
      release control.ref_ok_sync;
    end
  end

endmodule
