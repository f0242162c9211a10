// Loop filter and control node model

`timescale 1s/1fs

module loop_filter
  import ovalock_params::*;
#(
  parameter real STEP = 25e-12
) (
  input  logic power,
  input  logic connect,
  input  real  drive_current,
  input  real  buffer_current,
  input  real  pump_charge,
  input  real  leak_current,
  output real  vlf,
  output real  vctrl
);

  real applied_charge;
  real shared;

  initial begin
    vlf = 0.0;
    vctrl = 0.0;
    applied_charge = 0.0;
  end

  function automatic real clamp(input real volts);
    return (volts < 0.0) ? 0.0 : (volts > VDD) ? VDD : volts;
  endfunction

  // Integrate the node currents, and share charge through S_lf
  always begin
    #(STEP);
    if (!power) begin
      vlf   = 0.0;
      vctrl = 0.0;
    end else begin
      vlf   = clamp(vlf + (buffer_current - leak_current) * STEP / C_FILTER);
      vctrl = clamp(vctrl + drive_current * STEP / C_VCTRL);
      if (connect) begin
        shared = (C_FILTER * vlf + C_VCTRL * vctrl) / (C_FILTER + C_VCTRL);
        vlf    = shared;
        vctrl  = shared;
      end
    end
  end

  // Put each pump packet on vlf, and on vctrl too while S_lf is closed
  always @(pump_charge) begin
    real packet;
    packet = pump_charge - applied_charge;
    applied_charge = pump_charge;
    if (connect) begin
      vlf   = clamp(vlf + packet / (C_FILTER + C_VCTRL));
      vctrl = clamp(vctrl + packet / (C_FILTER + C_VCTRL));
    end else begin
      vlf = clamp(vlf + packet / C_FILTER);
    end
  end

  // Set both nodes, for benches that start from a given voltage
  task automatic place(input real volts);
    vlf   = volts;
    vctrl = volts;
  endtask

endmodule
