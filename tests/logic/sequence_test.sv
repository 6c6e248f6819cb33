`timescale 1ns / 1ps

module sequence_test;

  localparam real STEP_NS       = 0.05;
  localparam real VDD           = 1.8;
  localparam real FASTEST_HZ    = 1.05e9;
  localparam real BAND_STEP     = 1.10;
  localparam real GAIN_PER_VOLT = 0.55;
  localparam real LADDER_TAU_NS = 100.0;
  localparam real R_OHM         = 25.0e3;
  localparam real C1_FARAD      = 20.0e-12;
  localparam real TARGET_HZ     = 800.0e6;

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

  pll_control dut (.*);

  always #10 ref_clock = !ref_clock;
  always #5  bus_clock = !bus_clock;

  // behavioural ring, divider, phase detector, pump and filter
  real    cap_top = 0.0;
  real    vctrl = 0.0;
  real    phase = 0.0;
  real    pump_current;
  real    last_divided_edge = -1.0e9;
  logic   up = 1'b0;
  logic   down = 1'b0;
  logic   divided_level;
  int     failures = 0;
  int     hold_violations = 0;
  int     early_counts = 0;
  real    hold_released_at = 0.0;

  function automatic real ring_frequency(input logic [2:0] band_code, input real voltage);
    return FASTEST_HZ / (BAND_STEP ** band_code) * $exp(-GAIN_PER_VOLT * (voltage - 0.20 * VDD));
  endfunction

  function automatic real pump_amps(input logic [1:0] pump_code);
    case (pump_code)
      2'd0:    return 6.7e-6;
      2'd1:    return 9.0e-6;
      2'd2:    return 12.0e-6;
      default: return 16.1e-6;
    endcase
  endfunction

  function automatic real forced_level();
    if (force_low)
      return 0.20 * VDD;
    if (force_high)
      return 0.45 * VDD;
    return 0.325 * VDD;
  endfunction

  always @(posedge ref_clock)
    if (pump_enable)
      up = 1'b1;

  always @(posedge ref_clock) begin
    #1;
    phase_ok = !up && !down && ($realtime - 1.0 - last_divided_edge < 1.0);
  end

  always #(STEP_NS) begin
    if (ladder_enable)
      cap_top = cap_top + (forced_level() - cap_top) * STEP_NS / LADDER_TAU_NS;
    pump_current = 0.0;
    if (pump_enable && down)
      pump_current = pump_amps(code);
    if (pump_enable && up)
      pump_current = pump_current - pump_amps(code);
    cap_top = cap_top + pump_current * STEP_NS * 1.0e-9 / C1_FARAD;
    vctrl = cap_top + pump_current * R_OHM;

    if (divider_reset) begin
      phase = 0.0;
    end else if (bias_enable && !ring_hold) begin
      phase = phase + ring_frequency(band, vctrl) / (4 * p + s) * STEP_NS * 1.0e-9;
    end
    divided_level = phase >= 1.0 && phase - $floor(phase) < 0.5;
    if (divided_level && !div_clock) begin
      last_divided_edge = $realtime;
      if (pump_enable)
        down = 1'b1;
    end
    div_clock = divided_level;

    if (!pump_enable) begin
      up = 1'b0;
      down = 1'b0;
    end else if (up && down) begin
      up = 1'b0;
      down = 1'b0;
    end
  end

  // no count may open within 0.5 us of a ring release
  always @(negedge ring_hold)
    hold_released_at = $realtime;

  always @(negedge divider_reset) begin
    if (ring_hold)
      hold_violations++;
    if (!pump_enable && $realtime - hold_released_at < 500.0)
      early_counts++;
  end

  // bus
  task automatic bus_write_register(input logic [3:0] address, input logic [7:0] data);
    @(posedge bus_clock);
    bus_select     <= 1'b1;
    bus_enable     <= 1'b0;
    bus_write      <= 1'b1;
    bus_address    <= address;
    bus_write_data <= data;
    @(posedge bus_clock);
    bus_enable <= 1'b1;
    @(posedge bus_clock);
    bus_select <= 1'b0;
    bus_enable <= 1'b0;
    bus_write  <= 1'b0;
  endtask

  task automatic bus_read_register(input logic [3:0] address, output logic [7:0] data);
    @(posedge bus_clock);
    bus_select  <= 1'b1;
    bus_enable  <= 1'b0;
    bus_write   <= 1'b0;
    bus_address <= address;
    @(posedge bus_clock);
    bus_enable <= 1'b1;
    @(posedge bus_clock);
    data = bus_read_data;
    bus_select <= 1'b0;
    bus_enable <= 1'b0;
  endtask

  task automatic check(input string what, input logic condition);
    if (condition) begin
      $display("pass: %s", what);
    end else begin
      $display("FAIL: %s", what);
      failures++;
    end
  endtask

  real        start_time;
  real        lock_time;
  real        lock_vctrl;
  logic [7:0] count_low;
  logic [7:0] count_high;
  logic [7:0] status;
  logic [7:0] band_read;
  logic [7:0] code_read;
  int         difference;
  int         best_code;
  real        best_error;
  real        error;

  initial begin
    #1 reset_n = 1'b0;
    #100 reset_n = 1'b1;
    #100;

    bus_write_register(4'h1, 8'd16);
    bus_write_register(4'h0, 8'h01);
    start_time = $realtime;

    fork
      begin
        wait (locked);
        lock_time = $realtime - start_time;
      end
      begin
        #40000;
        lock_time = -1.0;
      end
    join_any
    disable fork;

    lock_vctrl = cap_top;
    check("locked from cold start", lock_time > 0.0);
    $display("lock time %0.2f us, band %0d, code %0d, cap_top %0.3f vdd",
             lock_time / 1000.0, band, code, lock_vctrl / VDD);
    check("lock within 20 us", lock_time > 0.0 && lock_time < 20000.0);
    check("calibration done and not failed", calibration_done && !calibration_failed);
    check("ring_hold never overlaps a count", hold_violations == 0);
    check("every count opens 0.5 us after a ring release", early_counts == 0);
    check("lock point inside 0.20 to 0.45 vdd",
          lock_vctrl > 0.20 * VDD && lock_vctrl < 0.45 * VDD);

    bus_read_register(4'h5, count_low);
    bus_read_register(4'h6, count_high);
    bus_read_register(4'h3, band_read);
    bus_read_register(4'h4, code_read);
    bus_read_register(4'h2, status);
    difference = int'(count_low) - int'(count_high);
    $display("count_low %0d, count_high %0d, difference %0d, status %b",
             count_low, count_high, difference, status);

    // counts are floors of the ring's divided frequency over 128 reference cycles
    check("count_low is the floor at 0.20 vdd", count_low ==
          $floor(ring_frequency(band, 0.20 * VDD) / 16.0 * 128.0 * 20.0e-9));
    check("count_high is the floor at 0.45 vdd", count_high ==
          $floor(ring_frequency(band, 0.45 * VDD) / 16.0 * 128.0 * 20.0e-9));

    best_code = 0;
    best_error = 1.0e9;
    for (int candidate = 0; candidate < 4; candidate++) begin
      error = $ln(pump_amps(2'(candidate)) * difference / (12.0e-6 * 31.68));
      if (error < 0.0)
        error = -error;
      if (error < best_error) begin
        best_error = error;
        best_code = candidate;
      end
    end
    check("code brings Icp x difference nearest the target", code == 2'(best_code));
    check("band and code registers read the outputs", band_read[2:0] == band
          && code_read[1:0] == code);
    check("status reads locked and reference present, no loss",
          status[0] && !status[1] && status[2] && !status[3] && status[4]);

    #5000;
    check("lock held for 5 us", locked && !loss_of_lock);

    $display("sequence_failures = %0d", failures);
    $finish;
  end

endmodule
