module lock_detect #(
  parameter int WINDOW          = 32,
  parameter int WINDOWS_TO_LOCK = 2
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       run,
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

  logic [TIMER_WIDTH-1:0] timer;
  logic [8:0] window_start;
  logic [8:0] window_count;
  logic       phase_good;
  logic [1:0] good_windows;
  logic       window_good;

  assign window_count = divided_total - window_start;
  assign window_good  = window_count == WINDOW_EDGES && phase_good && phase_ok;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      timer        <= '0;
      window_start <= '0;
      phase_good   <= 1'b1;
      good_windows <= '0;
      locked       <= 1'b0;
      loss_toggle  <= 1'b0;
    end else begin
      // A restart clears lock quietly because the bus domain has already flagged the loss.
      if (!run || restart) begin
        timer        <= '0;
        window_start <= divided_total;
        phase_good   <= 1'b1;
        good_windows <= '0;
        locked       <= 1'b0;
      end else if (timer == WINDOW_LAST) begin
        timer        <= '0;
        window_start <= divided_total;
        phase_good   <= 1'b1;
        if (window_good) begin
          if (good_windows == GOOD_LAST)
            locked <= 1'b1;
          else
            good_windows <= good_windows + 2'd1;
        end else begin
          good_windows <= '0;
          locked       <= 1'b0;
          if (locked)
            loss_toggle <= !loss_toggle;
        end
      end else begin
        timer <= timer + 1'b1;
        if (!phase_ok) begin
          phase_good   <= 1'b0;
          good_windows <= '0;
          locked       <= 1'b0;
          if (locked)
            loss_toggle <= !loss_toggle;
        end
      end
    end

endmodule
