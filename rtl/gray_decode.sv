// Thermometer to Gray decode

module gray_decode (
  input  logic        clk_2g,
  input  logic        reset_n,
  input  logic [15:0] upper,
  input  logic [15:0] middle,
  input  logic [15:0] lower,
  output logic [31:0] bits
);

  logic [31:0] decoded;

  // Take the first bit from the middle slicer and the second from the outer pair
  for (genvar i = 0; i < 16; i++) begin : g_symbol
    assign decoded[2 * i + 1] = middle[i];
    assign decoded[2 * i]     = upper[i] ^ lower[i];
  end

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) bits <= '0;
    else          bits <= decoded;
  end

endmodule
