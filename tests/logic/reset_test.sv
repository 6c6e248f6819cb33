`timescale 1ns / 1ps

module reset_test;

  localparam int OUTPUT_BITS = 37;

  logic       ref_clock = 1'b0;
  logic       div_clock = 1'b0;
  logic       phase_ok = 1'b0;
  logic       reset_n = 1'b1;
  logic       bus_clock = 1'b0;
  logic       bus_select = 1'b0;
  logic       bus_enable = 1'b0;
  logic       bus_write = 1'b0;
  logic [3:0] bus_address = 4'h0;
  logic [7:0] bus_write_data = 8'h00;

  logic [7:0] bus_read_data;
  logic [2:0] band;
  logic [1:0] code;
  logic [2:0] p;
  logic [2:0] s;
  logic       force_low, force_mid, force_high, ladder_enable;
  logic       pump_enable, divider_reset, ring_hold, bias_enable;
  logic       locked, loss_of_lock, reference_present;
  logic       calibration_done, calibration_failed;

  logic       clocks_running = 1'b0;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     unknown_count = 0;

  pll_control dut (.*);

  wire [OUTPUT_BITS-1:0] outputs = {
    bus_read_data, band, code, p, s,
    force_low, force_mid, force_high, ladder_enable,
    pump_enable, divider_reset, ring_hold, bias_enable,
    locked, loss_of_lock, reference_present,
    calibration_done, calibration_failed
  };

  always #10 if (clocks_running) ref_clock = !ref_clock;
  always #5  if (clocks_running) bus_clock = !bus_clock;

  // a bit once unknown stays counted
  task automatic mark_unknown();
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        unknown[index] = 1'b1;
  endtask

  task automatic report(input string moment, input string name, input logic [7:0] value,
                        input int width);
    for (int index = 0; index < width; index++)
      if ($isunknown(value[index]))
        $display("unknown %s: %s[%0d] = %b", moment, name, index, value[index]);
  endtask

  task automatic report_outputs(input string moment);
    report(moment, "bus_read_data", bus_read_data, 8);
    report(moment, "band", {5'd0, band}, 3);
    report(moment, "code", {6'd0, code}, 2);
    report(moment, "p", {5'd0, p}, 3);
    report(moment, "s", {5'd0, s}, 3);
    report(moment, "force_low", {7'd0, force_low}, 1);
    report(moment, "force_mid", {7'd0, force_mid}, 1);
    report(moment, "force_high", {7'd0, force_high}, 1);
    report(moment, "ladder_enable", {7'd0, ladder_enable}, 1);
    report(moment, "pump_enable", {7'd0, pump_enable}, 1);
    report(moment, "divider_reset", {7'd0, divider_reset}, 1);
    report(moment, "ring_hold", {7'd0, ring_hold}, 1);
    report(moment, "bias_enable", {7'd0, bias_enable}, 1);
    report(moment, "locked", {7'd0, locked}, 1);
    report(moment, "loss_of_lock", {7'd0, loss_of_lock}, 1);
    report(moment, "reference_present", {7'd0, reference_present}, 1);
    report(moment, "calibration_done", {7'd0, calibration_done}, 1);
    report(moment, "calibration_failed", {7'd0, calibration_failed}, 1);
  endtask

  initial begin
    // asynchronous reset alone, before any clock edge
    #1;
    reset_n = 1'b0;
    #1;
    mark_unknown();
    report_outputs("in reset");

    // clocks in reset, then a release away from both clock edges
    clocks_running = 1'b1;
    #203;
    reset_n = 1'b1;
    #400;
    mark_unknown();
    report_outputs("after reset");

    for (int index = 0; index < OUTPUT_BITS; index++)
      if (unknown[index])
        unknown_count++;
    $display("reset_unknowns = %0d", unknown_count);
    $finish;
  end

endmodule
