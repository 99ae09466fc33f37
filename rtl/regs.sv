// Register block

module regs #(
  parameter logic [2:0] RESET_CTLE   = 3'd3,
  parameter logic [7:0] RESET_UPPER  = 8'd166,
  parameter logic [7:0] RESET_MIDDLE = 8'd128,
  parameter logic [7:0] RESET_LOWER  = 8'd89
) (
  input  logic             clk_2g,
  input  logic             reset_n,
  input  logic             enable,
  input  logic [4:0]       reg_addr,
  input  logic [15:0]      reg_wdata,
  input  logic             reg_write,
  input  logic             reg_read,
  output logic [15:0]      reg_rdata,
  input  logic [2:0]       ctle_trained,
  input  logic [7:0]       upper_trained,
  input  logic [7:0]       middle_trained,
  input  logic [7:0]       lower_trained,
  input  logic             ready,
  input  logic             fail,
  input  logic             locked,
  input  logic             timed_out,
  input  logic             lock_failed,
  input  logic [2:0]       no_clean,
  input  logic [2:0]       railed,
  input  logic [2:0]       narrow,
  input  logic [3:0]       state,
  input  logic [3:0]       failed_state,
  input  logic [2:0]       rotation,
  input  logic [2:0]       best_code,
  input  logic [7:0]       best_span,
  input  logic [2:0][15:0] edges,
  input  logic [15:0]      count_upper,
  input  logic [15:0]      count_middle,
  input  logic [15:0]      count_lower,
  output logic             restart,
  output logic             clear,
  output logic             override_ctle,
  output logic             override_upper,
  output logic             override_middle,
  output logic             override_lower,
  output logic [15:0]      dwell,
  output logic [3:0]       settle,
  output logic [15:0]      cm_wait,
  output logic [7:0]       min_span,
  output logic [2:0]       ctle_code,
  output logic [7:0]       thr_code0,
  output logic [7:0]       thr_code1,
  output logic [7:0]       thr_code2
);

  // Register addresses
  localparam logic [4:0] CONTROL       = 5'd0;
  localparam logic [4:0] STATUS        = 5'd1;
  localparam logic [4:0] STATE         = 5'd2;
  localparam logic [4:0] CTLE          = 5'd3;
  localparam logic [4:0] UPPER         = 5'd4;
  localparam logic [4:0] MIDDLE        = 5'd5;
  localparam logic [4:0] LOWER         = 5'd6;
  localparam logic [4:0] ERRORS_UPPER  = 5'd7;
  localparam logic [4:0] ERRORS_MIDDLE = 5'd8;
  localparam logic [4:0] ERRORS_LOWER  = 5'd9;
  localparam logic [4:0] DWELL         = 5'd10;
  localparam logic [4:0] SETTLE        = 5'd11;
  localparam logic [4:0] CM_WAIT       = 5'd12;
  localparam logic [4:0] MIN_SPAN      = 5'd13;
  localparam logic [4:0] SPAN          = 5'd14;
  localparam logic [4:0] EDGES_UPPER   = 5'd15;
  localparam logic [4:0] EDGES_MIDDLE  = 5'd16;
  localparam logic [4:0] EDGES_LOWER   = 5'd17;

  logic [4:0]  address;
  logic [15:0] data;
  logic        write, read;
  logic [2:0]  ctle_override;
  logic [7:0]  upper_override, middle_override, lower_override;
  logic [15:0] read_value;

  // Register each request on the clk_2g edge that samples it. Every request is applied
  // on the next edge, whatever the phase of the enable, so back-to-back requests are all kept.
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      address <= '0;
      data    <= '0;
      write   <= 1'b0;
      read    <= 1'b0;
    end else begin
      address <= reg_addr;
      data    <= reg_wdata;
      write   <= reg_write;
      read    <= reg_read;
    end
  end

  // Apply writes, and hold the pulses until the 1 GHz logic has taken them
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      restart         <= 1'b0;
      clear           <= 1'b0;
      override_ctle   <= 1'b0;
      override_upper  <= 1'b0;
      override_middle <= 1'b0;
      override_lower  <= 1'b0;
      ctle_override   <= RESET_CTLE;
      upper_override  <= RESET_UPPER;
      middle_override <= RESET_MIDDLE;
      lower_override  <= RESET_LOWER;
      dwell           <= 16'd64;
      settle          <= 4'd4;
      cm_wait         <= 16'd10000;
      min_span        <= 8'd8;
    end else begin
      if (write && address == CONTROL && data[0]) restart <= 1'b1;
      else if (enable)                            restart <= 1'b0;

      if (write && address == CONTROL && data[1]) clear <= 1'b1;
      else if (enable)                            clear <= 1'b0;

      if (write) begin
        case (address)
          CONTROL: {override_lower, override_middle, override_upper, override_ctle} <= data[5:2];
          CTLE:     ctle_override   <= data[2:0];
          UPPER:    upper_override  <= data[7:0];
          MIDDLE:   middle_override <= data[7:0];
          LOWER:    lower_override  <= data[7:0];
          DWELL:    dwell           <= data;
          SETTLE:   settle          <= data[3:0];
          CM_WAIT:  cm_wait         <= data;
          MIN_SPAN: min_span        <= data[7:0];
          default: ;
        endcase
      end
    end
  end

  // Drive the codes, trained or overridden
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      ctle_code <= RESET_CTLE;
      thr_code0 <= RESET_UPPER;
      thr_code1 <= RESET_MIDDLE;
      thr_code2 <= RESET_LOWER;
    end else begin
      ctle_code <= override_ctle   ? ctle_override   : ctle_trained;
      thr_code0 <= override_upper  ? upper_override  : upper_trained;
      thr_code1 <= override_middle ? middle_override : middle_trained;
      thr_code2 <= override_lower  ? lower_override  : lower_trained;
    end
  end

  // Read on the edge after the request, so the data stands from the second edge
  always_comb begin
    case (address)
      CONTROL:       read_value = {10'd0, override_lower, override_middle, override_upper, override_ctle, 2'b00};
      STATUS:        read_value = {2'd0, narrow, railed, no_clean, lock_failed, timed_out, locked, fail, ready};
      STATE:         read_value = {5'd0, rotation, failed_state, state};
      CTLE:          read_value = {5'd0, ctle_code, 5'd0, ctle_override};
      UPPER:         read_value = {thr_code0, upper_override};
      MIDDLE:        read_value = {thr_code1, middle_override};
      LOWER:         read_value = {thr_code2, lower_override};
      ERRORS_UPPER:  read_value = count_upper;
      ERRORS_MIDDLE: read_value = count_middle;
      ERRORS_LOWER:  read_value = count_lower;
      DWELL:         read_value = dwell;
      SETTLE:        read_value = {12'd0, settle};
      CM_WAIT:       read_value = cm_wait;
      MIN_SPAN:      read_value = {8'd0, min_span};
      SPAN:          read_value = {5'd0, best_code, best_span};
      EDGES_UPPER:   read_value = edges[0];
      EDGES_MIDDLE:  read_value = edges[1];
      EDGES_LOWER:   read_value = edges[2];
      default:       read_value = '0;
    endcase
  end

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n)  reg_rdata <= '0;
    else if (read) reg_rdata <= read_value;
  end

endmodule
