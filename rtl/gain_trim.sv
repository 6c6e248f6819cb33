module gain_trim #(
  parameter int TARGET_COUNT   = 128,
  parameter int CODE3_BELOW    = 28,
  parameter int CODE2_BELOW    = 37,
  parameter int CODE1_BELOW    = 49,
  parameter int DIFFERENCE_MIN = 21,
  parameter int DIFFERENCE_MAX = 65
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       low_counted,
  input  logic       high_counted,
  input  logic [7:0] count,
  output logic [7:0] count_low,
  output logic [7:0] count_high,
  output logic [1:0] code,
  output logic       failed
);

  localparam logic signed [9:0] CODE3_LIMIT        = 10'(CODE3_BELOW);
  localparam logic signed [9:0] CODE2_LIMIT        = 10'(CODE2_BELOW);
  localparam logic signed [9:0] CODE1_LIMIT        = 10'(CODE1_BELOW);
  localparam logic signed [9:0] DIFFERENCE_LOWEST  = 10'(DIFFERENCE_MIN);
  localparam logic signed [9:0] DIFFERENCE_HIGHEST = 10'(DIFFERENCE_MAX);

  logic signed [9:0] difference;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count_low  <= '0;
      count_high <= '0;
    end else begin
      if (low_counted)
        count_low <= count;
      if (high_counted)
        count_high <= count;
    end

  // The count at 0.20 vdd is the larger one because the ring slows as vctrl rises.
  assign difference = $signed({2'b00, count_low}) - $signed({2'b00, count_high});

  // code with Icp x difference nearest the loop gain target
  always_comb begin
    if (difference < CODE3_LIMIT)
      code = 2'd3;
    else if (difference < CODE2_LIMIT)
      code = 2'd2;
    else if (difference < CODE1_LIMIT)
      code = 2'd1;
    else
      code = 2'd0;
  end

  // target out of reach at either end of the lock range, or gain outside the codes
  assign failed = (count_low < 8'(TARGET_COUNT))
               || (count_high > 8'(TARGET_COUNT))
               || (difference < DIFFERENCE_LOWEST)
               || (difference > DIFFERENCE_HIGHEST);

endmodule
