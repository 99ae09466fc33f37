// Threshold search of one slicer

module threshold_search (
  input  logic        clk_2g,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        start,
  input  logic [1:0]  mode,
  input  logic [7:0]  start_code,
  input  logic [7:0]  limit,
  input  logic [15:0] dwell,
  input  logic [3:0]  settle,
  input  logic        flag_valid,
  input  logic        error_flag,
  output logic [7:0]  code,
  output logic        busy,
  output logic        done,
  output logic [7:0]  span,
  output logic        no_clean,
  output logic        railed
);

  localparam logic [1:0] FROM_CODE   = 2'd0;
  localparam logic [1:0] FROM_TOP    = 2'd1;
  localparam logic [1:0] FROM_BOTTOM = 2'd2;

  // Words from a code change to the first error flag that it reaches inside the logic.
  // The settle words then cover the slice's own latency.
  localparam int PIPELINE_WORDS = 4;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, MIDPOINT, FINISH, DONE} step_t;
  typedef enum logic [1:0] {FIND, UP, DOWN} phase_t;

  step_t       step;
  phase_t      phase;
  logic [1:0]  kind;
  logic [7:0]  origin, bound, found, high, low;
  logic [8:0]  above, below;
  logic        upward;
  logic [4:0]  wait_left, settle_words;
  logic        wait_over;
  logic        clean, half;
  logic [15:0] counted;
  logic        counting;

  // Sums and comparisons prepared ahead of the decisions
  logic [4:0]  code_up_low, code_down_low, found_down_low, above_up_low, below_down_low;
  logic [7:0]  code_up, code_down, found_down;
  logic [8:0]  above_up, below_down;
  logic        code_top, code_bottom, found_bottom;
  logic        down_above, down_level, down_high, up_below, up_level, up_low;
  logic        top_left, bottom_left;
  logic        step_down, step_up, take_above, take_below;
  logic [11:0] sum_pieces, width_pieces, sum_pieces_now, width_pieces_now;
  logic [4:0]  sum_carries, width_borrows;
  logic [8:0]  sum_joined, midpoint_sum;
  logic [7:0]  width_joined, width;
  logic [3:0]  counted_above, counted_level, counted_above_now, counted_level_now;
  logic        dwell_reached;

  assign busy     = step != IDLE;
  assign done     = step == DONE;
  assign counting = step == COUNT;

  // Count the words of a dwell; the count is cleared outside the dwell
  nibble_counter u_dwell_count (
    .clk_2g, .reset_n,
    .clear(!counting), .add_valid(enable && counting && flag_valid), .add(5'd1),
    .value(counted)
  );

  for (genvar i = 0; i < 4; i++) begin : g_compare
    assign counted_above_now[i] = counted[4 * i +: 4] > dwell[4 * i +: 4];
    assign counted_level_now[i] = counted[4 * i +: 4] == dwell[4 * i +: 4];
  end

  // Add and subtract the edges in two-bit pieces, piece i at bit 3 i with its carry or
  // borrow above it, and join the pieces a word later with a carry look-ahead
  assign sum_carries[0]   = 1'b0;
  assign width_borrows[0] = 1'b0;
  assign sum_joined[8]    = sum_carries[4];

  for (genvar i = 0; i < 4; i++) begin : g_piece
    assign sum_pieces_now[3 * i +: 3]   = {1'b0, high[2 * i +: 2]} + {1'b0, low[2 * i +: 2]};
    assign width_pieces_now[3 * i +: 3] = {1'b0, high[2 * i +: 2]} - {1'b0, low[2 * i +: 2]};
    assign sum_carries[i + 1]   = sum_pieces[3 * i + 2] || sum_pieces[3 * i +: 2] == 2'b11 && sum_carries[i];
    assign width_borrows[i + 1] = width_pieces[3 * i + 2] || width_pieces[3 * i +: 2] == 2'b00 && width_borrows[i];
    assign sum_joined[2 * i +: 2]   = sum_pieces[3 * i +: 2] + {1'b0, sum_carries[i]};
    assign width_joined[2 * i +: 2] = width_pieces[3 * i +: 2] - {1'b0, width_borrows[i]};
  end

  // Prepare every sum and comparison that a decision needs, so that a decision only
  // selects. The deepest is ready five words after the registers it reads change, and
  // no decision comes sooner than seven words after a code change, because a step
  // settles for at least PIPELINE_WORDS.
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      settle_words   <= '0;
      code_up_low    <= '0;
      code_down_low  <= '0;
      found_down_low <= '0;
      above_up_low   <= '0;
      below_down_low <= '0;
      code_up        <= '0;
      code_down      <= '0;
      found_down     <= '0;
      above_up       <= '0;
      below_down     <= '0;
      code_top       <= 1'b0;
      code_bottom    <= 1'b0;
      found_bottom   <= 1'b0;
      down_above     <= 1'b0;
      down_level     <= 1'b0;
      down_high      <= 1'b0;
      up_below       <= 1'b0;
      up_level       <= 1'b0;
      up_low         <= 1'b0;
      top_left       <= 1'b0;
      bottom_left    <= 1'b0;
      step_down      <= 1'b0;
      step_up        <= 1'b0;
      take_above     <= 1'b0;
      take_below     <= 1'b0;
      sum_pieces     <= '0;
      width_pieces   <= '0;
      midpoint_sum   <= '0;
      width          <= '0;
      counted_above  <= '0;
      counted_level  <= '0;
      dwell_reached  <= 1'b0;
    end else if (enable) begin
      settle_words <= {1'b0, settle} + PIPELINE_WORDS;

      // Step the code, the found code and the outward pointers by one, a nibble at a time
      code_up_low    <= {1'b0, code[3:0]} + 5'd1;
      code_down_low  <= {1'b0, code[3:0]} - 5'd1;
      found_down_low <= {1'b0, found[3:0]} - 5'd1;
      above_up_low   <= {1'b0, above[3:0]} + 5'd1;
      below_down_low <= {1'b0, below[3:0]} - 5'd1;
      code_up        <= {code[7:4] + code_up_low[4], code_up_low[3:0]};
      code_down      <= {code[7:4] - code_down_low[4], code_down_low[3:0]};
      found_down     <= {found[7:4] - found_down_low[4], found_down_low[3:0]};
      above_up       <= {above[8:4] + above_up_low[4], above_up_low[3:0]};
      below_down     <= {below[8:4] - below_down_low[4], below_down_low[3:0]};
      code_top       <= code == 8'hff;
      code_bottom    <= code == 8'h00;
      found_bottom   <= found == 8'h00;

      // Compare the stepped codes with the bound of an outer scan
      down_above  <= code_down[7:4] > bound[7:4];
      down_level  <= code_down[7:4] == bound[7:4];
      down_high   <= code_down[3:0] > bound[3:0];
      up_below    <= code_up[7:4] < bound[7:4];
      up_level    <= code_up[7:4] == bound[7:4];
      up_low      <= code_up[3:0] < bound[3:0];
      top_left    <= down_above || down_level && down_high;
      bottom_left <= up_below || up_level && up_low;

      // Choose where an erroring code sends the scan for an error-free one
      step_down  <= kind == FROM_TOP && top_left;
      step_up    <= kind == FROM_BOTTOM && bottom_left;
      take_above <= kind == FROM_CODE && !above_up[8] && (upward || below_down[8]);
      take_below <= kind == FROM_CODE && !below_down[8];

      // Add and subtract the edges for the midpoint and the span
      sum_pieces   <= sum_pieces_now;
      width_pieces <= width_pieces_now;
      midpoint_sum <= sum_joined;
      width        <= width_joined;

      // See whether the dwell is complete, a nibble at a time
      counted_above <= counted_above_now;
      counted_level <= counted_level_now;
      dwell_reached <= counting && (counted_above[3] || counted_level[3] && (counted_above[2]
                       || counted_level[2] && (counted_above[1] || counted_level[1] && (counted_above[0]
                       || counted_level[0]))));
    end
  end

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      step      <= IDLE;
      phase     <= FIND;
      kind      <= FROM_CODE;
      origin    <= '0;
      bound     <= '0;
      found     <= '0;
      high      <= '0;
      low       <= '0;
      above     <= '0;
      below     <= '0;
      upward    <= 1'b1;
      wait_left <= '0;
      wait_over <= 1'b0;
      clean     <= 1'b0;
      half      <= 1'b0;
      code      <= '0;
      span      <= '0;
      no_clean  <= 1'b0;
      railed    <= 1'b0;
    end else if (enable) begin
      case (step)
        IDLE: begin
          if (start) begin
            kind      <= mode;
            origin    <= start_code;
            bound     <= limit;
            above     <= {1'b0, start_code};
            below     <= {1'b0, start_code};
            upward    <= 1'b1;
            phase     <= FIND;
            no_clean  <= 1'b0;
            railed    <= 1'b0;
            span      <= '0;
            code      <= mode == FROM_TOP ? 8'hff : mode == FROM_BOTTOM ? 8'h00 : start_code;
            wait_left <= settle_words;
            wait_over <= 1'b0;
            step      <= SETTLE;
          end
        end

        // Wait out the slice's latency and the logic's pipeline
        SETTLE: begin
          if (wait_over) begin
            step <= COUNT;
          end else begin
            wait_left <= wait_left - 1'b1;
            wait_over <= wait_left == 5'd1;
          end
        end

        // Count errors over one dwell, ending at the first
        COUNT: begin
          if (flag_valid && error_flag) begin
            clean <= 1'b0;
            step  <= DECIDE;
          end else if (dwell_reached) begin
            clean <= 1'b1;
            step  <= DECIDE;
          end
        end

        // Choose the next code from the step's result
        DECIDE: begin
          wait_left <= settle_words;
          wait_over <= 1'b0;
          step      <= SETTLE;
          case (phase)
            FIND: begin
              if (clean) begin
                found <= code;
                if (code_top) begin
                  high   <= 8'hff;
                  railed <= 1'b1;
                  phase  <= DOWN;
                  code   <= code_down;
                end else begin
                  phase <= UP;
                  code  <= code_up;
                end
              end else if (step_down) begin
                code <= code_down;
              end else if (step_up) begin
                code <= code_up;
              end else if (take_above) begin
                code   <= above_up[7:0];
                above  <= above_up;
                upward <= 1'b0;
              end else if (take_below) begin
                code   <= below_down[7:0];
                below  <= below_down;
                upward <= 1'b1;
              end else begin
                no_clean <= 1'b1;
                code     <= origin;
                step     <= DONE;
              end
            end

            UP: begin
              if (clean && !code_top) begin
                code <= code_up;
              end else begin
                high <= clean ? code : code_down;
                if (clean) railed <= 1'b1;
                if (found_bottom) begin
                  low    <= 8'h00;
                  railed <= 1'b1;
                  half   <= 1'b0;
                  step   <= MIDPOINT;
                end else begin
                  phase <= DOWN;
                  code  <= found_down;
                end
              end
            end

            default: begin
              if (clean && !code_bottom) begin
                code <= code_down;
              end else begin
                low <= clean ? code : code_up;
                if (clean) railed <= 1'b1;
                half <= 1'b0;
                step <= MIDPOINT;
              end
            end
          endcase
        end

        // Let the two stages of the midpoint settle, then set it
        MIDPOINT: begin
          half <= 1'b1;
          if (half) step <= FINISH;
        end

        FINISH: begin
          code <= midpoint_sum[8:1];
          span <= width;
          step <= DONE;
        end

        DONE: step <= IDLE;

        default: step <= IDLE;
      endcase
    end
  end

endmodule
