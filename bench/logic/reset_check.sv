// ovalock_control reset check

`timescale 1ns/1ps

module reset_check;

  logic       clk_q = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       under = 1'b0;
  logic       over = 1'b0;
  logic       near = 1'b0;
  logic       valid = 1'b0;
  logic       ref_ok = 1'b1;
  logic       reg_write = 1'b0;
  logic [3:0] reg_address = 4'h0;
  logic [7:0] reg_wdata = 8'h00;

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

  int samples = 0;
  int unknown = 0;

  ovalock_control dut (.*);

  // Gather every output bit, the read port included.
  function automatic logic [25:0] outputs();
    return {reg_rdata, code, trim, detector_clear, line_gate, pd_mask, line_on, dac_on, dac_drive,
            dac_charge, filter_connect, pump_on, locked, cal_fail};
  endfunction

  // Count unknown bits in one sample of the outputs.
  task automatic sample(input string when);
    logic [25:0] value;
    value = outputs();
    samples++;
    for (int bit_index = 0; bit_index < 26; bit_index++) begin
      if ($isunknown(value[bit_index])) begin
        unknown++;
        $display("reset_check: unknown output bit %0d at %s (outputs %b)", bit_index, when, value);
      end
    end
  endtask

  // Read every register address once.
  task automatic sample_registers(input string when);
    for (int address = 0; address < 16; address++) begin
      reg_address = address[3:0];
      #0.1;
      sample($sformatf("%s, address %0d", when, address));
    end
    reg_address = 4'h5;
  endtask

  always #5 clk_q = ~clk_q;

  initial begin
    $display("reset_check: asserting rst_n with no clock edge yet");
    #1 rst_n = 1'b0;
    #1 sample_registers("asynchronous reset");

    $display("reset_check: holding reset over clock edges");
    repeat (3) @(posedge clk_q);
    #1 sample_registers("reset with clock");

    $display("reset_check: releasing reset with enable low");
    @(negedge clk_q) rst_n = 1'b1;
    repeat (12) begin
      @(negedge clk_q);
      sample("standby");
    end
    sample_registers("standby");

    $display("reset_check: raising enable");
    enable = 1'b1;
    repeat (12) begin
      @(negedge clk_q);
      sample("wake and search");
    end
    sample_registers("search");

    $display("reset_check: asserting rst_n while running");
    rst_n = 1'b0;
    #1 sample_registers("reset while running");

    $display("reset_unknown = %0d", unknown);
    $display("reset_samples = %0d", samples);
    $display("reset_check: %s", (unknown == 0) ? "pass" : "fail");
    $finish;
  end

endmodule
