module band_search #(
  parameter int TARGET = 32
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       counted,
  input  logic [7:0] count,
  output logic       trial_request,
  output logic [2:0] trial_band,
  output logic       done,
  output logic [2:0] chosen_band
);

  localparam logic [7:0] TARGET_COUNT = 8'(TARGET);

  logic [2:0] result;
  logic [2:0] trial_bit;
  logic       band_zero_pending;
  logic       accepted_valid;
  logic       rejected_valid;
  logic [7:0] accepted_count;
  logic [7:0] rejected_count;

  logic       accept;
  logic [2:0] next_result;
  logic       next_accepted_valid;
  logic       next_rejected_valid;
  logic [7:0] next_accepted_count;
  logic [7:0] next_rejected_count;

  function automatic logic [7:0] distance(input logic [7:0] value);
    return (value >= TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
  endfunction

  // successive approximation step
  // Bands slow as the code rises. A trial that still counts the target keeps its bit.
  always_comb begin
    accept              = count >= TARGET_COUNT;
    next_result         = accept ? trial_band : result;
    next_accepted_valid = accepted_valid | accept;
    next_rejected_valid = rejected_valid | !accept;
    next_accepted_count = accept ? count : accepted_count;
    next_rejected_count = accept ? rejected_count : count;
  end

  // The result band r is the last accepted trial and r + 1 the last rejected one. Both
  // counts are known after the search, except that of band 0 when no trial was accepted.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      result            <= '0;
      trial_bit         <= 3'b100;
      band_zero_pending <= 1'b0;
      accepted_valid    <= 1'b0;
      rejected_valid    <= 1'b0;
      accepted_count    <= '0;
      rejected_count    <= '0;
      trial_request     <= 1'b0;
      trial_band        <= 3'b100;
      done              <= 1'b0;
      chosen_band       <= '0;
    end else if (start) begin
      result            <= '0;
      trial_bit         <= 3'b100;
      band_zero_pending <= 1'b0;
      accepted_valid    <= 1'b0;
      rejected_valid    <= 1'b0;
      trial_request     <= 1'b1;
      trial_band        <= 3'b100;
      done              <= 1'b0;
    end else if (counted && band_zero_pending) begin
      band_zero_pending <= 1'b0;
      trial_request     <= 1'b0;
      done              <= 1'b1;
      chosen_band       <= (distance(count) <= distance(rejected_count)) ? 3'd0 : 3'd1;
    end else if (counted && trial_request) begin
      result         <= next_result;
      accepted_valid <= next_accepted_valid;
      rejected_valid <= next_rejected_valid;
      accepted_count <= next_accepted_count;
      rejected_count <= next_rejected_count;

      if (trial_bit != 3'b001) begin
        trial_bit  <= trial_bit >> 1;
        trial_band <= next_result | (trial_bit >> 1);
      end else if (!next_accepted_valid) begin
        band_zero_pending <= 1'b1;
        trial_band        <= 3'd0;
      end else begin
        trial_request <= 1'b0;
        done          <= 1'b1;
        if (!next_rejected_valid)
          chosen_band <= next_result;
        else if (distance(next_accepted_count) <= distance(next_rejected_count))
          chosen_band <= next_result;
        else
          chosen_band <= next_result + 3'd1;
      end
    end

endmodule
