module lock_detect #(
  parameter int WINDOW          = 32,
  parameter int WINDOWS_TO_LOCK = 2,
  parameter int BAD_CYCLES      = 3
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       run,
  input  logic       holding,
  input  logic       phase_ok,
  input  logic [8:0] divided_total,
  input  logic       restart,
  output logic       locked,
  output logic       loss_toggle
);

  localparam int TIMER_WIDTH = $clog2(WINDOW);

  localparam logic [TIMER_WIDTH-1:0] WINDOW_LAST  = TIMER_WIDTH'(WINDOW - 1);
  localparam logic [8:0]             WINDOW_EDGES = 9'(WINDOW);
  localparam logic [1:0]             GOOD_LAST    = 2'(WINDOWS_TO_LOCK - 1);
  localparam logic [1:0]             BAD_LAST     = 2'(BAD_CYCLES - 1);

  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] bad_age;
  logic [8:0] window_start;
  logic [8:0] window_count;
  logic       window_end;
  logic       phase_good;
  logic [1:0] bad_count;
  logic [1:0] good_windows;
  logic       lose;

  assign window_count = divided_total - window_start;
  assign window_end   = timer == WINDOW_LAST;

  // In lock, cycles without phase_ok are counted until WINDOW cycles pass without one. The
  // BAD_CYCLES-th clears lock, as does a window that counts other than WINDOW. One moved
  // edge gives up to two, one from each of the phase detector's sampling flops.
  assign lose = locked && ((!phase_ok && bad_count == BAD_LAST)
                           || (window_end && window_count != WINDOW_EDGES));

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      timer        <= '0;
      bad_age      <= '0;
      window_start <= '0;
      phase_good   <= 1'b1;
      bad_count    <= '0;
      good_windows <= '0;
      locked       <= 1'b0;
      loss_toggle  <= 1'b0;
    end else if (!run || restart) begin
      // a restart clears lock quietly because the bus domain has already flagged the loss
      if (locked && holding && !restart)
        loss_toggle <= !loss_toggle;
      timer        <= '0;
      bad_age      <= '0;
      window_start <= divided_total;
      phase_good   <= 1'b1;
      bad_count    <= '0;
      good_windows <= '0;
      locked       <= 1'b0;
    end else begin
      timer <= window_end ? '0 : timer + 1'b1;

      // recent cycles without phase_ok
      if (!phase_ok) begin
        if (bad_count != BAD_LAST)
          bad_count <= bad_count + 2'd1;
        bad_age <= '0;
      end else if (bad_count != '0) begin
        if (bad_age == WINDOW_LAST)
          bad_count <= '0;
        else
          bad_age <= bad_age + 1'b1;
      end

      if (window_end) begin
        window_start <= divided_total;
        phase_good   <= 1'b1;
      end else if (!phase_ok) begin
        phase_good <= 1'b0;
      end

      // qualification, with phase_ok in every cycle of two windows
      if (lose) begin
        locked       <= 1'b0;
        good_windows <= '0;
        loss_toggle  <= !loss_toggle;
      end else if (!locked) begin
        if (!phase_ok)
          good_windows <= '0;
        else if (window_end) begin
          if (window_count == WINDOW_EDGES && phase_good) begin
            if (good_windows == GOOD_LAST)
              locked <= 1'b1;
            else
              good_windows <= good_windows + 2'd1;
          end else begin
            good_windows <= '0;
          end
        end
      end
    end

endmodule
