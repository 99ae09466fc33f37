// wespa logic top

module wespa_logic #(
  parameter logic [2:0] RESET_CTLE   = 3'd3,
  parameter logic [7:0] RESET_UPPER  = 8'd166,
  parameter logic [7:0] RESET_MIDDLE = 8'd128,
  parameter logic [7:0] RESET_LOWER  = 8'd89
) (
  input  logic        clk_2g,
  input  logic        rst_n,
  input  logic [23:0] d2g,
  output logic [2:0]  ctle_code,
  output logic [7:0]  thr_code0,
  output logic [7:0]  thr_code1,
  output logic [7:0]  thr_code2,
  output logic [31:0] word,
  output logic        word_valid,
  output logic        ready,
  output logic        fail,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic [15:0] reg_rdata
);

  // The 1 GHz part (prbs7_check, threshold_search, ctle_search, bringup) loads only
  // when enable is high, every other clk_2g cycle, and is timed with a multicycle of
  // two between its own registers. Everything else loads on every clk_2g edge.
  logic [1:0]       reset_sync;
  logic             reset_n;
  logic             enable;
  logic [15:0]      upper, middle, lower;
  logic [31:0]      gray_bits;
  logic             activity;
  logic             locked, flag_valid, relock, error_flag;
  logic [2:0]       error_flags;
  logic [15:0]      count_upper, count_middle, count_lower;
  logic [2:0]       rotation;

  logic             restart, clear, override_ctle, override_upper, override_middle, override_lower;
  logic [3:0]       settle, search_settle;
  logic [15:0]      dwell, cm_wait, search_dwell;
  logic [7:0]       min_span, search_min_span;

  logic             abort, search_start, search_full_range, search_busy, search_done, search_step;
  logic             search_no_clean, search_railed, search_narrow;
  logic [1:0]       search_slicer;
  logic [7:0]       search_start_code, search_code, search_low, search_high, search_span;

  logic             ctle_start, ctle_search_start, ctle_busy, ctle_done;
  logic [2:0]       ctle_search_code, ctle_best_code;
  logic [7:0]       ctle_best_span;

  logic [2:0]       ctle_trained;
  logic [7:0]       upper_trained, middle_trained, lower_trained;
  logic [2:0][15:0] edges;
  logic [3:0]       state, failed_state;
  logic             timed_out, lock_failed, training_ready;
  logic [2:0]       no_clean, railed, narrow;

  // Assert reset at once and release it on a clock edge
  always_ff @(posedge clk_2g or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Divide clk_2g into the 1 GHz enable
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) enable <= 1'b0;
    else          enable <= ~enable;
  end

  deser u_deser (
    .clk_2g, .d2g, .rotation,
    .upper, .middle, .lower
  );

  gray_decode u_gray_decode (
    .upper, .middle, .lower,
    .bits(gray_bits)
  );

  // Deliver a word on every enable
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      if (enable) word <= gray_bits;
      word_valid <= enable && training_ready;
    end
  end

  assign ready = training_ready;

  // See whether any slicer toggles within the word
  assign activity = |(upper ^ {upper[0], upper[15:1]}) || |(middle ^ {middle[0], middle[15:1]})
                    || |(lower ^ {lower[0], lower[15:1]});

  prbs7_check u_prbs7_check (
    .clk_2g, .reset_n, .enable, .relock, .clear, .counting(training_ready),
    .upper, .middle, .lower,
    .locked, .flag_valid, .error_flags,
    .count_upper, .count_middle, .count_lower
  );

  // Pass the error flag of the slicer under search
  assign error_flag = error_flags[search_slicer];

  threshold_search u_threshold_search (
    .clk_2g, .reset_n, .enable, .abort,
    .start(search_start), .full_range(search_full_range), .start_code(search_start_code),
    .dwell(search_dwell), .settle(search_settle), .min_span(search_min_span),
    .flag_valid, .error_flag,
    .code(search_code), .busy(search_busy), .done(search_done), .step(search_step),
    .low(search_low), .high(search_high), .span(search_span),
    .no_clean(search_no_clean), .railed(search_railed), .narrow(search_narrow)
  );

  ctle_search u_ctle_search (
    .clk_2g, .reset_n, .enable, .abort, .start(ctle_start), .min_span(search_min_span),
    .search_busy, .search_done, .search_span, .search_no_clean,
    .code(ctle_search_code), .search_start(ctle_search_start),
    .busy(ctle_busy), .done(ctle_done),
    .best_code(ctle_best_code), .best_span(ctle_best_span)
  );

  bringup #(
    .RESET_CTLE(RESET_CTLE), .RESET_UPPER(RESET_UPPER),
    .RESET_MIDDLE(RESET_MIDDLE), .RESET_LOWER(RESET_LOWER)
  ) u_bringup (
    .clk_2g, .reset_n, .enable, .restart,
    .override_ctle, .override_upper, .override_middle, .override_lower,
    .dwell, .settle, .min_span, .cm_wait, .activity, .locked,
    .search_busy, .search_done, .search_step, .search_code, .search_low, .search_high,
    .search_no_clean, .search_railed, .search_narrow,
    .ctle_search_start, .ctle_search_code, .ctle_busy, .ctle_done, .ctle_best_code, .ctle_best_span,
    .abort, .search_start, .search_full_range, .search_start_code, .search_slicer,
    .search_dwell, .search_settle, .search_min_span,
    .ctle_start, .relock, .rotation,
    .ctle_trained, .upper_trained, .middle_trained, .lower_trained, .edges,
    .state, .failed_state, .timed_out, .lock_failed, .no_clean, .railed, .narrow,
    .ready(training_ready), .fail
  );

  regs #(
    .RESET_CTLE(RESET_CTLE), .RESET_UPPER(RESET_UPPER),
    .RESET_MIDDLE(RESET_MIDDLE), .RESET_LOWER(RESET_LOWER)
  ) u_regs (
    .clk_2g, .reset_n, .enable,
    .reg_addr, .reg_wdata, .reg_write, .reg_read, .reg_rdata,
    .ctle_trained, .upper_trained, .middle_trained, .lower_trained,
    .ready(training_ready), .fail, .locked, .timed_out, .lock_failed, .no_clean, .railed, .narrow,
    .state, .failed_state, .rotation, .best_code(ctle_best_code), .best_span(ctle_best_span), .edges,
    .count_upper, .count_middle, .count_lower,
    .restart, .clear, .override_ctle, .override_upper, .override_middle, .override_lower,
    .dwell, .settle, .cm_wait, .min_span,
    .ctle_code, .thr_code0, .thr_code1, .thr_code2
  );

endmodule
