// =============================================================================
// tb_retap_cal.sv  self-checking calibration testbench on the line model
// =============================================================================

`timescale 1ns / 1fs

module tb_retap_cal;

  localparam real CLK_HZ        = 16.7e6;
  localparam real CLK_PERIOD_NS = 1.0e9 / CLK_HZ;
  localparam int  GATE_PERIODS  = 8192;
  localparam int  STEP_CYCLES   = GATE_PERIODS + 128;
  localparam int  MAX_CYCLES    = 16 * STEP_CYCLES;

  localparam int STATUS_GOOD     = 0;
  localparam int STATUS_NO_RING  = 1;
  localparam int STATUS_HARMONIC = 2;
  localparam int STATUS_NO_REACH = 3;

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

  retap_cal dut (
    .CLK(clk), .RST_N(rst_n), .START(start), .TARGET(target), .RING_DIV(ring_div),
    .CAL(cal), .RANGE(range), .CODE(code), .COUNT(count), .DONE(done), .STATUS(status)
  );

  retap_line #(.PLUSARG("no_params")) line (
    .CAL(cal), .RANGE(range), .CODE(code), .DEAD(dead),
    .HARMONIC_CLOSURES(harmonic_closures), .RING_DIV(ring_div)
  );

  retap_prf_clock #(.PERIOD_NS(CLK_PERIOD_NS)) prf_clock (.CLK(clk));

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  // CAL may fall before DONE only for the one re-close after a harmonic count.

  int  cal_drops;
  int  done_rises;
  bit  cal_last;
  bit  done_last;

  always @(posedge clk) begin
    if (cal_last && cal === 1'b0 && done !== 1'b1)
      cal_drops++;
    if (!done_last && done === 1'b1)
      done_rises++;
    cal_last  <= cal === 1'b1;
    done_last <= done === 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int    failures;
  int    checks;
  string case_name;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  function automatic int target_for(input real centre_hz);
    return $rtoi(centre_hz / 18.0 / 32.0 * GATE_PERIODS / CLK_HZ + 0.5);
  endfunction

  function automatic real target_hz(input int target_count);
    return target_count * CLK_HZ / GATE_PERIODS * 32.0 * 18.0;
  endfunction

  function automatic real ideal_count(input logic [1:0] r, input logic [6:0] c);
    return GATE_PERIODS * CLK_PERIOD_NS / line.ring_div_period_ns(r, c);
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ---------------------------------------------------------------------------
  // One search
  // ---------------------------------------------------------------------------

  int cycles;

  task automatic reset_dut;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (3) @(posedge clk);
  endtask

  task automatic start_search(input int target_count);
    target <= target_count[15:0];
    start  <= 1'b1;
    @(posedge clk);
    start  <= 1'b0;
    cal_drops  = 0;
    done_rises = 0;
    cycles     = 0;
  endtask

  task automatic wait_done(input int limit);
    while (done !== 1'b1 && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
    check(done === 1'b1, $sformatf("no DONE within %0d CLK cycles", limit));
    @(posedge clk);
    check(cal === 1'b0, "CAL still high after DONE");
  endtask

  task automatic run_search(input string params, input int target_count, input int harmonic,
                            input bit ring_dead);
    line.load(params);
    harmonic_closures = harmonic;
    dead              = ring_dead;
    reset_dut();
    start_search(target_count);
    wait_done(MAX_CYCLES);
  endtask

  // A good search ends on the code whose count is nearest TARGET, within the
  // count resolution, and inside the bank's working window.
  task automatic check_good(input int target_count, input bit window);
    real error_ppm;
    real step_ppm;
    real best;
    real chosen;

    check(status == STATUS_GOOD, $sformatf("STATUS %0d, not good", status));
    check(cal_drops == 0, $sformatf("CAL fell %0d times during the search", cal_drops));
    check(done_rises == 1, $sformatf("DONE rose %0d times", done_rises));

    chosen = abs_real(ideal_count(range, code) - target_count);
    best   = 1.0e9;
    for (int c = 0; c < 128; c++)
      if (abs_real(ideal_count(range, c) - target_count) < best)
        best = abs_real(ideal_count(range, c) - target_count);
    check(chosen <= best + 2.0,
          $sformatf("CODE %0d is %.2f counts off TARGET, the nearest is %.2f", code, chosen, best));

    check(abs_real(count - ideal_count(range, code)) < 1.5,
          $sformatf("COUNT %0d against %.2f expected", count, ideal_count(range, code)));

    error_ppm = (line.centre_frequency_hz(range, code) / target_hz(target_count) - 1.0) * 1.0e6;
    step_ppm  = (line.stage_delay_ps(range, code == 127 ? 7'd127 : code + 7'd1) /
                 line.stage_delay_ps(range, code == 127 ? 7'd126 : code) - 1.0) * 1.0e6;
    check(abs_real(error_ppm) <= 0.5 * step_ppm + 2.0e6 / target_count,
          $sformatf("f_c %.1f ppm off TARGET, step %.1f ppm", error_ppm, step_ppm));
    if (window)
      check(code >= 8 && code <= 119, $sformatf("CODE %0d outside 8 to 119", code));

    $display("case %-28s TARGET %4d RANGE %0d CODE %3d COUNT %4d STATUS %0d error %7.1f ppm cycles %0d",
             case_name, target_count, range, code, count, status, error_ppm, cycles);
  endtask

  task automatic show;
    $display("case %-28s TARGET %4d RANGE %0d CODE %3d COUNT %4d STATUS %0d cycles %0d",
             case_name, target, range, code, count, status, cycles);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  localparam int CORNER_FILES = 6;
  string corner_files [CORNER_FILES] = '{"tt", "ss_cold", "ff_hot", "ss_hot_low", "ff_cold_high", "skewed"};

  initial begin
    string       params;
    int          t_3p45;
    int          t_4p05;
    logic [1:0]  clean_range;
    logic [6:0]  clean_code;
    logic [15:0] clean_count;
    int          clean_cycles;

    failures          = 0;
    checks            = 0;
    rst_n             = 1'b1;
    start             = 1'b0;
    target            = '0;
    dead              = 1'b0;
    harmonic_closures = 0;
    t_3p45            = target_for(3.45e9);
    t_4p05            = target_for(4.05e9);

    // target counts of the channel plan
    case_name = "targets";
    check(t_3p45 == 2938, $sformatf("TARGET %0d at 3.45 GHz", t_3p45));
    check(t_4p05 == 3449, $sformatf("TARGET %0d at 4.05 GHz", t_4p05));

    // normal searches, both channels
    foreach (corner_files[i]) begin
      case_name = {"ch0_", corner_files[i]};
      run_search({"tests/cases/line_ch0_", corner_files[i], ".txt"}, t_3p45, 0, 1'b0);
      check_good(t_3p45, 1'b1);
      case_name = {"ch1_", corner_files[i]};
      run_search({"tests/cases/line_ch1_", corner_files[i], ".txt"}, t_4p05, 0, 1'b0);
      check_good(t_4p05, 1'b1);
    end

    // nearer of code 0 and code 1
    case_name = "edge_code0";
    run_search("tests/cases/line_ch1_edge_code0.txt", t_4p05, 0, 1'b0);
    check_good(t_4p05, 1'b0);
    check(range == 2'd3 && code == 7'd0, $sformatf("RANGE %0d CODE %0d, not 3 and 0", range, code));
    case_name = "edge_code1";
    run_search("tests/cases/line_ch1_edge_code1.txt", t_4p05, 0, 1'b0);
    check_good(t_4p05, 1'b0);
    check(range == 2'd3 && code == 7'd1, $sformatf("RANGE %0d CODE %0d, not 3 and 1", range, code));

    // dead ring from the start: one step, then no ring
    case_name = "dead_ring";
    run_search("tests/cases/line_ch1_tt.txt", t_4p05, 0, 1'b1);
    show();
    check(status == STATUS_NO_RING, $sformatf("STATUS %0d, not no ring", status));
    check(cycles <= STEP_CYCLES, $sformatf("no ring found after %0d cycles", cycles));
    check(done_rises == 1, $sformatf("DONE rose %0d times", done_rises));

    // ring dies in the middle of the search
    case_name = "ring_dies";
    line.load("tests/cases/line_ch0_tt.txt");
    harmonic_closures = 0;
    dead              = 1'b0;
    reset_dut();
    start_search(t_3p45);
    while (cycles < 3 * STEP_CYCLES + STEP_CYCLES / 2) begin
      @(posedge clk);
      cycles++;
    end
    check(done === 1'b0, "DONE before the ring died");
    dead = 1'b1;
    wait_done(5 * STEP_CYCLES);
    show();
    check(status == STATUS_NO_RING, $sformatf("STATUS %0d, not no ring", status));
    dead = 1'b0;

    // harmonic at the first closure only: one re-close, then a normal search
    case_name = "ch1_tt_clean";
    run_search("tests/cases/line_ch1_tt.txt", t_4p05, 0, 1'b0);
    clean_range = range;
    clean_code  = code;
    case_name = "harmonic_once";
    run_search("tests/cases/line_ch1_tt.txt", t_4p05, 1, 1'b0);
    show();
    check(status == STATUS_GOOD, $sformatf("STATUS %0d, not good", status));
    check(cal_drops == 1, $sformatf("CAL fell %0d times, not once", cal_drops));
    check(range == clean_range && code == clean_code,
          $sformatf("RANGE %0d CODE %0d, the clean search gave %0d and %0d", range, code, clean_range, clean_code));
    check(line.closures == 2, $sformatf("%0d ring closures", line.closures));

    // harmonic that persists: closed again once, then STATUS harmonic
    case_name = "harmonic_stays";
    run_search("tests/cases/line_ch1_tt.txt", t_4p05, 1000, 1'b0);
    show();
    check(status == STATUS_HARMONIC, $sformatf("STATUS %0d, not harmonic", status));
    check(cal_drops == 1, $sformatf("CAL fell %0d times, not once", cal_drops));
    check(cycles <= 2 * STEP_CYCLES, $sformatf("harmonic found after %0d cycles", cycles));

    // targets out of reach at both ends
    case_name = "too_fast_target";
    run_search("tests/cases/line_ch1_tt.txt", target_for(5.5e9), 0, 1'b0);
    show();
    check(status == STATUS_NO_REACH, $sformatf("STATUS %0d, not out of reach", status));
    check(range == 2'd3 && code == 7'd0, $sformatf("RANGE %0d CODE %0d, not 3 and 0", range, code));
    check(cal_drops == 0, $sformatf("CAL fell %0d times during the search", cal_drops));
    case_name = "too_slow_target";
    run_search("tests/cases/line_ch1_tt.txt", target_for(3.0e9), 0, 1'b0);
    show();
    check(status == STATUS_NO_REACH, $sformatf("STATUS %0d, not out of reach", status));
    check(range == 2'd0 && code == 7'd127, $sformatf("RANGE %0d CODE %0d, not 0 and 127", range, code));

    // START and a new TARGET while busy change nothing
    case_name = "ch0_tt_clean";
    run_search("tests/cases/line_ch0_tt.txt", t_3p45, 0, 1'b0);
    clean_range  = range;
    clean_code   = code;
    clean_count  = count;
    clean_cycles = cycles;
    case_name = "start_while_busy";
    reset_dut();
    start_search(t_3p45);
    for (int pulse = 0; pulse < 3; pulse++) begin
      repeat (2 * STEP_CYCLES + pulse * 3001) begin
        @(posedge clk);
        cycles++;
      end
      target <= t_4p05[15:0];
      start  <= 1'b1;
      @(posedge clk);
      cycles++;
      start  <= 1'b0;
    end
    wait_done(MAX_CYCLES);
    show();
    check(status == STATUS_GOOD, $sformatf("STATUS %0d, not good", status));
    check(done_rises == 1, $sformatf("DONE rose %0d times", done_rises));
    check(range == clean_range && code == clean_code && count == clean_count,
          $sformatf("RANGE %0d CODE %0d COUNT %0d, the clean search gave %0d, %0d and %0d",
                    range, code, count, clean_range, clean_code, clean_count));
    check(cycles >= clean_cycles - 8 && cycles <= clean_cycles + 8,
          $sformatf("%0d cycles, the clean search took %0d", cycles, clean_cycles));

    // a START after DONE begins a new search on the new TARGET
    case_name = "restart";
    start_search(t_3p45 + 40);
    repeat (2) @(posedge clk);
    check(done === 1'b0 && cal === 1'b1, "no new search after DONE");
    wait_done(MAX_CYCLES);
    check_good(t_3p45 + 40, 1'b1);

    // reset in the middle of a search
    case_name = "reset_while_busy";
    start_search(t_3p45);
    repeat (STEP_CYCLES + 777) @(posedge clk);
    #(CLK_PERIOD_NS / 4.0);
    rst_n = 1'b0;
    #1;
    check(cal === 1'b0 && done === 1'b0 && status === 2'd0 && count === 16'd0,
          "outputs not cleared by asynchronous reset");
    @(posedge clk);
    rst_n <= 1'b1;
    repeat (3) @(posedge clk);
    start_search(t_3p45);
    wait_done(MAX_CYCLES);
    check_good(t_3p45, 1'b1);
    check(range == clean_range && code == clean_code,
          $sformatf("RANGE %0d CODE %0d after reset, the clean search gave %0d and %0d",
                    range, code, clean_range, clean_code));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
