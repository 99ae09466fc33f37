// CTLE code search

module ctle_search (
  input  logic       clk_2g,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       abort,
  input  logic       start,
  input  logic [7:0] min_span,
  input  logic       search_busy,
  input  logic       search_done,
  input  logic [7:0] search_span,
  input  logic       search_no_clean,
  output logic [2:0] code,
  output logic       search_start,
  output logic       busy,
  output logic       done,
  output logic [2:0] best_code,
  output logic [7:0] best_span
);

  typedef enum logic [2:0] {IDLE, LAUNCH, RUN, KEEP, DONE} state_t;

  state_t     state;
  logic [7:0] score;

  assign busy         = state != IDLE;
  assign done         = state == DONE;
  assign search_start = state == LAUNCH;

  // Run the middle search at every code and keep the widest span. A code with no
  // window, or one narrower than the minimum span, scores zero and raises no flag.
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      state     <= IDLE;
      code      <= '0;
      score     <= '0;
      best_code <= '0;
      best_span <= '0;
    end else if (enable) begin
      if (abort) begin
        state     <= IDLE;
        best_code <= '0;
        best_span <= '0;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              code      <= '0;
              best_code <= '0;
              best_span <= '0;
              state     <= LAUNCH;
            end
          end

          LAUNCH: if (search_busy) state <= RUN;

          RUN: begin
            if (search_done) begin
              score <= search_no_clean || search_span < min_span ? 8'd0 : search_span;
              state <= KEEP;
            end
          end

          // Keep the lower code on a tie
          KEEP: begin
            if (score > best_span) begin
              best_code <= code;
              best_span <= score;
            end
            if (code == 3'd7) begin
              state <= DONE;
            end else begin
              code  <= code + 3'd1;
              state <= LAUNCH;
            end
          end

          DONE: state <= IDLE;

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
