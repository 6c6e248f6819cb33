module holdover (
  input  logic ref_clock,
  input  logic div_clock,
  input  logic reset_n,
  input  logic divider_reset,
  input  logic locked,
  output logic reference_missing
);

  logic [1:0] reference_gray;
  logic [1:0] heard;
  logic [1:0] heard_last;
  logic [1:0] heard_count;
  logic       armed;
  logic       detector_reset_n;

  // gray count of reference edges
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n)
      reference_gray <= '0;
    else
      reference_gray <= {reference_gray[0], !reference_gray[1]};

  // The detector is cleared with the divider, whose clock then stops. Its release is
  // safe for the same reason as the divided count's.
  assign detector_reset_n = reset_n && !divider_reset;

  // The count and the lock flag are sampled on the falling divided edge, half a cycle
  // from the reference edge in lock, and judged on the rising edge. Two samples that
  // agree mean that no reference edge came in a whole divided period, so the pump stops
  // on the second divided edge after the last reference edge, with the phase detector's
  // down set.
  always_ff @(negedge div_clock or negedge detector_reset_n)
    if (!detector_reset_n) begin
      heard       <= '0;
      heard_last  <= '0;
      heard_count <= '0;
      armed       <= 1'b0;
    end else begin
      armed      <= locked;
      heard      <= reference_gray;
      heard_last <= heard;
      if (heard_count != 2'd2)
        heard_count <= heard_count + 2'd1;
    end

  always_ff @(posedge div_clock or negedge detector_reset_n)
    if (!detector_reset_n)
      reference_missing <= 1'b0;
    else if (armed && heard_count == 2'd2 && heard == heard_last)
      reference_missing <= 1'b1;

endmodule
