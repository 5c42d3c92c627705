// =============================================================================
// retap_cal.sv  ring-count calibration search of the delay line
// =============================================================================

`timescale 1ns / 1ps

module retap_cal #(
  parameter int GATE_PERIODS   = 8192,
  parameter int SETTLE_PERIODS = 8,
  parameter int READ_DELAY     = 16,
  parameter int READ_LIMIT     = 64,
  parameter int RECLOSE_LOW    = 4
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic [15:0] TARGET,
  input  logic        RING_DIV,
  output logic        CAL,
  output logic [1:0]  RANGE,
  output logic [6:0]  CODE,
  output logic [15:0] COUNT,
  output logic        DONE,
  output logic [1:0]  STATUS
);

  localparam logic [1:0] STATUS_GOOD      = 2'd0;
  localparam logic [1:0] STATUS_NO_RING   = 2'd1;
  localparam logic [1:0] STATUS_HARMONIC  = 2'd2;
  localparam logic [1:0] STATUS_NO_REACH  = 2'd3;

  localparam logic [2:0] STATE_IDLE    = 3'd0;
  localparam logic [2:0] STATE_SETTLE  = 3'd1;
  localparam logic [2:0] STATE_GATE    = 3'd2;
  localparam logic [2:0] STATE_READ    = 3'd3;
  localparam logic [2:0] STATE_RECLOSE = 3'd4;

  localparam logic [1:0] PHASE_RANGE = 2'd0;
  localparam logic [1:0] PHASE_SAR   = 2'd1;
  localparam logic [1:0] PHASE_ZERO  = 2'd2;

  localparam logic [6:0] CODE_MID = 7'd64;

  localparam int TIMER_BITS = $clog2(GATE_PERIODS + SETTLE_PERIODS + READ_LIMIT + 1) + 1;

  // ---------------------------------------------------------------------------
  // Reset synchronisers
  // ---------------------------------------------------------------------------
  // Both domains assert reset at once and release it on their own clock. The
  // ring domain stays in reset while RING_DIV is static, which is harmless
  // because nothing there can count without edges.

  logic [1:0] clk_reset_sync;
  logic [1:0] ring_reset_sync;
  logic       clk_rst_n;
  logic       ring_rst_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) clk_reset_sync <= 2'b00;
    else        clk_reset_sync <= {clk_reset_sync[0], 1'b1};

  always_ff @(posedge RING_DIV or negedge RST_N)
    if (!RST_N) ring_reset_sync <= 2'b00;
    else        ring_reset_sync <= {ring_reset_sync[0], 1'b1};

  assign clk_rst_n  = clk_reset_sync[1];
  assign ring_rst_n = ring_reset_sync[1];

  // ---------------------------------------------------------------------------
  // Ring-domain counter
  // ---------------------------------------------------------------------------

  logic        gate;
  logic        gate_meta;
  logic        gate_sync;
  logic        gate_last;
  logic [15:0] ring_count;

  always_ff @(posedge RING_DIV or negedge ring_rst_n)
    if (!ring_rst_n) begin
      gate_meta  <= 1'b0;
      gate_sync  <= 1'b0;
      gate_last  <= 1'b0;
      ring_count <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_last <= gate_sync;
      if (gate_sync && !gate_last)
        ring_count <= 16'd1;
      else if (gate_sync && ring_count != 16'hffff)
        ring_count <= ring_count + 16'd1;
    end

  // ---------------------------------------------------------------------------
  // Gate echo
  // ---------------------------------------------------------------------------
  // ring_count is read as a bus only while the echo of gate_sync is low, so it
  // has been frozen for at least two CLK periods.

  logic echo_meta;
  logic echo_sync;

  always_ff @(posedge CLK or negedge clk_rst_n)
    if (!clk_rst_n) begin
      echo_meta <= 1'b0;
      echo_sync <= 1'b0;
    end else begin
      echo_meta <= gate_sync;
      echo_sync <= echo_meta;
    end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  logic [2:0]            state;
  logic [1:0]            phase;
  logic [TIMER_BITS-1:0] timer;
  logic                  start_last;
  logic                  echo_seen;
  logic                  first_count;
  logic                  reclosed;
  logic [15:0]           target_hold;
  logic [15:0]           range_last_count;
  logic [2:0]            sar_bit;
  logic [6:0]            code_base;
  logic                  kept_valid;
  logic [15:0]           kept_count;
  logic                  rejected_valid;
  logic [15:0]           rejected_count;

  logic [16:0] harmonic_limit;
  logic        start_edge;
  logic        count_ready;
  logic        count_lost;
  logic [15:0] count_now;

  assign harmonic_limit = {1'b0, target_hold} + {2'b00, target_hold[15:1]};
  assign start_edge     = START && !start_last;
  assign count_ready    = timer >= TIMER_BITS'(READ_DELAY - 1) && !echo_sync;
  assign count_lost     = timer >= TIMER_BITS'(READ_LIMIT - 1);
  assign count_now      = ring_count;

  always_ff @(posedge CLK or negedge clk_rst_n)
    if (!clk_rst_n) begin
      state            <= STATE_IDLE;
      phase            <= PHASE_RANGE;
      timer            <= '0;
      start_last       <= 1'b0;
      echo_seen        <= 1'b0;
      first_count      <= 1'b0;
      reclosed         <= 1'b0;
      target_hold      <= '0;
      range_last_count <= '0;
      sar_bit          <= '0;
      code_base        <= '0;
      kept_valid       <= 1'b0;
      kept_count       <= '0;
      rejected_valid   <= 1'b0;
      rejected_count   <= '0;
      gate             <= 1'b0;
      CAL              <= 1'b0;
      RANGE            <= '0;
      CODE             <= '0;
      COUNT            <= '0;
      DONE             <= 1'b0;
      STATUS           <= STATUS_GOOD;
    end else begin
      start_last <= START;

      case (state)

        // idle, START ignored while a search runs
        STATE_IDLE:
          if (start_edge) begin
            target_hold <= TARGET;
            reclosed    <= 1'b0;
            first_count <= 1'b1;
            phase       <= PHASE_RANGE;
            RANGE       <= 2'd0;
            CODE        <= CODE_MID;
            COUNT       <= '0;
            DONE        <= 1'b0;
            STATUS      <= STATUS_GOOD;
            CAL         <= 1'b1;
            timer       <= '0;
            state       <= STATE_SETTLE;
          end

        // ring flush and settling after a new setting
        STATE_SETTLE:
          if (timer == TIMER_BITS'(SETTLE_PERIODS - 1)) begin
            gate      <= 1'b1;
            echo_seen <= 1'b0;
            timer     <= '0;
            state     <= STATE_GATE;
          end else
            timer <= timer + 1'b1;

        // gate of exactly GATE_PERIODS
        STATE_GATE: begin
          if (echo_sync)
            echo_seen <= 1'b1;
          if (timer == TIMER_BITS'(GATE_PERIODS - 1)) begin
            gate  <= 1'b0;
            timer <= '0;
            state <= STATE_READ;
          end else
            timer <= timer + 1'b1;
        end

        // count read and decision
        STATE_READ:
          if (timer >= TIMER_BITS'(READ_DELAY - 1) && !echo_seen) begin
            STATUS <= STATUS_NO_RING;
            CAL    <= 1'b0;
            DONE   <= 1'b1;
            state  <= STATE_IDLE;
          end else if (count_ready) begin
            COUNT <= count_now;
            timer <= '0;
            state <= STATE_SETTLE;

            if (first_count && {1'b0, count_now} > harmonic_limit) begin
              if (reclosed) begin
                STATUS <= STATUS_HARMONIC;
                CAL    <= 1'b0;
                DONE   <= 1'b1;
                state  <= STATE_IDLE;
              end else begin
                reclosed <= 1'b1;
                CAL      <= 1'b0;
                state    <= STATE_RECLOSE;
              end
            end else begin
              first_count <= 1'b0;

              case (phase)

                // coarse range at mid code, nearer of the two ranges about TARGET
                PHASE_RANGE:
                  if (count_now >= target_hold || RANGE == 2'd3) begin
                    if (count_now >= target_hold && RANGE != 2'd0 &&
                        target_hold - range_last_count < count_now - target_hold)
                      RANGE <= RANGE - 2'd1;
                    phase          <= PHASE_SAR;
                    sar_bit        <= 3'd6;
                    code_base      <= '0;
                    kept_valid     <= 1'b0;
                    rejected_valid <= 1'b0;
                    CODE           <= CODE_MID;
                  end else begin
                    range_last_count <= count_now;
                    RANGE            <= RANGE + 2'd1;
                  end

                // bank bits, a bit stays set while the ring is not slower than TARGET
                PHASE_SAR: begin
                  if (count_now >= target_hold) begin
                    code_base  <= CODE;
                    kept_valid <= 1'b1;
                    kept_count <= count_now;
                  end else begin
                    rejected_valid <= 1'b1;
                    rejected_count <= count_now;
                  end

                  if (sar_bit != 3'd0) begin
                    sar_bit <= sar_bit - 3'd1;
                    CODE    <= (count_now >= target_hold ? CODE : code_base) |
                               (7'd1 << (sar_bit - 3'd1));
                  end else if (count_now >= target_hold && !rejected_valid) begin
                    COUNT  <= count_now;
                    STATUS <= count_now == target_hold ? STATUS_GOOD : STATUS_NO_REACH;
                    CAL    <= 1'b0;
                    DONE   <= 1'b1;
                    state  <= STATE_IDLE;
                  end else if (count_now < target_hold && !kept_valid) begin
                    phase <= PHASE_ZERO;
                    CODE  <= 7'd0;
                  end else begin
                    if (count_now >= target_hold) begin
                      // last trial kept: CODE + 1 is the last rejected trial
                      if (target_hold - rejected_count < count_now - target_hold) begin
                        CODE  <= CODE + 7'd1;
                        COUNT <= rejected_count;
                      end else
                        COUNT <= count_now;
                    end else begin
                      // last trial rejected: code_base is the last kept trial
                      if (target_hold - count_now < kept_count - target_hold)
                        COUNT <= count_now;
                      else begin
                        CODE  <= code_base;
                        COUNT <= kept_count;
                      end
                    end
                    STATUS <= STATUS_GOOD;
                    CAL    <= 1'b0;
                    DONE   <= 1'b1;
                    state  <= STATE_IDLE;
                  end
                end

                // code 0 against code 1, or out of reach
                default: begin
                  if (count_now < target_hold)
                    STATUS <= STATUS_NO_REACH;
                  else if (target_hold - rejected_count < count_now - target_hold) begin
                    CODE   <= 7'd1;
                    COUNT  <= rejected_count;
                    STATUS <= STATUS_GOOD;
                  end else
                    STATUS <= STATUS_GOOD;
                  CAL   <= 1'b0;
                  DONE  <= 1'b1;
                  state <= STATE_IDLE;
                end

              endcase
            end
          end else if (count_lost) begin
            STATUS <= STATUS_NO_RING;
            CAL    <= 1'b0;
            DONE   <= 1'b1;
            state  <= STATE_IDLE;
          end else
            timer <= timer + 1'b1;

        // ring opened once after a harmonic count, then closed again
        STATE_RECLOSE:
          if (timer == TIMER_BITS'(RECLOSE_LOW - 1)) begin
            CAL         <= 1'b1;
            first_count <= 1'b1;
            phase       <= PHASE_RANGE;
            RANGE       <= 2'd0;
            CODE        <= CODE_MID;
            timer       <= '0;
            state       <= STATE_SETTLE;
          end else
            timer <= timer + 1'b1;

        default:
          state <= STATE_IDLE;

      endcase
    end

endmodule
