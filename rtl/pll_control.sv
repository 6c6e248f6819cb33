module pll_control #(
  parameter int CODE3_BELOW    = 28,
  parameter int CODE2_BELOW    = 37,
  parameter int CODE1_BELOW    = 49,
  parameter int DIFFERENCE_MIN = 21,
  parameter int DIFFERENCE_MAX = 65
) (
  input  logic       ref_clock,
  input  logic       div_clock,
  input  logic       phase_ok,
  input  logic       reset_n,
  input  logic       bus_clock,
  input  logic       bus_select,
  input  logic       bus_enable,
  input  logic       bus_write,
  input  logic [3:0] bus_address,
  input  logic [7:0] bus_write_data,
  output logic [7:0] bus_read_data,
  output logic [2:0] band,
  output logic [1:0] code,
  output logic [2:0] p,
  output logic [2:0] s,
  output logic       force_low, force_mid, force_high, ladder_enable,
  output logic       pump_enable, divider_reset, ring_hold, bias_enable,
  output logic       locked, loss_of_lock, reference_present,
  output logic       calibration_done, calibration_failed
);

  logic       ref_reset_n;
  logic       bus_reset_n;

  logic       bus_enable_setting;
  logic       bus_manual_setting;
  logic [4:0] bus_ratio;
  logic [2:0] bus_band_setting;
  logic [1:0] bus_code_setting;
  logic       reference_lost_toggle;

  logic       enable_setting;
  logic       manual_setting;
  logic [4:0] ratio;
  logic [2:0] band_setting;
  logic [1:0] code_setting;

  logic       reference_toggle;
  logic       lost_synchronised;
  logic       lost_seen;
  logic       reference_restart;
  logic       phase_ok_synchronised;
  logic [8:0] divided_total;
  logic       divided_idle;
  logic       reference_missing;
  logic       missing_synchronised;
  logic       running;
  logic       holding;

  logic       search_start;
  logic       trial_counted;
  logic       low_counted;
  logic       high_counted;
  logic [7:0] window_count;
  logic       trial_request;
  logic [2:0] trial_band;
  logic       search_done;
  logic [2:0] chosen_band;
  logic [7:0] count_low;
  logic [7:0] count_high;
  logic [1:0] trimmed_code;
  logic       trim_failed;
  logic [3:0] state_number;

  logic       reference_locked;
  logic       loss_toggle;

  // resets
  reset_synchroniser ref_reset (
    .clock                (ref_clock),
    .reset_n              (reset_n),
    .synchronised_reset_n (ref_reset_n)
  );

  reset_synchroniser bus_reset (
    .clock                (bus_clock),
    .reset_n              (reset_n),
    .synchronised_reset_n (bus_reset_n)
  );

  // host settings into the reference domain
  synchroniser #(
    .WIDTH       (12),
    .RESET_VALUE ({1'b0, 1'b0, 5'd16, 3'd4, 2'd2})
  ) setting_synchroniser (
    .clock    (ref_clock),
    .reset_n  (ref_reset_n),
    .data_in  ({bus_enable_setting, bus_manual_setting, bus_ratio, bus_band_setting,
                bus_code_setting}),
    .data_out ({enable_setting, manual_setting, ratio, band_setting, code_setting})
  );

  synchroniser phase_ok_synchroniser (
    .clock    (ref_clock),
    .reset_n  (ref_reset_n),
    .data_in  (phase_ok),
    .data_out (phase_ok_synchronised)
  );

  // watchdog event from the bus domain, seen once the reference runs again
  synchroniser lost_synchroniser (
    .clock    (ref_clock),
    .reset_n  (ref_reset_n),
    .data_in  (reference_lost_toggle),
    .data_out (lost_synchronised)
  );

  always_ff @(posedge ref_clock or negedge ref_reset_n)
    if (!ref_reset_n)
      lost_seen <= 1'b0;
    else
      lost_seen <= lost_synchronised;

  assign reference_restart = lost_synchronised != lost_seen;

  // heartbeat for the bus-clock watchdog
  always_ff @(posedge ref_clock or negedge ref_reset_n)
    if (!ref_reset_n)
      reference_toggle <= 1'b0;
    else
      reference_toggle <= !reference_toggle;

  divided_count divided_count (
    .div_clock (div_clock),
    .ref_clock (ref_clock),
    .reset_n   (ref_reset_n),
    .total     (divided_total),
    .idle      (divided_idle)
  );

  holdover holdover (
    .ref_clock         (ref_clock),
    .div_clock         (div_clock),
    .reset_n           (ref_reset_n),
    .divider_reset     (divider_reset),
    .locked            (reference_locked),
    .reference_missing (reference_missing)
  );

  synchroniser missing_synchroniser (
    .clock    (ref_clock),
    .reset_n  (ref_reset_n),
    .data_in  (reference_missing),
    .data_out (missing_synchronised)
  );

  // the pump stops in the divided-clock domain while the reference is missing
  assign pump_enable = running && !reference_missing;

  band_search band_search (
    .clock         (ref_clock),
    .reset_n       (ref_reset_n),
    .start         (search_start),
    .counted       (trial_counted),
    .count         (window_count),
    .trial_request (trial_request),
    .trial_band    (trial_band),
    .done          (search_done),
    .chosen_band   (chosen_band)
  );

  gain_trim #(
    .CODE3_BELOW    (CODE3_BELOW),
    .CODE2_BELOW    (CODE2_BELOW),
    .CODE1_BELOW    (CODE1_BELOW),
    .DIFFERENCE_MIN (DIFFERENCE_MIN),
    .DIFFERENCE_MAX (DIFFERENCE_MAX)
  ) gain_trim (
    .clock        (ref_clock),
    .reset_n      (ref_reset_n),
    .low_counted  (low_counted),
    .high_counted (high_counted),
    .count        (window_count),
    .count_low    (count_low),
    .count_high   (count_high),
    .code         (trimmed_code),
    .failed       (trim_failed)
  );

  sequencer sequencer (
    .clock              (ref_clock),
    .reset_n            (ref_reset_n),
    .enable             (enable_setting),
    .manual             (manual_setting),
    .restart            (reference_restart),
    .ratio              (ratio),
    .manual_band        (band_setting),
    .manual_code        (code_setting),
    .divided_total      (divided_total),
    .trial_request      (trial_request),
    .trial_band         (trial_band),
    .search_done        (search_done),
    .chosen_band        (chosen_band),
    .trimmed_code       (trimmed_code),
    .trim_failed        (trim_failed),
    .locked             (reference_locked),
    .divided_idle       (divided_idle),
    .reference_missing  (missing_synchronised),
    .search_start       (search_start),
    .trial_counted      (trial_counted),
    .low_counted        (low_counted),
    .high_counted       (high_counted),
    .window_count       (window_count),
    .state_number       (state_number),
    .band               (band),
    .code               (code),
    .p                  (p),
    .s                  (s),
    .force_low          (force_low),
    .force_mid          (force_mid),
    .force_high         (force_high),
    .ladder_enable      (ladder_enable),
    .running            (running),
    .holding            (holding),
    .divider_reset      (divider_reset),
    .ring_hold          (ring_hold),
    .bias_enable        (bias_enable),
    .calibration_done   (calibration_done),
    .calibration_failed (calibration_failed)
  );

  lock_detect lock_detect (
    .clock                 (ref_clock),
    .reset_n               (ref_reset_n),
    .run                   (running),
    .holding               (holding),
    .phase_ok              (phase_ok_synchronised),
    .divided_total         (divided_total),
    .restart               (reference_restart),
    .locked                (reference_locked),
    .loss_toggle           (loss_toggle)
  );

  registers registers (
    .bus_clock                    (bus_clock),
    .reset_n                      (bus_reset_n),
    .bus_select                   (bus_select),
    .bus_enable                   (bus_enable),
    .bus_write                    (bus_write),
    .bus_address                  (bus_address),
    .bus_write_data               (bus_write_data),
    .bus_read_data                (bus_read_data),
    .enable                       (bus_enable_setting),
    .manual                       (bus_manual_setting),
    .ratio                        (bus_ratio),
    .manual_band                  (bus_band_setting),
    .manual_code                  (bus_code_setting),
    .reference_lost_toggle        (reference_lost_toggle),
    .reference_toggle             (reference_toggle),
    .loss_toggle                  (loss_toggle),
    .reference_locked             (reference_locked),
    .reference_calibration_done   (calibration_done),
    .reference_calibration_failed (calibration_failed),
    .reference_band               (band),
    .reference_code               (code),
    .reference_count_low          (count_low),
    .reference_count_high         (count_high),
    .reference_state              (state_number),
    .locked                       (locked),
    .loss_of_lock                 (loss_of_lock),
    .reference_present            (reference_present)
  );

endmodule
