// CTLE code search

module ctle_search (
  input  logic       clk_2g,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       start,
  input  logic       search_busy,
  input  logic       search_done,
  input  logic [7:0] search_code,
  input  logic [7:0] search_span,
  input  logic       search_no_clean,
  output logic [2:0] code,
  output logic       search_start,
  output logic       busy,
  output logic       done,
  output logic       found,
  output logic [2:0] best_code,
  output logic [7:0] best_midpoint,
  output logic [7:0] best_span
);

  typedef enum logic [2:0] {IDLE, LAUNCH, RUN, COMPARE, KEEP, DONE} step_t;

  step_t      step;
  logic [7:0] span, midpoint;
  logic       clean, wider_high, level_high, wider_low;

  assign busy         = step != IDLE;
  assign done         = step == DONE;
  assign search_start = step == LAUNCH;

  // Run the middle search at every code and keep the widest span, comparing a nibble at a time
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      step          <= IDLE;
      code          <= '0;
      found         <= 1'b0;
      best_code     <= '0;
      best_midpoint <= '0;
      best_span     <= '0;
      span          <= '0;
      midpoint      <= '0;
      clean         <= 1'b0;
      wider_high    <= 1'b0;
      level_high    <= 1'b0;
      wider_low     <= 1'b0;
    end else if (enable) begin
      case (step)
        IDLE: begin
          if (start) begin
            code      <= '0;
            found     <= 1'b0;
            best_code <= '0;
            best_span <= '0;
            step      <= LAUNCH;
          end
        end

        LAUNCH: if (search_busy) step <= RUN;

        RUN: begin
          if (search_done) begin
            span     <= search_span;
            midpoint <= search_code;
            clean    <= !search_no_clean;
            step     <= COMPARE;
          end
        end

        COMPARE: begin
          wider_high <= span[7:4] > best_span[7:4];
          level_high <= span[7:4] == best_span[7:4];
          wider_low  <= span[3:0] > best_span[3:0];
          step       <= KEEP;
        end

        KEEP: begin
          if (clean && (!found || wider_high || level_high && wider_low)) begin
            found         <= 1'b1;
            best_code     <= code;
            best_midpoint <= midpoint;
            best_span     <= span;
          end
          if (code == 3'd7) begin
            step <= DONE;
          end else begin
            code <= code + 1'b1;
            step <= LAUNCH;
          end
        end

        default: step <= IDLE;
      endcase
    end
  end

endmodule
