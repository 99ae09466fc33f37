// Register block

module regs #(
  parameter logic [2:0] RESET_CTLE   = 3'd3,
  parameter logic [7:0] RESET_UPPER  = 8'd166,
  parameter logic [7:0] RESET_MIDDLE = 8'd128,
  parameter logic [7:0] RESET_LOWER  = 8'd89
) (
  input  logic        clk_2g,
  input  logic        reset_n,
  input  logic        enable,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic [15:0] reg_rdata,
  input  logic [2:0]  ctle_trained,
  input  logic [7:0]  upper_trained,
  input  logic [7:0]  middle_trained,
  input  logic [7:0]  lower_trained,
  input  logic        ready,
  input  logic        fail,
  input  logic        locked,
  input  logic        timed_out,
  input  logic        lock_failed,
  input  logic [2:0]  no_clean,
  input  logic [2:0]  railed,
  input  logic [3:0]  state,
  input  logic [3:0]  failed_state,
  input  logic [2:0]  rotation,
  input  logic [2:0]  best_code,
  input  logic [7:0]  best_span,
  input  logic        count_valid,
  input  logic [4:0]  errors_upper,
  input  logic [4:0]  errors_middle,
  input  logic [4:0]  errors_lower,
  output logic        restart,
  output logic        override_ctle,
  output logic        override_upper,
  output logic        override_middle,
  output logic        override_lower,
  output logic [7:0]  middle_override,
  output logic [15:0] dwell,
  output logic [3:0]  settle,
  output logic [15:0] cm_wait,
  output logic [15:0] timeout,
  output logic [2:0]  ctle_code,
  output logic [7:0]  thr_code0,
  output logic [7:0]  thr_code1,
  output logic [7:0]  thr_code2
);

  // Register addresses, which are also the bits of the decoded selects
  localparam int CONTROL      = 0;
  localparam int STATUS       = 1;
  localparam int STATE        = 2;
  localparam int CTLE         = 3;
  localparam int UPPER        = 4;
  localparam int MIDDLE       = 5;
  localparam int LOWER        = 6;
  localparam int ERRORS_UPPER = 7;
  localparam int ERRORS_MIDDLE = 8;
  localparam int ERRORS_LOWER = 9;
  localparam int DWELL        = 10;
  localparam int SETTLE       = 11;
  localparam int CM_WAIT      = 12;
  localparam int TIMEOUT      = 13;
  localparam int SPAN         = 14;
  localparam int REGISTERS    = 15;

  logic [REGISTERS-1:0] write_select, read_select;
  logic                 read_request;
  logic [15:0]          data;
  logic                 clear;
  logic [2:0]           ctle_override;
  logic [7:0]           upper_override, lower_override;
  logic [15:0]          count_upper, count_middle, count_lower;
  logic [15:0]          read_value;

  // Register the port on every clk_2g edge, with the address decoded
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      write_select <= '0;
      read_select  <= '0;
      read_request <= 1'b0;
      data         <= '0;
    end else begin
      write_select <= reg_write ? REGISTERS'(32'd1 << reg_addr) : '0;
      read_select  <= reg_read ? REGISTERS'(32'd1 << reg_addr) : '0;
      read_request <= reg_read;
      data         <= reg_wdata;
    end
  end

  // Apply writes on any edge and hold the pulses until the 1 GHz logic has taken them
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
      timeout         <= 16'd2000;
    end else begin
      if (write_select[CONTROL] && data[0]) restart <= 1'b1;
      else if (enable)                      restart <= 1'b0;

      if (write_select[CONTROL] && data[1]) clear <= 1'b1;
      else if (enable)                      clear <= 1'b0;

      if (write_select[CONTROL]) begin
        override_ctle   <= data[2];
        override_upper  <= data[3];
        override_middle <= data[4];
        override_lower  <= data[5];
      end
      if (write_select[CTLE])    ctle_override   <= data[2:0];
      if (write_select[UPPER])   upper_override  <= data[7:0];
      if (write_select[MIDDLE])  middle_override <= data[7:0];
      if (write_select[LOWER])   lower_override  <= data[7:0];
      if (write_select[DWELL])   dwell           <= data;
      if (write_select[SETTLE])  settle          <= data[3:0];
      if (write_select[CM_WAIT]) cm_wait         <= data;
      if (write_select[TIMEOUT]) timeout         <= data;
    end
  end

  // Count errors once trained, saturating
  nibble_counter u_count_upper (
    .clk_2g, .reset_n, .clear(clear || restart), .add_valid(enable && ready && count_valid),
    .add(errors_upper), .value(count_upper)
  );

  nibble_counter u_count_middle (
    .clk_2g, .reset_n, .clear(clear || restart), .add_valid(enable && ready && count_valid),
    .add(errors_middle), .value(count_middle)
  );

  nibble_counter u_count_lower (
    .clk_2g, .reset_n, .clear(clear || restart), .add_valid(enable && ready && count_valid),
    .add(errors_lower), .value(count_lower)
  );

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

  // Read two clk_2g edges after the request
  assign read_value = {16{read_select[CONTROL]}} & {10'd0, override_lower, override_middle, override_upper,
                                                     override_ctle, 2'b00}
                    | {16{read_select[STATUS]}} & {5'd0, railed, no_clean, lock_failed, timed_out, locked, fail, ready}
                    | {16{read_select[STATE]}} & {5'd0, rotation, failed_state, state}
                    | {16{read_select[CTLE]}} & {5'd0, ctle_code, 5'd0, ctle_override}
                    | {16{read_select[UPPER]}} & {thr_code0, upper_override}
                    | {16{read_select[MIDDLE]}} & {thr_code1, middle_override}
                    | {16{read_select[LOWER]}} & {thr_code2, lower_override}
                    | {16{read_select[ERRORS_UPPER]}} & count_upper
                    | {16{read_select[ERRORS_MIDDLE]}} & count_middle
                    | {16{read_select[ERRORS_LOWER]}} & count_lower
                    | {16{read_select[DWELL]}} & dwell
                    | {16{read_select[SETTLE]}} & {12'd0, settle}
                    | {16{read_select[CM_WAIT]}} & cm_wait
                    | {16{read_select[TIMEOUT]}} & timeout
                    | {16{read_select[SPAN]}} & {5'd0, best_code, best_span};

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n)          reg_rdata <= '0;
    else if (read_request) reg_rdata <= read_value;
  end

endmodule
