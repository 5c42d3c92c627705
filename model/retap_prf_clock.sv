// =============================================================================
// retap_prf_clock.sv  PRF clock source of the model benches
// =============================================================================

`timescale 1ns / 1fs

module retap_prf_clock #(
  parameter real PERIOD_NS = 1.0e9 / 16.7e6
) (
  output logic CLK
);

  // Edges on an absolute time grid, so rounding never accumulates over a search.
  real next_ns;

  initial begin
    CLK     = 1'b0;
    next_ns = 0.0;
    forever begin
      next_ns += PERIOD_NS / 2.0;
      #(next_ns - $realtime);
      CLK = ~CLK;
    end
  end

endmodule
