module sequencer #(
  parameter int BIAS_CYCLES    = 25,
  parameter int HOLD_CYCLES    = 5,
  parameter int SETTLE_CYCLES  = 26,
  parameter int FORCE_CYCLES   = 25,
  parameter int RELEASE_CYCLES = 2,
  parameter int SEARCH_WINDOW  = 32,
  parameter int TRIM_WINDOW    = 128
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       restart,
  input  logic [4:0] ratio,
  input  logic [2:0] manual_band,
  input  logic [1:0] manual_code,
  input  logic [8:0] divided_total,
  input  logic       trial_request,
  input  logic [2:0] trial_band,
  input  logic       search_done,
  input  logic [2:0] chosen_band,
  input  logic [1:0] trimmed_code,
  input  logic       trim_failed,
  input  logic       locked,
  input  logic       divided_idle,
  input  logic       reference_missing,
  output logic       search_start,
  output logic       trial_counted,
  output logic       low_counted,
  output logic       high_counted,
  output logic [7:0] window_count,
  output logic [3:0] state_number,
  output logic [2:0] band,
  output logic [1:0] code,
  output logic [2:0] p,
  output logic [2:0] s,
  output logic       force_low,
  output logic       force_mid,
  output logic       force_high,
  output logic       ladder_enable,
  output logic       running,
  output logic       holding,
  output logic       divider_reset,
  output logic       ring_hold,
  output logic       bias_enable,
  output logic       calibration_done,
  output logic       calibration_failed
);

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    BIAS        = 4'd1,
    RING_START  = 4'd2,
    SEARCH      = 4'd3,
    BAND_HOLD   = 4'd4,
    BAND_SETTLE = 4'd5,
    COUNT       = 4'd6,
    FORCE_LOW   = 4'd7,
    FORCE_HIGH  = 4'd8,
    CHECK       = 4'd9,
    CLOSE       = 4'd10,
    RELEASE     = 4'd11,
    RUN         = 4'd12,
    HOLDOVER    = 4'd13,
    FAILED      = 4'd14
  } state_t;

  typedef enum logic [1:0] {
    TRIAL     = 2'd0,
    FINAL     = 2'd1,
    TRIM_LOW  = 2'd2,
    TRIM_HIGH = 2'd3
  } purpose_t;

  localparam logic [7:0] BIAS_LAST    = 8'(BIAS_CYCLES - 1);
  localparam logic [7:0] HOLD_LAST    = 8'(HOLD_CYCLES - 1);
  localparam logic [7:0] SETTLE_LAST  = 8'(SETTLE_CYCLES - 1);
  localparam logic [7:0] FORCE_LAST   = 8'(FORCE_CYCLES - 1);
  localparam logic [7:0] RELEASE_LAST = 8'(RELEASE_CYCLES - 1);

  // The divider is released one edge into the run state. Its first edge comes about a
  // cycle later and clears the phase detector's up, set since the divider was held, so
  // the pump starts on the reference edge before it and sees only matched pairs. The
  // synchronised holdover flag clears two edges into the run state.
  localparam logic [7:0] PUMP_START   = 8'd1;
  localparam logic [7:0] RUN_SETTLED  = 8'd3;

  // The end sample of a window reaches divided_total three edges after its falling-edge
  // capture, and the timer starts one edge after the divider is released, so a window of
  // W cycles closes at timer W + 2.
  localparam logic [7:0] SEARCH_LAST  = 8'(SEARCH_WINDOW + 2);
  localparam logic [7:0] TRIM_LAST    = 8'(TRIM_WINDOW + 2);

  state_t     state;
  purpose_t   purpose;
  logic [7:0] timer;
  logic       manual_run;
  logic [2:0] target_band;
  logic [8:0] window_start;
  logic [8:0] window_difference;
  logic [7:0] window_last;
  logic       divider_hold_rise;
  logic       divider_hold_fall;
  logic       calibrating;
  logic       hold_request;

  assign state_number      = state;
  assign window_difference = divided_total - window_start;
  assign window_last       = (purpose == TRIAL) ? SEARCH_LAST : TRIM_LAST;
  assign calibrating       = state != IDLE && state < CHECK;
  assign holding           = state == HOLDOVER;

  // A clock missing in lock stops the pump. Before lock the phase detector's own
  // frequency detection needs the cycle slips that look like a missing clock.
  assign hold_request = state == RUN && timer >= RUN_SETTLED
                        && ((locked && divided_idle) || reference_missing || restart);

  // steps
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state              <= IDLE;
      purpose            <= TRIAL;
      timer              <= '0;
      manual_run         <= 1'b0;
      target_band        <= 3'd4;
      window_start       <= '0;
      window_count       <= '0;
      search_start       <= 1'b0;
      trial_counted      <= 1'b0;
      low_counted        <= 1'b0;
      high_counted       <= 1'b0;
      band               <= 3'd4;
      code               <= 2'd2;
      p                  <= 3'd4;
      s                  <= 3'd0;
      calibration_done   <= 1'b0;
      calibration_failed <= 1'b0;
    end else begin
      timer         <= timer + 8'd1;
      search_start  <= 1'b0;
      trial_counted <= 1'b0;
      low_counted   <= 1'b0;
      high_counted  <= 1'b0;

      // the ratio is taken while the divider is still held
      if (state == IDLE || state == BIAS) begin
        p <= ratio[4:2];
        s <= {1'b0, ratio[1:0]};
      end

      // A reference that stopped during calibration has stretched its windows. The
      // calibration then starts again.
      if (!enable || (restart && calibrating)) begin
        state <= IDLE;
        timer <= '0;
      end else begin
        case (state)
          IDLE: begin
            state              <= BIAS;
            timer              <= '0;
            manual_run         <= manual;
            calibration_done   <= 1'b0;
            calibration_failed <= 1'b0;
          end

          BIAS:
            if (timer == BIAS_LAST) begin
              state <= RING_START;
              timer <= '0;
            end

          RING_START:
            if (timer == SETTLE_LAST) begin
              timer <= '0;
              if (manual_run) begin
                state       <= BAND_HOLD;
                purpose     <= FINAL;
                target_band <= manual_band;
                code        <= manual_code;
              end else begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end
            end

          // band_search answers one edge after a start or a count
          SEARCH:
            if (timer != '0) begin
              if (search_done) begin
                state       <= BAND_HOLD;
                purpose     <= FINAL;
                target_band <= chosen_band;
                timer       <= '0;
              end else if (trial_request) begin
                state       <= BAND_HOLD;
                purpose     <= TRIAL;
                target_band <= trial_band;
                timer       <= '0;
              end
            end

          // ring_hold is asserted one edge before the band changes
          BAND_HOLD: begin
            if (timer == 8'd1)
              band <= target_band;
            if (timer == HOLD_LAST) begin
              state <= BAND_SETTLE;
              timer <= '0;
            end
          end

          BAND_SETTLE:
            if (timer == SETTLE_LAST) begin
              timer <= '0;
              if (purpose == TRIAL)
                state <= COUNT;
              else if (manual_run)
                state <= CLOSE;
              else
                state <= FORCE_LOW;
            end

          COUNT: begin
            if (timer == '0)
              window_start <= divided_total;
            if (timer == window_last) begin
              window_count <= window_difference[8] ? 8'd255 : window_difference[7:0];
              timer        <= '0;
              case (purpose)
                TRIAL: begin
                  state         <= SEARCH;
                  trial_counted <= 1'b1;
                end
                TRIM_LOW: begin
                  state       <= FORCE_HIGH;
                  low_counted <= 1'b1;
                end
                default: begin
                  state        <= CHECK;
                  high_counted <= 1'b1;
                end
              endcase
            end
          end

          FORCE_LOW:
            if (timer == FORCE_LAST) begin
              state   <= COUNT;
              purpose <= TRIM_LOW;
              timer   <= '0;
            end

          FORCE_HIGH:
            if (timer == FORCE_LAST) begin
              state   <= COUNT;
              purpose <= TRIM_HIGH;
              timer   <= '0;
            end

          // gain_trim holds the new count from the edge after the window closes. A failed
          // calibration leaves the loop open at the middle tap.
          CHECK:
            if (timer == 8'd1) begin
              if (trim_failed)
                state <= FAILED;
              else
                state <= CLOSE;
              timer              <= '0;
              code               <= trimmed_code;
              calibration_done   <= 1'b1;
              calibration_failed <= trim_failed;
            end

          CLOSE:
            if (timer == FORCE_LAST) begin
              state <= RELEASE;
              timer <= '0;
            end

          RELEASE:
            if (timer == RELEASE_LAST) begin
              state <= RUN;
              timer <= '0;
            end

          RUN:
            if (hold_request) begin
              state <= HOLDOVER;
              timer <= '0;
            end else if (timer == RUN_SETTLED) begin
              timer <= RUN_SETTLED;
            end

          // The divided clock must run for two cycles before the pump is re-armed as in
          // the close step. The reference runs whenever this state advances.
          HOLDOVER:
            if (divided_idle)
              timer <= '0;
            else if (timer == 8'd1) begin
              state <= RELEASE;
              timer <= '0;
            end

          default:
            timer <= '0;
        endcase
      end
    end

  // analog controls, registered
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      bias_enable       <= 1'b0;
      ring_hold         <= 1'b1;
      ladder_enable     <= 1'b0;
      force_low         <= 1'b0;
      force_mid         <= 1'b0;
      force_high        <= 1'b0;
      running           <= 1'b0;
      divider_hold_rise <= 1'b1;
    end else begin
      bias_enable   <= state != IDLE;
      ring_hold     <= state == IDLE || state == BIAS || state == BAND_HOLD;
      ladder_enable <= state != IDLE && state != RELEASE && state != RUN && state != HOLDOVER;
      force_low     <= state == FORCE_LOW || (state == COUNT && purpose == TRIM_LOW);
      force_high    <= state == FORCE_HIGH || state == CHECK
                       || (state == COUNT && purpose == TRIM_HIGH);
      force_mid     <= state == BIAS || state == RING_START || state == SEARCH
                       || state == BAND_HOLD || state == BAND_SETTLE || state == CLOSE
                       || state == FAILED || (state == COUNT && purpose == TRIAL);
      running           <= state == RUN && timer >= PUMP_START && !hold_request;
      divider_hold_rise <= state != RUN && state != HOLDOVER;
    end

  // Count windows release the divider on the falling edge, which makes a window between
  // two falling-edge samples exactly its length. Closing the loop releases it on the
  // rising edge instead, where the first divided edge meets a reference edge.
  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n)
      divider_hold_fall <= 1'b1;
    else
      divider_hold_fall <= state != COUNT;

  assign divider_reset = divider_hold_rise & divider_hold_fall;

endmodule
