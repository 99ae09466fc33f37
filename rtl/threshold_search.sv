// Threshold search of one slicer

module threshold_search (
  input  logic        clk_2g,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        abort,
  input  logic        start,
  input  logic        full_range,
  input  logic [7:0]  start_code,
  input  logic [15:0] dwell,
  input  logic [3:0]  settle,
  input  logic [7:0]  min_span,
  input  logic        flag_valid,
  input  logic        error_flag,
  output logic [7:0]  code,
  output logic        busy,
  output logic        done,
  output logic        step,
  output logic [7:0]  low,
  output logic [7:0]  high,
  output logic [7:0]  span,
  output logic        no_clean,
  output logic        railed,
  output logic        narrow
);

  // Wait out the three words from a code change to the first error flag that it reaches
  // inside the logic, and one more as margin. The settle words then cover the slice's own
  // latency, which they do up to settle + 1 ns.
  localparam int PIPELINE_WORDS = 4;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, FINISH, DONE} state_t;
  typedef enum logic [1:0] {PROBE, UP, DOWN} phase_t;

  state_t      state;
  phase_t      phase;
  logic        scan_all, confirming, open, found, clean;
  logic [7:0]  origin, run_low, run_high;
  logic [4:0]  wait_left;
  logic [15:0] remaining;
  logic        last_word, confirm, at_top, at_bottom;
  logic [7:0]  run_start, close_high, run_span;
  logic        wider;
  logic [8:0]  midpoint_sum;

  assign busy = state != IDLE;
  assign done = state == DONE;
  assign step = state == DECIDE;
  assign span = high - low;

  // Count a dwell down, so that a dwell of 0 counts one word
  assign last_word = remaining[15:1] == '0;

  // Confirm an error with a second dwell where it would end a window or the probe
  assign confirm   = !clean && !confirming && (open || phase == PROBE);
  assign at_top    = code == 8'hff;
  assign at_bottom = code == 8'h00;

  // Compare the run that an error or the top rail closes with the widest so far
  assign run_start    = open ? run_low : code;
  assign close_high   = clean ? code : run_high;
  assign run_span     = close_high - run_start;
  assign wider        = !found || run_span > span;
  assign midpoint_sum = {1'b0, low} + {1'b0, high};

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      phase      <= PROBE;
      scan_all   <= 1'b0;
      confirming <= 1'b0;
      open       <= 1'b0;
      found      <= 1'b0;
      clean      <= 1'b0;
      origin     <= '0;
      run_low    <= '0;
      run_high   <= '0;
      wait_left  <= '0;
      remaining  <= '0;
      code       <= '0;
      low        <= '0;
      high       <= '0;
      no_clean   <= 1'b0;
      railed     <= 1'b0;
      narrow     <= 1'b0;
    end else if (enable) begin
      if (abort) begin
        state    <= IDLE;
        found    <= 1'b0;
        low      <= '0;
        high     <= '0;
        no_clean <= 1'b0;
        railed   <= 1'b0;
        narrow   <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              scan_all   <= full_range;
              origin     <= start_code;
              if (full_range) begin
                phase <= UP;
                code  <= 8'h00;
              end else begin
                phase <= PROBE;
                code  <= start_code;
              end
              confirming <= 1'b0;
              open       <= 1'b0;
              found      <= 1'b0;
              low        <= '0;
              high       <= '0;
              no_clean   <= 1'b0;
              railed     <= 1'b0;
              narrow     <= 1'b0;
              wait_left  <= settle + 5'(PIPELINE_WORDS);
              state      <= SETTLE;
            end
          end

          // Wait out the slice's latency and the logic's pipeline
          SETTLE: begin
            remaining <= dwell;
            if (wait_left == 5'd0) state <= COUNT;
            else                   wait_left <= wait_left - 5'd1;
          end

          // Count words over one dwell, ending at the first error
          COUNT: begin
            if (flag_valid) begin
              remaining <= remaining - 16'd1;
              if (error_flag) begin
                clean <= 1'b0;
                state <= DECIDE;
              end else if (last_word) begin
                clean <= 1'b1;
                state <= DECIDE;
              end
            end
          end

          // Take the dwell's result and choose the next code
          DECIDE: begin
            remaining <= dwell;
            wait_left <= settle + 5'(PIPELINE_WORDS);
            state     <= SETTLE;

            if (confirm) begin
              // Dwell once more at the same code, which needs no settling
              confirming <= 1'b1;
              state      <= COUNT;
            end else begin
              confirming <= 1'b0;
              if (scan_all) begin
                // Scan the whole range upward and keep the widest run of clean codes
                if (clean) begin
                  run_high <= code;
                  if (!open) begin
                    open    <= 1'b1;
                    run_low <= code;
                  end
                end
                if ((!clean && open) || (clean && at_top)) begin
                  open <= 1'b0;
                  if (wider) begin
                    found <= 1'b1;
                    low   <= run_start;
                    high  <= close_high;
                  end
                end
                if (at_top) state <= FINISH;
                else        code  <= code + 8'd1;
              end else begin
                case (phase)
                  // Try the start code, and scan the whole range when it errs
                  PROBE: begin
                    if (clean) begin
                      run_low  <= code;
                      run_high <= code;
                      open     <= 1'b1;
                      if (!at_top) begin
                        phase <= UP;
                        code  <= code + 8'd1;
                      end else begin
                        phase <= DOWN;
                        code  <= code - 8'd1;
                      end
                    end else begin
                      scan_all <= 1'b1;
                      phase    <= UP;
                      open     <= 1'b0;
                      code     <= 8'h00;
                    end
                  end

                  // Step up from the start code until a confirmed error or the rail
                  UP: begin
                    if (clean) run_high <= code;
                    if (clean && !at_top) begin
                      code <= code + 8'd1;
                    end else if (run_low != 8'h00) begin
                      phase <= DOWN;
                      code  <= run_low - 8'd1;
                    end else begin
                      found <= 1'b1;
                      low   <= run_low;
                      high  <= clean ? code : run_high;
                      state <= FINISH;
                    end
                  end

                  // Step down below the start code likewise
                  default: begin
                    if (clean) run_low <= code;
                    if (clean && !at_bottom) begin
                      code <= code - 8'd1;
                    end else begin
                      found <= 1'b1;
                      low   <= clean ? code : run_low;
                      high  <= run_high;
                      state <= FINISH;
                    end
                  end
                endcase
              end
            end
          end

          // Set the midpoint of the window, or the start code when there is none
          FINISH: begin
            state <= DONE;
            if (!found) begin
              no_clean <= 1'b1;
              code     <= origin;
            end else begin
              code   <= midpoint_sum[8:1];
              railed <= low == 8'h00 || high == 8'hff;
              narrow <= span < min_span;
            end
          end

          DONE: state <= IDLE;

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
