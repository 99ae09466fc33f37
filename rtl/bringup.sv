// Bring-up sequencer

module bringup #(
  parameter logic [2:0] RESET_CTLE   = 3'd3,
  parameter logic [7:0] RESET_UPPER  = 8'd166,
  parameter logic [7:0] RESET_MIDDLE = 8'd128,
  parameter logic [7:0] RESET_LOWER  = 8'd89
) (
  input  logic             clk_2g,
  input  logic             reset_n,
  input  logic             enable,
  input  logic             restart,
  input  logic             override_ctle,
  input  logic             override_upper,
  input  logic             override_middle,
  input  logic             override_lower,
  input  logic [15:0]      dwell,
  input  logic [3:0]       settle,
  input  logic [7:0]       min_span,
  input  logic [15:0]      cm_wait,
  input  logic             activity,
  input  logic             locked,
  input  logic             search_busy,
  input  logic             search_done,
  input  logic             search_step,
  input  logic [7:0]       search_code,
  input  logic [7:0]       search_low,
  input  logic [7:0]       search_high,
  input  logic             search_no_clean,
  input  logic             search_railed,
  input  logic             search_narrow,
  input  logic             ctle_search_start,
  input  logic [2:0]       ctle_search_code,
  input  logic             ctle_busy,
  input  logic             ctle_done,
  input  logic [2:0]       ctle_best_code,
  input  logic [7:0]       ctle_best_span,
  output logic             abort,
  output logic             search_start,
  output logic             search_full_range,
  output logic [7:0]       search_start_code,
  output logic [1:0]       search_slicer,
  output logic [15:0]      search_dwell,
  output logic [3:0]       search_settle,
  output logic [7:0]       search_min_span,
  output logic             ctle_start,
  output logic             relock,
  output logic [2:0]       rotation,
  output logic [2:0]       ctle_trained,
  output logic [7:0]       upper_trained,
  output logic [7:0]       middle_trained,
  output logic [7:0]       lower_trained,
  output logic [2:0][15:0] edges,
  output logic [3:0]       state,
  output logic [3:0]       failed_state,
  output logic             timed_out,
  output logic             lock_failed,
  output logic [2:0]       no_clean,
  output logic [2:0]       railed,
  output logic [2:0]       narrow,
  output logic             ready,
  output logic             fail
);

  typedef enum logic [3:0] {RESET, CM_WAIT, WORDS, LOCK, CTLE, MIDDLE, UPPER, LOWER, DONE, FAIL} state_t;
  typedef enum logic [1:0] {ENTER, WAIT, RELOCK, RUN} sub_t;

  localparam int LOCK_PIPELINE   = 4;
  localparam int LOCK_WAIT_WORDS = 24;
  localparam int ACTIVE_WORDS    = 16;
  localparam int WORDS_PER_US    = 1000;

  // A step of a search takes at most its dwell, the settle words and a few words of
  // pipeline, and a lock attempt at most settle + 28 words, so one slot of
  // dwell + SLOT_MARGIN words holds either.
  localparam logic [16:0] SLOT_MARGIN = 17'd48;

  // Slots each state may take before it times out, as a power of two: a middle
  // search takes at most 2 + 2 x 256 steps outward and 2 x 256 over its range,
  // an outer search 2 x 256, the CTLE search eight middle searches, and lock
  // 8 rotations at 33 middle codes.
  localparam int WORDS_SLOTS  = 4;
  localparam int LOCK_SLOTS   = 10;
  localparam int CTLE_SLOTS   = 14;
  localparam int MIDDLE_SLOTS = 11;
  localparam int OUTER_SLOTS  = 10;

  state_t      current, last_state;
  sub_t        sub;
  logic        moved, searching, waiting, skip, slot_end, over, time_out, flagged;
  logic [15:0] wait_us;
  logic [16:0] slot_left;
  logic [14:0] slots;
  logic [9:0]  prescale;
  logic [15:0] microseconds;
  logic [4:0]  active_words;
  logic [5:0]  lock_wait;
  logic [8:0]  sweep_above, sweep_below, above_next, below_next;
  logic        sweep_upward, sweep_up, sweep_down;
  logic [2:0]  ctle_code;
  logic [7:0]  upper_code, middle_code, lower_code;
  logic [1:0]  slicer;

  assign state     = current;
  assign moved     = current != last_state;
  assign searching = current == CTLE || current == MIDDLE || current == UPPER || current == LOWER;
  assign waiting   = current == WORDS || current == LOCK;

  assign skip = current == CTLE && (override_ctle || override_middle) || current == MIDDLE && override_middle
                || current == UPPER && override_upper || current == LOWER && override_lower;

  // Start the searches and drive the slicer under search
  assign search_start      = current == CTLE ? ctle_search_start
                                             : (current == MIDDLE || current == UPPER || current == LOWER) && sub == ENTER && !skip;
  assign ctle_start        = current == CTLE && sub == ENTER && !skip;
  assign search_full_range = current == UPPER || current == LOWER;
  assign search_start_code = current == UPPER ? upper_code : current == LOWER ? lower_code : middle_code;
  assign slicer            = current == UPPER ? 2'd0 : current == LOWER ? 2'd2 : 2'd1;
  assign search_slicer     = slicer;

  // Drive each code from the search while it runs, else from its register. A search
  // holds its last code through its done cycle, and the register takes that code on
  // the edge that ends the search, so no code glitches.
  assign ctle_trained   = current == CTLE && ctle_busy ? ctle_search_code : ctle_code;
  assign upper_trained  = current == UPPER && search_busy ? search_code : upper_code;
  assign middle_trained = (current == CTLE || current == MIDDLE) && search_busy ? search_code : middle_code;
  assign lower_trained  = current == LOWER && search_busy ? search_code : lower_code;

  // Time out a search step that outlasts its slot, or a state that outlasts its slots
  always_comb begin
    case (current)
      WORDS:   over = slots[WORDS_SLOTS];
      LOCK:    over = slots[LOCK_SLOTS];
      CTLE:    over = slots[CTLE_SLOTS];
      MIDDLE:  over = slots[MIDDLE_SLOTS];
      default: over = slots[OUTER_SLOTS];
    endcase
  end

  assign time_out = !moved && (searching && slot_end || (searching || waiting) && over);
  assign abort    = restart || time_out;

  // Step the lock sweep out from the reset code, 8 codes at a time, alternately up and down
  assign above_next = {sweep_above[8:3] + 6'd1, sweep_above[2:0]};
  assign below_next = {sweep_below[8:3] - 6'd1, sweep_below[2:0]};
  assign sweep_up   = !override_middle && !above_next[8] && (sweep_upward || below_next[8]);
  assign sweep_down = !override_middle && !below_next[8];

  assign flagged = |{no_clean, railed, narrow};

  // Copy the settings once a word, so that every path from them is a 1 GHz path
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      search_dwell    <= 16'd64;
      search_settle   <= 4'd4;
      search_min_span <= 8'd8;
      wait_us         <= 16'd10000;
    end else if (enable) begin
      search_dwell    <= dwell;
      search_settle   <= settle;
      search_min_span <= min_span;
      wait_us         <= cm_wait;
    end
  end

  // Time each state in slots, and the common-mode wait in microseconds
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      last_state   <= RESET;
      slot_left    <= '0;
      slot_end     <= 1'b1;
      slots        <= '0;
      prescale     <= '0;
      microseconds <= '0;
    end else if (enable) begin
      last_state <= current;

      // Flag the slot's last word a word ahead, which keeps the decrement's carry chain off the time-out
      if (moved || searching && search_step || slot_end) begin
        slot_left <= {1'b0, search_dwell} + SLOT_MARGIN;
        slot_end  <= 1'b0;
      end else begin
        slot_left <= slot_left - 17'd1;
        slot_end  <= slot_left == 17'd1;
      end

      if (moved)                                                  slots <= '0;
      else if (searching && search_step || waiting && slot_end)   slots <= slots + 15'd1;

      if (moved || prescale == 10'(WORDS_PER_US - 1)) prescale <= '0;
      else                                            prescale <= prescale + 10'd1;

      if (moved)                                       microseconds <= '0;
      else if (prescale == 10'(WORDS_PER_US - 1))      microseconds <= microseconds + 16'd1;
    end
  end

  // Step through bring-up
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      current      <= RESET;
      sub          <= ENTER;
      failed_state <= RESET;
      timed_out    <= 1'b0;
      lock_failed  <= 1'b0;
      no_clean     <= '0;
      railed       <= '0;
      narrow       <= '0;
      edges        <= '0;
      ready        <= 1'b0;
      fail         <= 1'b0;
      relock       <= 1'b0;
      active_words <= '0;
      lock_wait    <= '0;
      sweep_above  <= {1'b0, RESET_MIDDLE};
      sweep_below  <= {1'b0, RESET_MIDDLE};
      sweep_upward <= 1'b1;
      rotation     <= '0;
      ctle_code    <= RESET_CTLE;
      upper_code   <= RESET_UPPER;
      middle_code  <= RESET_MIDDLE;
      lower_code   <= RESET_LOWER;
    end else if (enable) begin
      relock <= 1'b0;
      if (restart) begin
        current <= RESET;
        ready   <= 1'b0;
        fail    <= 1'b0;
        relock  <= 1'b1;
      end else if (time_out) begin
        // Return the codes to their reset values, as the searches return to idle
        current      <= FAIL;
        failed_state <= current;
        timed_out    <= 1'b1;
        fail         <= 1'b1;
        ctle_code    <= RESET_CTLE;
        upper_code   <= RESET_UPPER;
        middle_code  <= RESET_MIDDLE;
        lower_code   <= RESET_LOWER;
      end else begin
        case (current)
          RESET: begin
            sub          <= ENTER;
            failed_state <= RESET;
            timed_out    <= 1'b0;
            lock_failed  <= 1'b0;
            no_clean     <= '0;
            railed       <= '0;
            narrow       <= '0;
            edges        <= '0;
            active_words <= '0;
            sweep_above  <= {1'b0, RESET_MIDDLE};
            sweep_below  <= {1'b0, RESET_MIDDLE};
            sweep_upward <= 1'b1;
            rotation     <= '0;
            ctle_code    <= RESET_CTLE;
            upper_code   <= RESET_UPPER;
            middle_code  <= RESET_MIDDLE;
            lower_code   <= RESET_LOWER;
            current      <= CM_WAIT;
          end

          // Wait for the input common mode to settle
          CM_WAIT: if (!moved && microseconds >= wait_us) current <= WORDS;

          // Wait for 16 words in a row in which some slicer toggles
          WORDS: begin
            active_words <= activity ? active_words + 5'd1 : '0;
            if (active_words == 5'(ACTIVE_WORDS)) begin
              current <= LOCK;
              sub     <= ENTER;
            end
          end

          // Lock on the middle stream, trying each rotation, then sweeping the middle code
          LOCK: begin
            case (sub)
              ENTER: begin
                lock_wait <= 6'(search_settle) + 6'(LOCK_PIPELINE);
                sub       <= WAIT;
              end
              WAIT: begin
                if (lock_wait == '0) begin
                  relock <= 1'b1;
                  sub    <= RELOCK;
                end else begin
                  lock_wait <= lock_wait - 6'd1;
                end
              end
              RELOCK: begin
                lock_wait <= 6'(LOCK_WAIT_WORDS);
                sub       <= RUN;
              end
              default: begin
                if (locked) begin
                  current <= CTLE;
                  sub     <= ENTER;
                end else if (lock_wait != '0) begin
                  lock_wait <= lock_wait - 6'd1;
                end else if (rotation != 3'd7) begin
                  rotation <= rotation + 3'd1;
                  sub      <= ENTER;
                end else begin
                  rotation <= '0;
                  sub      <= ENTER;
                  if (sweep_up) begin
                    middle_code  <= above_next[7:0];
                    sweep_above  <= above_next;
                    sweep_upward <= 1'b0;
                  end else if (sweep_down) begin
                    middle_code  <= below_next[7:0];
                    sweep_below  <= below_next;
                    sweep_upward <= 1'b1;
                  end else begin
                    lock_failed  <= 1'b1;
                    failed_state <= LOCK;
                    current      <= FAIL;
                    fail         <= 1'b1;
                  end
                end
              end
            endcase
          end

          // Search the CTLE code on the middle slicer, keeping the reset code when no code scores
          CTLE: begin
            if (sub == ENTER) begin
              if (skip)           current <= MIDDLE;
              else if (ctle_busy) sub     <= RUN;
            end else if (ctle_done) begin
              if (ctle_best_span != '0) ctle_code <= ctle_best_code;
              current <= MIDDLE;
              sub     <= ENTER;
            end
          end

          // Search the middle threshold outward from the lock code, then each outer one over its range
          MIDDLE, UPPER, LOWER: begin
            if (sub == ENTER) begin
              if (skip)             sub <= WAIT;
              else if (search_busy) sub <= RUN;
            end else if (sub == RUN && search_done) begin
              sub              <= WAIT;
              no_clean[slicer] <= search_no_clean;
              railed[slicer]   <= search_railed;
              narrow[slicer]   <= search_narrow;
              edges[slicer]    <= {search_high, search_low};
              case (current)
                UPPER:   upper_code  <= search_code;
                LOWER:   lower_code  <= search_code;
                default: middle_code <= search_code;
              endcase
            end else if (sub == WAIT) begin
              sub <= ENTER;
              case (current)
                MIDDLE:  current <= UPPER;
                UPPER:   current <= LOWER;
                default: begin
                  // End once every slicer's flags are known
                  if (flagged) begin
                    current      <= FAIL;
                    failed_state <= LOWER;
                    fail         <= 1'b1;
                  end else begin
                    current <= DONE;
                    ready   <= 1'b1;
                  end
                end
              endcase
            end
          end

          DONE: ready <= 1'b1;

          FAIL: fail <= 1'b1;

          default: current <= RESET;
        endcase
      end
    end
  end

endmodule
