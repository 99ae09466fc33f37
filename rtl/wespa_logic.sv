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

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        enable;
  logic [15:0] upper, middle, lower;
  logic [31:0] gray_bits;
  logic        activity;
  logic        locked, flag_valid, count_valid, relock, error_flag;
  logic [2:0]  error_flags;
  logic [4:0]  errors_upper, errors_middle, errors_lower;
  logic [2:0]  rotation;

  logic        restart, override_ctle, override_upper, override_middle, override_lower;
  logic [7:0]  middle_override;
  logic [3:0]  settle;
  logic [15:0] dwell, cm_wait, timeout;

  logic        search_start, search_busy, search_done, search_no_clean, search_railed;
  logic [1:0]  search_mode, search_slicer;
  logic [7:0]  search_start_code, search_limit, search_code, search_span;

  logic        ctle_start, ctle_search_start, ctle_busy, ctle_done, ctle_found;
  logic [2:0]  ctle_search_code, ctle_best_code;
  logic [7:0]  ctle_best_midpoint, ctle_best_span;

  logic [2:0]  ctle_trained;
  logic [7:0]  upper_trained, middle_trained, lower_trained;
  logic [3:0]  state, failed_state;
  logic        timed_out, lock_failed, training_ready;
  logic [2:0]  no_clean, railed;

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
    .clk_2g, .reset_n, .d2g, .rotation,
    .upper, .middle, .lower
  );

  gray_decode u_gray_decode (
    .clk_2g, .reset_n, .upper, .middle, .lower,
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
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) activity <= 1'b0;
    else          activity <= |(upper ^ {upper[0], upper[15:1]}) || |(middle ^ {middle[0], middle[15:1]})
                              || |(lower ^ {lower[0], lower[15:1]});
  end

  prbs7_check u_prbs7_check (
    .clk_2g, .reset_n, .enable, .relock,
    .upper, .middle, .lower,
    .locked, .flag_valid, .error_flags, .count_valid,
    .errors_upper, .errors_middle, .errors_lower
  );

  // Pass the error flag of the slicer under search
  assign error_flag = search_slicer == 2'd0 ? error_flags[0] : search_slicer == 2'd2 ? error_flags[2] : error_flags[1];

  threshold_search u_threshold_search (
    .clk_2g, .reset_n, .enable,
    .start(search_start), .mode(search_mode), .start_code(search_start_code), .limit(search_limit),
    .dwell, .settle, .flag_valid, .error_flag,
    .code(search_code), .busy(search_busy), .done(search_done), .span(search_span),
    .no_clean(search_no_clean), .railed(search_railed)
  );

  ctle_search u_ctle_search (
    .clk_2g, .reset_n, .enable, .start(ctle_start),
    .search_busy, .search_done, .search_code, .search_span, .search_no_clean,
    .code(ctle_search_code), .search_start(ctle_search_start),
    .busy(ctle_busy), .done(ctle_done), .found(ctle_found),
    .best_code(ctle_best_code), .best_midpoint(ctle_best_midpoint), .best_span(ctle_best_span)
  );

  bringup #(
    .RESET_CTLE(RESET_CTLE), .RESET_UPPER(RESET_UPPER),
    .RESET_MIDDLE(RESET_MIDDLE), .RESET_LOWER(RESET_LOWER)
  ) u_bringup (
    .clk_2g, .reset_n, .enable, .restart,
    .override_ctle, .override_upper, .override_middle, .override_lower, .middle_override,
    .cm_wait, .timeout, .settle, .activity, .locked,
    .search_busy, .search_done, .search_code, .search_no_clean, .search_railed,
    .ctle_search_start, .ctle_search_code, .ctle_busy, .ctle_done, .ctle_found,
    .ctle_best_code, .ctle_best_midpoint,
    .search_start, .search_mode, .search_start_code, .search_limit, .search_slicer,
    .ctle_start, .relock, .rotation,
    .ctle_trained, .upper_trained, .middle_trained, .lower_trained,
    .state, .failed_state, .timed_out, .lock_failed, .no_clean, .railed,
    .ready(training_ready), .fail
  );

  regs #(
    .RESET_CTLE(RESET_CTLE), .RESET_UPPER(RESET_UPPER),
    .RESET_MIDDLE(RESET_MIDDLE), .RESET_LOWER(RESET_LOWER)
  ) u_regs (
    .clk_2g, .reset_n, .enable,
    .reg_addr, .reg_wdata, .reg_write, .reg_read, .reg_rdata,
    .ctle_trained, .upper_trained, .middle_trained, .lower_trained,
    .ready(training_ready), .fail, .locked, .timed_out, .lock_failed, .no_clean, .railed,
    .state, .failed_state, .rotation, .best_code(ctle_best_code), .best_span(ctle_best_span),
    .count_valid, .errors_upper, .errors_middle, .errors_lower,
    .restart, .override_ctle, .override_upper, .override_middle, .override_lower, .middle_override,
    .dwell, .settle, .cm_wait, .timeout,
    .ctle_code, .thr_code0, .thr_code1, .thr_code2
  );

endmodule
