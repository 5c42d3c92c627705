// =============================================================================
// tb_reset.sv  unknown outputs of retap_cal after reset
// =============================================================================

`timescale 1ns / 1ps

module tb_reset;

  logic        clk;
  logic        rst_n;
  logic        start;
  logic [15:0] target;
  logic        ring_div;
  logic        cal;
  logic [1:0]  range;
  logic [6:0]  code;
  logic [15:0] count;
  logic        done;
  logic [1:0]  status;

  retap_cal dut (
    .CLK(clk), .RST_N(rst_n), .START(start), .TARGET(target), .RING_DIV(ring_div),
    .CAL(cal), .RANGE(range), .CODE(code), .COUNT(count), .DONE(done), .STATUS(status)
  );

  int unknowns;

  // Every output bit that is X or Z counts once at each look.
  task automatic look(input string when);
    logic [28:0] outputs;
    int          found;
    outputs = {cal, range, code, count, done, status};
    found   = 0;
    foreach (outputs[i])
      if ($isunknown(outputs[i]))
        found++;
    if (found != 0)
      $display("reset: %0d unknown output bits %s (%b)", found, when, outputs);
    unknowns += found;
  endtask

  initial begin
    unknowns = 0;
    clk      = 1'b0;
    ring_div = 1'b0;
    start    = 1'bx;
    target   = 'x;
    rst_n    = 1'b1;

    // reset with both clocks stopped
    #5 rst_n = 1'b0;
    #1 look("with no clock running");

    // CLK running, RING_DIV still static, inputs unknown
    repeat (6) begin
      #30 clk = 1'b1;
      #30 clk = 1'b0;
    end
    look("after CLK edges in reset");

    // release with inputs defined, no START
    start  = 1'b0;
    target = 16'd3449;
    #10 rst_n = 1'b1;
    repeat (20) begin
      #30 clk = 1'b1;
      #30 clk = 1'b0;
    end
    look("after release");

    // both clocks running after release
    fork
      repeat (400) begin
        #30 clk = 1'b1;
        #30 clk = 1'b0;
      end
      repeat (800) begin
        #71 ring_div = 1'b1;
        #71 ring_div = 1'b0;
      end
    join
    look("with RING_DIV running");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
