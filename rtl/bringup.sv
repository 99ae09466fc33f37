// Bring-up sequencer

module bringup #(
  parameter logic [2:0] RESET_CTLE   = 3'd3,
  parameter logic [7:0] RESET_UPPER  = 8'd166,
  parameter logic [7:0] RESET_MIDDLE = 8'd128,
  parameter logic [7:0] RESET_LOWER  = 8'd89
) (
  input  logic        clk_2g,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        restart,
  input  logic        override_ctle,
  input  logic        override_upper,
  input  logic        override_middle,
  input  logic        override_lower,
  input  logic [7:0]  middle_override,
  input  logic [15:0] cm_wait,
  input  logic [15:0] timeout,
  input  logic [3:0]  settle,
  input  logic        activity,
  input  logic        locked,
  input  logic        search_busy,
  input  logic        search_done,
  input  logic [7:0]  search_code,
  input  logic        search_no_clean,
  input  logic        search_railed,
  input  logic        ctle_search_start,
  input  logic [2:0]  ctle_search_code,
  input  logic        ctle_busy,
  input  logic        ctle_done,
  input  logic        ctle_found,
  input  logic [2:0]  ctle_best_code,
  input  logic [7:0]  ctle_best_midpoint,
  output logic        search_start,
  output logic [1:0]  search_mode,
  output logic [7:0]  search_start_code,
  output logic [7:0]  search_limit,
  output logic [1:0]  search_slicer,
  output logic        ctle_start,
  output logic        relock,
  output logic [2:0]  rotation,
  output logic [2:0]  ctle_trained,
  output logic [7:0]  upper_trained,
  output logic [7:0]  middle_trained,
  output logic [7:0]  lower_trained,
  output logic [3:0]  state,
  output logic [3:0]  failed_state,
  output logic        timed_out,
  output logic        lock_failed,
  output logic [2:0]  no_clean,
  output logic [2:0]  railed,
  output logic        ready,
  output logic        fail
);

  // States are one-hot inside, and their numbers are the bit indices
  localparam int RESET   = 0;
  localparam int CM_WAIT = 1;
  localparam int WORDS   = 2;
  localparam int LOCK    = 3;
  localparam int CTLE    = 4;
  localparam int MIDDLE  = 5;
  localparam int UPPER   = 6;
  localparam int LOWER   = 7;
  localparam int DONE    = 8;
  localparam int FAIL    = 9;
  localparam int STATES  = 10;

  localparam logic [1:0] FROM_CODE   = 2'd0;
  localparam logic [1:0] FROM_TOP    = 2'd1;
  localparam logic [1:0] FROM_BOTTOM = 2'd2;

  localparam int LOCK_PIPELINE   = 4;
  localparam int LOCK_WAIT_WORDS = 24;

  typedef enum logic [1:0] {ENTER, WAIT, RELOCK, RUN} sub_t;

  sub_t              sub;
  logic [STATES-1:0] current, last_state;
  logic              moved;
  logic [3:0]        units, tens, hundreds;
  logic              units_wrap, tens_wrap, microsecond;
  logic [15:0]       timer;
  logic [3:0]        timer_above, timer_level, cm_above, cm_level;
  logic [3:0]        timer_above_now, timer_level_now, cm_above_now, cm_level_now;
  logic              expired, waited;
  logic [15:0]       active_history;
  logic              all_active;
  logic [4:0]        lock_words;
  logic [31:0]       wait_token, lock_token;
  logic [8:0]        sweep_above, sweep_below, sweep_above_next, sweep_below_next;
  logic              sweep_upward, sweep_up_next, sweep_down_next, last_rotation;
  logic [2:0]        ctle_code_reg;
  logic [7:0]        upper_code, middle_code, lower_code;
  logic              training, skip, searching;
  logic              from_ctle_search;
  logic [2:0]        from_search;

  // Number the state for the registers, on every clk_2g edge, so that it is current
  // again by the next word
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      state <= 4'(RESET);
    end else begin
      state <= {current[DONE] || current[FAIL],
                current[CTLE] || current[MIDDLE] || current[UPPER] || current[LOWER],
                current[WORDS] || current[LOCK] || current[UPPER] || current[LOWER],
                current[CM_WAIT] || current[LOCK] || current[MIDDLE] || current[LOWER] || current[FAIL]};
    end
  end

  assign training  = current[WORDS] || current[LOCK] || current[CTLE]
                     || current[MIDDLE] || current[UPPER] || current[LOWER];
  assign searching = current[MIDDLE] || current[UPPER] || current[LOWER];

  assign skip = current[CTLE] && (override_ctle || override_middle) || current[MIDDLE] && override_middle
                || current[UPPER] && override_upper || current[LOWER] && override_lower;

  // Drive the codes under search from the searches, the others from their registers.
  // The choice is registered a cycle ahead, and a search keeps its last code after it
  // ends, so no code glitches when a search starts or ends.
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      from_ctle_search <= 1'b0;
      from_search      <= '0;
      ctle_trained     <= RESET_CTLE;
      upper_trained    <= RESET_UPPER;
      middle_trained   <= RESET_MIDDLE;
      lower_trained    <= RESET_LOWER;
    end else begin
      from_ctle_search <= current[CTLE] && ctle_busy;
      from_search      <= {search_busy && current[LOWER], search_busy && (current[CTLE] || current[MIDDLE]),
                           search_busy && current[UPPER]};
      ctle_trained     <= from_ctle_search ? ctle_search_code : ctle_code_reg;
      upper_trained    <= from_search[0] ? search_code : upper_code;
      middle_trained   <= from_search[1] ? search_code : middle_code;
      lower_trained    <= from_search[2] ? search_code : lower_code;
    end
  end

  // Register the commands to the searches
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      search_start      <= 1'b0;
      search_mode       <= FROM_CODE;
      search_start_code <= RESET_MIDDLE;
      search_limit      <= RESET_MIDDLE;
      search_slicer     <= 2'd1;
      ctle_start        <= 1'b0;
    end else if (enable) begin
      search_start      <= current[CTLE] ? ctle_search_start : searching && sub == ENTER && !skip;
      search_mode       <= current[UPPER] ? FROM_TOP : current[LOWER] ? FROM_BOTTOM : FROM_CODE;
      search_start_code <= current[UPPER] ? upper_code : current[LOWER] ? lower_code : middle_code;
      search_limit      <= override_middle ? middle_override : middle_code;
      search_slicer     <= current[UPPER] ? 2'd0 : current[LOWER] ? 2'd2 : 2'd1;
      ctle_start        <= current[CTLE] && sub == ENTER && !skip;
    end
  end

  // Time each state in microseconds of 1000 words
  nibble_counter u_timer (
    .clk_2g, .reset_n,
    .clear(moved), .add_valid(enable && microsecond), .add(5'd1),
    .value(timer)
  );

  for (genvar i = 0; i < 4; i++) begin : g_compare
    assign timer_above_now[i] = timer[4 * i +: 4] > timeout[4 * i +: 4];
    assign timer_level_now[i] = timer[4 * i +: 4] == timeout[4 * i +: 4];
    assign cm_above_now[i]    = timer[4 * i +: 4] > cm_wait[4 * i +: 4];
    assign cm_level_now[i]    = timer[4 * i +: 4] == cm_wait[4 * i +: 4];
  end

  // Note a change of state on the clk_2g edge between two words, so that the next word
  // sees it from a register, and compare the time with the waits a nibble at a time.
  // A new state never acts on a comparison made in the last.
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) moved <= 1'b0;
    else          moved <= current != last_state;
  end

  // Keep the number of the state that training failed in
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      failed_state <= 4'(RESET);
    end else if (enable && current[RESET]) begin
      failed_state <= 4'(RESET);
    end else if (enable && moved && current[FAIL]) begin
      failed_state <= {last_state[DONE] || last_state[FAIL],
                       last_state[CTLE] || last_state[MIDDLE] || last_state[UPPER] || last_state[LOWER],
                       last_state[WORDS] || last_state[LOCK] || last_state[UPPER] || last_state[LOWER],
                       last_state[CM_WAIT] || last_state[LOCK] || last_state[MIDDLE] || last_state[LOWER]
                       || last_state[FAIL]};
    end
  end

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      last_state    <= STATES'(1) << RESET;
      units         <= '0;
      tens          <= '0;
      hundreds      <= '0;
      units_wrap    <= 1'b0;
      tens_wrap     <= 1'b0;
      microsecond   <= 1'b0;
      timer_above   <= '0;
      timer_level   <= '0;
      cm_above      <= '0;
      cm_level      <= '0;
      expired       <= 1'b0;
      waited        <= 1'b0;
      lock_words    <= '0;
      lock_token    <= '0;
    end else if (enable) begin
      last_state <= current;
      lock_words <= {1'b0, settle} + LOCK_PIPELINE;
      lock_token <= 32'd1 << lock_words;
      if (moved) begin
        units         <= '0;
        tens          <= '0;
        hundreds      <= '0;
        units_wrap    <= 1'b0;
        tens_wrap     <= 1'b0;
        microsecond   <= 1'b0;
        timer_above   <= '0;
        timer_level   <= '0;
        cm_above      <= '0;
        cm_level      <= '0;
      end else begin
        // Count words in three decades to a microsecond
        units_wrap  <= units == 4'd9;
        units       <= units == 4'd9 ? '0 : units + 1'b1;
        tens_wrap   <= units_wrap && tens == 4'd9;
        microsecond <= tens_wrap && hundreds == 4'd9;
        if (units_wrap) tens     <= tens == 4'd9 ? '0 : tens + 1'b1;
        if (tens_wrap)  hundreds <= hundreds == 4'd9 ? '0 : hundreds + 1'b1;
        timer_above  <= timer_above_now;
        timer_level  <= timer_level_now;
        cm_above     <= cm_above_now;
        cm_level     <= cm_level_now;
      end
      expired <= !moved && training && (timer_above[3] || timer_level[3] && (timer_above[2]
                 || timer_level[2] && (timer_above[1] || timer_level[1] && (timer_above[0] || timer_level[0]))));
      waited  <= !moved && (cm_above[3] || cm_level[3] && (cm_above[2]
                 || cm_level[2] && (cm_above[1] || cm_level[1] && (cm_above[0] || cm_level[0]))));
    end
  end

  // Step the middle code of the lock sweep out from its reset code, 8 codes at a time,
  // and decide ahead which way the next step goes
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      sweep_above_next <= '0;
      sweep_below_next <= '0;
      sweep_up_next    <= 1'b0;
      sweep_down_next  <= 1'b0;
      last_rotation    <= 1'b0;
    end else if (enable) begin
      sweep_above_next <= {sweep_above[8:3] + 1'b1, sweep_above[2:0]};
      sweep_below_next <= {sweep_below[8:3] - 1'b1, sweep_below[2:0]};
      sweep_up_next    <= !override_middle && !sweep_above_next[8] && (sweep_upward || sweep_below_next[8]);
      sweep_down_next  <= !override_middle && !sweep_below_next[8];
      last_rotation    <= rotation == 3'd7;
    end
  end

  // Step through bring-up
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      current        <= STATES'(1) << RESET;
      sub            <= ENTER;
      timed_out      <= 1'b0;
      lock_failed    <= 1'b0;
      no_clean       <= '0;
      railed         <= '0;
      ready          <= 1'b0;
      fail           <= 1'b0;
      relock         <= 1'b0;
      active_history <= '0;
      all_active     <= 1'b0;
      wait_token     <= '0;
      sweep_above    <= '0;
      sweep_below    <= '0;
      sweep_upward   <= 1'b1;
      rotation       <= '0;
      ctle_code_reg  <= RESET_CTLE;
      upper_code     <= RESET_UPPER;
      middle_code    <= RESET_MIDDLE;
      lower_code     <= RESET_LOWER;
    end else if (enable) begin
      relock <= 1'b0;
      if (restart) begin
        current <= STATES'(1) << RESET;
        ready   <= 1'b0;
        fail    <= 1'b0;
        relock  <= 1'b1;
      end else if (expired && !moved) begin
        timed_out    <= 1'b1;
        current      <= STATES'(1) << FAIL;
        fail         <= 1'b1;
      end else begin
        case (1'b1)
          current[RESET]: begin
            sub            <= ENTER;
            timed_out      <= 1'b0;
            lock_failed    <= 1'b0;
            no_clean       <= '0;
            railed         <= '0;
            active_history <= '0;
            all_active     <= 1'b0;
            sweep_above    <= {1'b0, RESET_MIDDLE};
            sweep_below    <= {1'b0, RESET_MIDDLE};
            sweep_upward   <= 1'b1;
            rotation       <= '0;
            ctle_code_reg  <= RESET_CTLE;
            upper_code     <= RESET_UPPER;
            middle_code    <= RESET_MIDDLE;
            lower_code     <= RESET_LOWER;
            current        <= STATES'(1) << CM_WAIT;
          end

          // Wait for the input common mode to settle
          current[CM_WAIT]: if (waited && !moved) current <= STATES'(1) << WORDS;

          // Wait for 16 words in a row in which some slicer toggles
          current[WORDS]: begin
            active_history <= {active_history[14:0], activity};
            all_active     <= &active_history;
            if (all_active) begin
              current <= STATES'(1) << LOCK;
              sub     <= ENTER;
            end
          end

          // Lock on the middle stream, trying each rotation, then sweeping the middle code.
          // A wait is a single one walking down a shift register, which needs no adder.
          current[LOCK]: begin
            case (sub)
              ENTER: begin
                wait_token <= lock_token;
                sub        <= WAIT;
              end
              WAIT: begin
                wait_token <= wait_token >> 1;
                if (wait_token[0]) begin
                  relock <= 1'b1;
                  sub    <= RELOCK;
                end
              end
              RELOCK: begin
                wait_token <= 32'd1 << LOCK_WAIT_WORDS;
                sub        <= RUN;
              end
              default: begin
                wait_token <= wait_token >> 1;
                if (locked) begin
                  current <= STATES'(1) << CTLE;
                  sub     <= ENTER;
                end else if (wait_token[0] && !last_rotation) begin
                  rotation <= rotation + 1'b1;
                  sub      <= ENTER;
                end else if (wait_token[0]) begin
                  rotation <= '0;
                  sub      <= ENTER;
                  if (sweep_up_next) begin
                    middle_code  <= sweep_above_next[7:0];
                    sweep_above  <= sweep_above_next;
                    sweep_upward <= 1'b0;
                  end else if (sweep_down_next) begin
                    middle_code  <= sweep_below_next[7:0];
                    sweep_below  <= sweep_below_next;
                    sweep_upward <= 1'b1;
                  end else begin
                    lock_failed  <= 1'b1;
                    current      <= STATES'(1) << FAIL;
                    fail         <= 1'b1;
                  end
                end
              end
            endcase
          end

          // Search the CTLE code on the middle slicer
          current[CTLE]: begin
            if (sub == ENTER) begin
              if (skip)           current <= STATES'(1) << MIDDLE;
              else if (ctle_busy) sub     <= RUN;
            end else if (ctle_done) begin
              sub <= ENTER;
              if (ctle_found) begin
                ctle_code_reg <= ctle_best_code;
                middle_code   <= ctle_best_midpoint;
                current       <= STATES'(1) << MIDDLE;
              end else begin
                no_clean[1]  <= 1'b1;
                current      <= STATES'(1) << FAIL;
                fail         <= 1'b1;
              end
            end
          end

          // Search the middle threshold, then the upper and lower from their rails
          current[MIDDLE], current[UPPER], current[LOWER]: begin
            if (sub == ENTER) begin
              if (skip) begin
                current <= current[MIDDLE] ? STATES'(1) << UPPER : current[UPPER] ? STATES'(1) << LOWER
                           : STATES'(1) << DONE;
                if (current[LOWER]) begin
                  if (no_clean[0] || railed[0]) begin
                    current      <= STATES'(1) << FAIL;
                    fail         <= 1'b1;
                  end else begin
                    ready <= 1'b1;
                  end
                end
              end else if (search_busy) begin
                sub <= RUN;
              end
            end else if (search_done) begin
              sub <= ENTER;
              case (1'b1)
                current[MIDDLE]: begin
                  railed[1] <= search_railed;
                  if (!search_no_clean) middle_code <= search_code;
                  if (search_no_clean || search_railed) begin
                    no_clean[1]  <= search_no_clean;
                    current      <= STATES'(1) << FAIL;
                    fail         <= 1'b1;
                  end else begin
                    middle_code <= search_code;
                    current     <= STATES'(1) << UPPER;
                  end
                end
                current[UPPER]: begin
                  railed[0]   <= search_railed;
                  no_clean[0] <= search_no_clean;
                  if (!search_no_clean) upper_code <= search_code;
                  current <= STATES'(1) << LOWER;
                end
                default: begin
                  railed[2]   <= search_railed;
                  no_clean[2] <= search_no_clean;
                  if (!search_no_clean) lower_code <= search_code;
                  // End in fail on a slicer with no error-free code or a railed DAC, once both outer flags are known
                  if (search_no_clean || no_clean[0] || search_railed || railed[0]) begin
                    current      <= STATES'(1) << FAIL;
                    fail         <= 1'b1;
                  end else begin
                    current <= STATES'(1) << DONE;
                    ready   <= 1'b1;
                  end
                end
              endcase
            end
          end

          current[DONE]: ready <= 1'b1;

          current[FAIL]: fail <= 1'b1;

          default: current <= STATES'(1) << RESET;
        endcase
      end
    end
  end

endmodule
