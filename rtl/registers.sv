module registers #(
  parameter int QUIET_CYCLES = 16
) (
  input  logic       bus_clock,
  input  logic       reset_n,
  input  logic       bus_select,
  input  logic       bus_enable,
  input  logic       bus_write,
  input  logic [3:0] bus_address,
  input  logic [7:0] bus_write_data,
  output logic [7:0] bus_read_data,
  output logic       enable,
  output logic       manual,
  output logic [4:0] ratio,
  output logic [2:0] manual_band,
  output logic [1:0] manual_code,
  output logic       reference_lost_toggle,
  input  logic       reference_toggle,
  input  logic       loss_toggle,
  input  logic       reference_locked,
  input  logic       reference_calibration_done,
  input  logic       reference_calibration_failed,
  input  logic [2:0] reference_band,
  input  logic [1:0] reference_code,
  input  logic [7:0] reference_count_low,
  input  logic [7:0] reference_count_high,
  input  logic [3:0] reference_state,
  output logic       locked,
  output logic       loss_of_lock,
  output logic       reference_present
);

  localparam logic [4:0] QUIET_LAST = 5'(QUIET_CYCLES - 1);

  localparam logic [3:0] CONTROL    = 4'h0;
  localparam logic [3:0] RATIO      = 4'h1;
  localparam logic [3:0] STATUS     = 4'h2;
  localparam logic [3:0] BAND       = 4'h3;
  localparam logic [3:0] CODE       = 4'h4;
  localparam logic [3:0] COUNT_LOW  = 4'h5;
  localparam logic [3:0] COUNT_HIGH = 4'h6;
  localparam logic [3:0] STATE      = 4'h7;

  logic       toggle_synchronised;
  logic       loss_synchronised;
  logic       locked_synchronised;
  logic       calibration_done;
  logic       calibration_failed;
  logic [2:0] band;
  logic [1:0] code;
  logic [7:0] count_low;
  logic [7:0] count_high;
  logic [3:0] state;

  logic       toggle_seen;
  logic       loss_seen;
  logic [4:0] quiet;
  logic       reference_lost;
  logic       lock_blocked;
  logic       write_access;
  logic       read_setup;
  logic [7:0] read_value;

  // reference-domain status
  // The fields are quasi-static. A read while one changes can return a mix of old and
  // new bits, and the next read is correct.
  synchroniser #(
    .WIDTH       (30),
    .RESET_VALUE ({5'd0, 3'd4, 2'd2, 8'd0, 8'd0, 4'd0})
  ) status_synchroniser (
    .clock    (bus_clock),
    .reset_n  (reset_n),
    .data_in  ({reference_toggle, loss_toggle, reference_locked, reference_calibration_done,
                reference_calibration_failed, reference_band, reference_code,
                reference_count_low, reference_count_high, reference_state}),
    .data_out ({toggle_synchronised, loss_synchronised, locked_synchronised, calibration_done,
                calibration_failed, band, code, count_low, count_high, state})
  );

  assign write_access   = bus_select && bus_enable && bus_write;
  assign read_setup     = bus_select && !bus_enable && !bus_write;
  assign reference_lost = reference_present && toggle_synchronised == toggle_seen
                          && quiet == QUIET_LAST;

  // reference watchdog
  always_ff @(posedge bus_clock or negedge reset_n)
    if (!reset_n) begin
      toggle_seen           <= 1'b0;
      quiet                 <= QUIET_LAST;
      reference_present     <= 1'b0;
      reference_lost_toggle <= 1'b0;
    end else begin
      toggle_seen <= toggle_synchronised;
      if (toggle_synchronised != toggle_seen) begin
        quiet             <= '0;
        reference_present <= 1'b1;
      end else if (quiet != QUIET_LAST) begin
        quiet <= quiet + 5'd1;
      end else begin
        reference_present <= 1'b0;
      end
      if (reference_lost)
        reference_lost_toggle <= !reference_lost_toggle;
    end

  // lock, held off after a lost reference until the reference domain has cleared its flag
  always_ff @(posedge bus_clock or negedge reset_n)
    if (!reset_n) begin
      loss_seen    <= 1'b0;
      lock_blocked <= 1'b0;
      locked       <= 1'b0;
      loss_of_lock <= 1'b0;
    end else begin
      loss_seen <= loss_synchronised;

      if (reference_lost)
        lock_blocked <= 1'b1;
      else if (!locked_synchronised)
        lock_blocked <= 1'b0;

      locked <= locked_synchronised && reference_present && !lock_blocked && !reference_lost
                && !calibration_failed;

      if (loss_synchronised != loss_seen || (reference_lost && locked))
        loss_of_lock <= 1'b1;
      else if (write_access && bus_address == STATUS && bus_write_data[1])
        loss_of_lock <= 1'b0;
    end

  // host registers
  always_ff @(posedge bus_clock or negedge reset_n)
    if (!reset_n) begin
      enable      <= 1'b0;
      manual      <= 1'b0;
      ratio       <= 5'd16;
      manual_band <= 3'd4;
      manual_code <= 2'd2;
    end else if (write_access) begin
      case (bus_address)
        CONTROL: begin
          enable <= bus_write_data[0];
          manual <= bus_write_data[1];
        end
        RATIO:
          if (bus_write_data[4:0] >= 5'd12)
            ratio <= bus_write_data[4:0];
        BAND:
          manual_band <= bus_write_data[2:0];
        CODE:
          manual_code <= bus_write_data[1:0];
        default: ;
      endcase
    end

  // read data is taken in the setup phase and held through the access phase
  always_comb
    case (bus_address)
      CONTROL:    read_value = {6'd0, manual, enable};
      RATIO:      read_value = {3'd0, ratio};
      STATUS:     read_value = {3'd0, calibration_done, calibration_failed, reference_present,
                                loss_of_lock, locked};
      BAND:       read_value = {5'd0, band};
      CODE:       read_value = {6'd0, code};
      COUNT_LOW:  read_value = count_low;
      COUNT_HIGH: read_value = count_high;
      STATE:      read_value = {4'd0, state};
      default:    read_value = '0;
    endcase

  always_ff @(posedge bus_clock or negedge reset_n)
    if (!reset_n)
      bus_read_data <= '0;
    else if (read_setup)
      bus_read_data <= read_value;

endmodule
