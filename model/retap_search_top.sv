// =============================================================================
// retap_search_top.sv  one calibration search on the line model
// =============================================================================

`timescale 1ns / 1fs

module retap_search_top;

  localparam real CLK_PERIOD_NS = 1.0e9 / 16.7e6;

  logic        clk;
  logic        rst_n;
  logic        start;
  logic [15:0] target;
  logic        cal;
  logic [1:0]  range;
  logic [6:0]  code;
  logic [15:0] count;
  logic        done;
  logic [1:0]  status;
  logic        ring_div;
  logic        dead;
  int          harmonic_closures;

  retap_cal cal_logic (
    .CLK(clk), .RST_N(rst_n), .START(start), .TARGET(target), .RING_DIV(ring_div),
    .CAL(cal), .RANGE(range), .CODE(code), .COUNT(count), .DONE(done), .STATUS(status)
  );

  retap_line line (
    .CAL(cal), .RANGE(range), .CODE(code), .DEAD(dead),
    .HARMONIC_CLOSURES(harmonic_closures), .RING_DIV(ring_div)
  );

  retap_prf_clock #(.PERIOD_NS(CLK_PERIOD_NS)) prf_clock (.CLK(clk));

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  initial begin
    int target_value;
    int max_cycles;
    int cycles;

    if (!$value$plusargs("target=%d", target_value))
      $fatal(1, "retap_search_top: +target=N missing");
    if (!$value$plusargs("max_cycles=%d", max_cycles))
      $fatal(1, "retap_search_top: +max_cycles=N missing");
    if (!$value$plusargs("harmonic=%d", harmonic_closures))
      harmonic_closures = 0;
    if (!$value$plusargs("dead=%d", cycles))
      cycles = 0;
    dead = cycles != 0;

    target = target_value[15:0];
    rst_n  = 1'b1;
    start  = 1'b0;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    cycles = 0;
    while (done !== 1'b1 && cycles < max_cycles) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== 1'b1)
      $fatal(1, "retap_search_top: no DONE within %0d CLK cycles", max_cycles);

    $display("target = %0d", target);
    $display("range = %0d", range);
    $display("code = %0d", code);
    $display("count = %0d", count);
    $display("status = %0d", status);
    $display("cycles = %0d", cycles);
    $display("td_ps = %.6f", line.stage_delay_ps(range, code));
    $display("fc_hz = %.9e", line.centre_frequency_hz(range, code));
    $finish;
  end

endmodule
