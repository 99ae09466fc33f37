// Counter with registered carries between nibbles

module nibble_counter (
  input  logic        clk_2g,
  input  logic        reset_n,
  input  logic        clear,
  input  logic        add_valid,
  input  logic [4:0]  add,
  output logic [15:0] value
);

  // Each nibble takes its carry a clk_2g cycle after the nibble below made it, so no
  // adder is wider than five bits. The value is copied out only while no carry is on
  // its way, so it is always a count that was true a few cycles before, and it holds
  // at 16'hffff once full. An add may not exceed 16.
  logic [15:0] count;
  logic [4:1]  carries;
  logic        full;

  // Add into the lowest nibble
  logic [4:0] low_sum;

  assign low_sum = {1'b0, count[3:0]} + add;

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      count[3:0] <= '0;
      carries[1] <= 1'b0;
    end else if (clear) begin
      count[3:0] <= '0;
      carries[1] <= 1'b0;
    end else begin
      carries[1] <= add_valid && !full && low_sum[4];
      if (add_valid && !full) count[3:0] <= low_sum[3:0];
    end
  end

  // Carry into each nibble above
  for (genvar i = 1; i < 4; i++) begin : g_nibble
    always_ff @(posedge clk_2g or negedge reset_n) begin
      if (!reset_n) begin
        count[4 * i +: 4] <= '0;
        carries[i + 1]    <= 1'b0;
      end else if (clear) begin
        count[4 * i +: 4] <= '0;
        carries[i + 1]    <= 1'b0;
      end else begin
        carries[i + 1] <= carries[i] && count[4 * i +: 4] == 4'hf;
        if (carries[i]) count[4 * i +: 4] <= count[4 * i +: 4] + 1'b1;
      end
    end
  end

  // Saturate, and copy out settled counts
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      full  <= 1'b0;
      value <= '0;
    end else if (clear) begin
      full  <= 1'b0;
      value <= '0;
    end else begin
      if (carries[4]) full <= 1'b1;
      if (full)              value <= 16'hffff;
      else if (carries == 0) value <= count;
    end
  end

endmodule
