module divided_count (
  input  logic       div_clock,
  input  logic       ref_clock,
  input  logic       reset_n,
  output logic [8:0] total,
  output logic       idle
);

  logic [8:0] binary;
  logic [8:0] gray;
  logic [8:0] next_binary;
  logic [8:0] first_sample;
  logic [8:0] second_sample;

  // free-running gray counter on the divided clock
  // It takes the reference-domain reset. This is safe because the divider is held in
  // reset, and div_clock stopped, from reset until long after the release.
  assign next_binary = binary + 9'd1;

  always_ff @(posedge div_clock or negedge reset_n)
    if (!reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= next_binary;
      gray   <= next_binary ^ (next_binary >> 1);
    end

  // two-flop synchroniser on the falling reference edge
  // In lock the divided edge sits on the rising reference edge. Sampling half a cycle
  // away from it keeps every window count clean.
  always_ff @(negedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      first_sample  <= '0;
      second_sample <= '0;
    end else begin
      first_sample  <= gray;
      second_sample <= first_sample;
    end

  // no divided edge between the last two samples
  assign idle = first_sample == second_sample;

  // gray to binary
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n)
      total <= '0;
    else
      for (int bit_index = 0; bit_index < 9; bit_index++)
        total[bit_index] <= ^(second_sample >> bit_index);

endmodule
